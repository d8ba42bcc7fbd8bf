# Drawn core: four pixels, column bias and double-sampling stage

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import colbias  # noqa: E402
import dsstage  # noqa: E402
import pixel  # noqa: E402
from devices import TEXT, box, label, via  # noqa: E402

OUT = "build/gds"
PIXELS = 4
PIXEL_W = pixel.WIDTH     # a tracking pixel's pitch across the column (25 um at most)
ROW_LINES = ("rst", "rstb", "clamp", "csen", "rsel")
SPINES = {"vclamp": 32.1, "vrst": colbias.track("vrst")}   # met3, right of the pixel slots


def build_pixel(lib):
    """The pixel of cells/pixel.sp, drawn with the functions in devices.py.
    Returns (cell, ports, height). The cell is PIXEL_W x height with its origin at the lower
    left; ports maps pd and each line of ROW_LINES, vrst, vclamp, vdd, vss to (layer, x, y): a
    point on that net's metal at the slot's edge (pd anywhere inside). The core supplies col
    (met2 on the slot's centre line, the pixel's own via lands on it) and keeps met3 outside the
    slot for the rails and spines."""
    return pixel.build(lib)


def place_pixels(c, lib, x0, y0, width):
    """Places the pixel four times up the column and joins its lines to the core's:
    pixel 0's row lines are core ports, rows 1..3 tie theirs to vss (idle loads).
    Returns the pitch up the column."""
    cell, ports, pitch = build_pixel(lib)
    for i in range(PIXELS):
        y = y0 + i * pitch
        c.add(gdstk.Reference(cell, (x0, y)))
        for net, (layer, px, py) in ports.items():
            gx, gy = x0 + px, y + py
            if net == "pd":
                box(c, layer, gx - 0.1, gy - 0.1, gx + 0.1, gy + 0.1)
                label(c, layer, f"pd{i}", gx, gy)
            elif net in ROW_LINES and i == 0:
                # a line's full width inside the slot: a narrower stub fails met3.1
                box(c, layer, gx, gy - 0.15, gx + 0.4, gy + 0.15)
                label(c, layer, net, gx + 0.2, gy)
            elif net in ROW_LINES or net == "vss":
                box(c, layer, 0.1, gy - 0.15, gx, gy + 0.15)
                via(c, 0.1, gy - 0.2, colbias.RAIL - 0.1, gy + 0.2, layer, "met3")
            elif net == "vdd":
                box(c, layer, gx, gy - 0.15, width - 0.1, gy + 0.15)
                via(c, width - colbias.RAIL + 0.1, gy - 0.2, width - 0.1, gy + 0.2, layer, "met3")
            else:
                sx = SPINES[net]
                box(c, layer, gx, gy - 0.15, sx + 0.2, gy + 0.15)
                via(c, sx - 0.2, gy - 0.2, sx + 0.2, gy + 0.2, layer, "met3")
    return pitch


def port(c, layer, name, x, y):
    """A core port: a small shape of the metal under its text, in the top cell."""
    box(c, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    label(c, layer, name, x, y)


def build(lib):
    width = max(dsstage.natural_width(), colbias.WIDTH)
    ds = dsstage.build(lib, width=width)
    cb, info = colbias.build(lib, width=width)
    xc = width / 2
    h_ds = ds.bounding_box()[1][1]
    h_cb = cb.bounding_box()[1][1]
    c = lib.new_cell("core")

    # ---- blocks: the double-sampling stage at the bottom, the column bias on it
    c.add(gdstk.Reference(ds, (0, 0)))
    c.add(gdstk.Reference(cb, (0, h_ds)))
    y_pix = h_ds + h_cb

    # ---- pixels 0..3 up the column, pixel 0 next to the column bias
    pitch = place_pixels(c, lib, xc - PIXEL_W / 2, y_pix, width)
    top = y_pix + PIXELS * pitch

    # ---- col on met2 up the column's centre line; rails and spines on met3 past the pixels
    box(c, "met2", xc - 0.15, y_pix - 0.3, xc + 0.15, top)
    box(c, "met3", 0, y_pix - 0.3, colbias.RAIL, top)
    box(c, "met3", width - colbias.RAIL, y_pix - 0.3, width, top)
    for net, sx in SPINES.items():
        box(c, "met3", sx - 0.15, y_pix + 0.5 if net == "vclamp" else y_pix - 0.3, sx + 0.15, top)

    # ---- core ports, labelled in the top cell
    port(c, "met2", "col", xc, top - 0.3)
    port(c, "met3", "vss", colbias.RAIL / 2, top - 0.3)
    port(c, "met3", "vdd", width - colbias.RAIL / 2, top - 0.3)
    for net, sx in SPINES.items():
        port(c, "met3", net, sx, top - 0.3)
    for net in ("vbp", "ibias"):
        port(c, "met3", net, colbias.track(net), y_pix - 0.3)
    for lib_cell, y0 in ((cb, h_ds), (ds, 0)):
        for lb in lib_cell.labels:
            if lb.text in ("bias_en", "bias_enb", "mode", "modeb", "shs", "shsb", "shr", "shrb",
                           "hs", "hr"):
                layer = next(k for k, v in TEXT.items() if v == (lb.layer, lb.texttype))
                port(c, layer, lb.text, lb.origin[0], lb.origin[1] + y0)
    box(c, "boundary", 0, 0, width, top)
    return c, {"width": width, "height": top, "dsstage": h_ds, "colbias": h_cb,
               "pitch": pitch, "mim_unit": info["mim_unit"]}


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else OUT
    os.makedirs(out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    core, f = build(lib)
    lib.write_gds(os.path.join(out, "core.gds"))
    for name in ("pixel", "dsstage", "colbias"):
        one = gdstk.Library(unit=1e-6, precision=1e-9)
        one.add(lib[name])
        one.write_gds(os.path.join(out, f"{name}.gds"))
    print(f"core: width {f['width']:.2f} um, height {f['height']:.2f} um, "
          f"pixel pitch {PIXEL_W:.2f} x {f['pitch']:.2f} um")
    print(f"core: dsstage {f['width']:.2f} x {f['dsstage']:.2f} um, colbias {f['width']:.2f} x "
          f"{f['colbias']:.2f} um, vbp MIM units {f['mim_unit'][0]} x {f['mim_unit'][1]} um")
    print(f"core: wrote {out}/core.gds, pixel.gds, dsstage.gds, colbias.gds")


if __name__ == "__main__":
    main()
