#!/usr/bin/env python3
"""gm/ID tables of the kit's devices, from ngspice sweeps at the project's three corners.

For each device, corner, channel length and source-body voltage, the gate is swept at a fixed
drain-source voltage and the table gets, per point: the current density ID/W, gm/ID, intrinsic gain
gm/gds, threshold voltage and gate capacitance per width. Sizing comments in cells/ cite these
tables ("gm/ID 12 at L=1, tt").

    python3 scripts/gmid.py [--out build/gmid] [--device NAME ...] [--corner NAME ...]

Writes OUT/DEVICE_CORNER.csv (generated: do not edit; rebuilt by `make gmid`) with the columns
l_um, vgs, vds, vsb, id_per_w, gm_id, gm_gds, vth, cgg_per_w (SI units; id_per_w in A/um,
cgg_per_w in F/um). Exits non-zero if ngspice fails or a table comes out empty.
"""
import argparse
import os
import subprocess
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

# The corners of the locked limits: process, temperature, resistor/capacitor corner.
CORNERS = {
    "tt": ("tt", 27, "typical", "typical"),
    "ss_cold": ("ss", -20, "high", "high"),
    "ff_hot": ("ff", 60, "low", "low"),
}

# device: (polarity, vds used for the table, gate sweep end, lengths in um, width in um)
DEVICES = {
    "nfet_g5v0d10v5": (+1, 1.0, 3.3, [0.5, 1, 2, 4, 8], 10),
    "pfet_g5v0d10v5": (-1, 1.0, 3.3, [0.5, 1, 2, 4, 8], 10),
    "nfet_05v0_nvt": (+1, 1.0, 3.3, [0.9, 2, 4, 8], 10),
    "nfet_01v8": (+1, 0.6, 1.8, [0.15, 0.5, 1], 2),
    "pfet_01v8": (-1, 0.6, 1.8, [0.15, 0.5, 1], 2),
}
VSB = [0.0, 0.5, 1.0, 1.5]


def header(corner):
    proc, temp, res, cap = CORNERS[corner]
    rescap = "res_%s__cap_%s" % (res, cap)
    files = ["continuous/parameters_fet_%s.spice" % proc,
             "continuous/parameters_res_%s.spice" % {"typical": "nom"}.get(res, res),
             "continuous/parameters_cap_%s.spice" % {"typical": "nom"}.get(cap, cap)]
    files += ["continuous/models_%s.spice" % m for m in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += ["corners/%s.spice" % proc, "corners/%s/specialized_cells.spice" % proc,
              "rescap/%s.spice" % rescap, "rescap/%s__lin.spice" % rescap]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    lines += [".include %s" % os.path.join(KIT, f) for f in files]
    lines.append(".temp %g" % temp)
    return "\n".join(lines)


def deck(device, corner, data):
    pol, vds, vend, lengths, w = DEVICES[device]
    name = "sky130_fd_pr__" + device
    inst = "@m.xm1.m%s" % name
    s = pol  # a PMOS is swept with negative gate, drain and body voltages
    out = [f"gm/ID sweep {device} {corner}", header(corner),
           ".param lval=%g" % lengths[0],
           f"XM1 d g 0 b {name} w={w} l={{lval}} ad={w*0.29} as={w*0.29} "
           f"pd={2*w+0.58} ps={2*w+0.58}",
           f"Vd d 0 {s*vds}", "Vg g 0 0", "Vb b 0 0",
           ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           "option numdgt=7"]
    for length in lengths:
        out.append(f"alterparam lval={length}")
        out.append("reset")
        # reset reloads the circuit and forgets the save list
        out.append(f"save all {inst}[gm] {inst}[gds] {inst}[vth] {inst}[cgg]")
        for vsb in VSB:
            out.append(f"alter Vb dc={-s*vsb}")
            out.append(f"dc Vg 0 {s*vend} {s*0.02}")
            out.append(f"let idw = abs(i(Vd))/{w}")
            out.append(f"let gmid = abs({inst}[gm])/max(abs(i(Vd)),1e-15)")
            out.append(f"let ggd = abs({inst}[gm])/max(abs({inst}[gds]),1e-15)")
            out.append(f"let vth = abs({inst}[vth])")
            out.append(f"let cggw = abs({inst}[cgg])/{w}")
            out.append(f"let lv = 0*v(g)+{length}")
            out.append(f"let vdsv = 0*v(g)+{vds}")
            out.append(f"let vsbv = 0*v(g)+{vsb}")
            out.append(f"let vgsv = abs(v(g))")
            out.append(f"wrdata {data}_{length}_{vsb} lv vgsv vdsv vsbv idw gmid ggd vth cggw")
    out += ["quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def run(device, corner, outdir):
    with tempfile.TemporaryDirectory() as tmp:
        data = os.path.join(tmp, "t")
        path = os.path.join(tmp, "gmid.sp")
        with open(path, "w") as f:
            f.write(deck(device, corner, data))
        r = subprocess.run(["ngspice", "-b", path], cwd=tmp, capture_output=True, text=True)
        if r.returncode != 0 or "Error" in r.stdout + r.stderr:
            sys.stderr.write(r.stdout[-2000:] + r.stderr[-2000:])
            raise SystemExit(f"gmid: ngspice failed for {device} at {corner}")
        rows = []
        for name in sorted(os.listdir(tmp)):
            if not name.startswith("t_"):
                continue
            with open(os.path.join(tmp, name)) as f:
                lines = f.read().split("\n")[1:]
            for line in lines:
                cols = line.split()
                if len(cols) < 10:
                    continue
                # wr_singlescale: the first column is the sweep scale; drop it
                rows.append(cols[1:10])
    if not rows:
        raise SystemExit(f"gmid: empty table for {device} at {corner}")
    target = os.path.join(outdir, f"{device}_{corner}.csv")
    with open(target, "w") as f:
        f.write("# generated by scripts/gmid.py from ngspice sweeps of the kit; do not edit\n")
        f.write("l_um,vgs,vds,vsb,id_per_w,gm_id,gm_gds,vth,cgg_per_w\n")
        for r_ in rows:
            f.write(",".join("%.6g" % float(x) for x in r_) + "\n")
    return target, len(rows)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--device", nargs="*", default=list(DEVICES))
    ap.add_argument("--corner", nargs="*", default=list(CORNERS))
    a = ap.parse_args()
    for d in a.device:
        if d not in DEVICES:
            raise SystemExit(f"gmid: unknown device {d}")
    for c in a.corner:
        if c not in CORNERS:
            raise SystemExit(f"gmid: unknown corner {c}")
    os.makedirs(a.out, exist_ok=True)
    for d in a.device:
        for c in a.corner:
            target, n = run(d, c, a.out)
            print(f"{target}: {n} points")


if __name__ == "__main__":
    main()
