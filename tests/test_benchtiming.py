"""Tests of the recorded-edges script's arguments: garbled record names must fail."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import benchtiming  # noqa: E402


@pytest.mark.parametrize("spec", ["settle:7:xw4", "settle:7:x10:xwa", "settle:7:x10:xw4:xw5",
                                  "settle:x:x10", "settle:7:x5", "settle"])
def test_garbled_record_fails(spec, tmp_path):
    print(f"benchtiming: {spec} must fail", flush=True)
    with pytest.raises(SystemExit) as e:
        benchtiming.main(["--out", str(tmp_path), spec])
    assert e.value.code != 0
    assert not os.listdir(tmp_path)
