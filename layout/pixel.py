# Pixel layout

import sys

import gdstk

from devices import SD, box, label, mos, sizes, snap, tap, via

SCHEMATIC = "cells/pixel.sp"

WIDTH = 20.0      # a tracking pixel's pitch across the column
XC = WIDTH / 2    # col on met2 up the centre line (the core's col runs over it)
LEFT = 0.6        # slot edge to the first diffusion
RIGHT_END = 18.8  # last diffusion's end: the met1 steps of the right edge lie past it
GAP = 0.6         # between diffusions joined on met1
CLEAR = 0.9       # between diffusions of unrelated nets (pd against cs)
RAIL = (0.3, 0.71)    # substrate tap and vss rail (met1) along the bottom edge
ROW_Y = 1.4       # diffusion bottom of the device row, over the bars under it
PITCH = 0.7       # met3 lines: 0.3 wide, room for a 0.37 via pad between neighbours
# met3 lines across the pixel, bottom to top: the quiet levels nearest the pd and g_sf wiring
LINES = ("vclamp", "vrst", "rst", "rstb", "clamp", "rsel", "csen", "vdd")
RIGHT = ("vdd", "vrst", "vclamp")    # stepped down to met1 at the right edge for the core's spines
RISERS = 0.51     # between a strip's riser and a gate riser: two via2 pads and met2 spacing


def mid(r):
    return (r[0] + r[2]) / 2


def pad(c, x, y0, y1):
    """via1 over a terminal's met1 between y0 and y1 (0.32 um), met2 above it."""
    return via(c, x - 0.16, y0, x + 0.16, y1)


def riser(c, x, y0, y1, line_y):
    """Terminal's via pad from y0 to y1, met2 to a met3 line at line_y, via2 there."""
    pad(c, x, y0, y1)
    box(c, "met2", x - 0.16, min(y0, line_y - 0.185), x + 0.16, max(y1, line_y + 0.185))
    via(c, x - 0.185, line_y - 0.185, x + 0.185, line_y + 0.185, "met2", "met3")


def up(bar):
    """Pad span over a gate bar above its device (extends away from the device)."""
    return bar[1], bar[1] + 0.32


def down(bar):
    """Pad span over a gate bar under its device."""
    return bar[3] - 0.32, bar[3]


def on(strip, y):
    """Pad span centred at y on a source/drain strip."""
    return y - 0.16, y + 0.16


def build(lib, schematic=SCHEMATIC, name="pixel"):
    """Draws the pixel from the schematic's sizes; returns (cell, ports, height)."""
    s = sizes(schematic, "pixel")
    wf = {k: w for k, (w, _) in s.items()}
    c = lib.new_cell(name)
    y = ROW_Y
    lines = {n: y + 0.95 + PITCH * i for i, n in enumerate(LINES)}

    # ---- left: reset and its dummy under the load, then the CS stage
    # Mrst [vrst | pd] and Mdum [pd | pd] on one diffusion that shares their pd strip, gates on
    # top, next to the CS gate: pd strips down to a short pd line
    reset = s["XMrst"][1] + s["XMdum"][1] + 3 * SD
    block = max(reset, s["XMld"][1] + 2 * SD)
    rst = mos(c, LEFT + block - reset, y, *s["XMrst"], gate="top")
    dum = mos(c, rst["diff"][2] - SD, y, *s["XMdum"], gate="top")
    # Mld [vdd | cs] over them, native, at the vdd line; its gate goes to csen
    y_ld = lines["vdd"] - wf["XMld"] / 2
    ld = mos(c, LEFT, y_ld, *s["XMld"], kind="nvt", gate="bottom")
    low_top = max(rst["g"][0][3], dum["g"][0][3]) + 0.32
    if ld["g"][0][1] - 0.14 < low_top:
        raise ValueError("pixel: the load's gate runs into the reset risers")
    block = max(dum["diff"][2], ld["diff"][2])
    # Mcs [cs | sen], gate (pd) under it; Men [sen | vss], gate (csen) on top
    cs = mos(c, block + CLEAR, y, *s["XMcs"], gate="bottom")
    en = mos(c, cs["diff"][2] + GAP, y, *s["XMen"], gate="top")

    # ---- centre: select with its col strip on the centre line
    sel = mos(c, XC - SD / 2, y, *s["XMsel"], gate="bottom")
    if en["diff"][2] + CLEAR > sel["diff"][0]:
        raise ValueError(f"pixel: the left devices end at {en['diff'][2]:.2f} um, under "
                         f"{CLEAR} um from the select switch at {sel['diff'][0]:.2f} um")

    # ---- right: follower [ssf | vdd], Mcap [cs | cs], clamp [g_sf | vclamp], close for a short
    # g_sf (LVTN stays 0.4 um or more from the follower's gate)
    sf = mos(c, sel["diff"][2] + GAP, y, *s["XMsf"], gate="bottom")
    cap = mos(c, sf["diff"][2] + GAP, y, *s["XMcap"], kind="nvt", gate="bottom")
    cl = mos(c, cap["diff"][2] + GAP, y, *s["XMclamp"], kind="nvt", gate="top")
    if cl["diff"][2] > RIGHT_END:
        raise ValueError(f"pixel: the clamp ends at {cl['diff'][2]:.2f} um, past {RIGHT_END} um")

    # ---- vss: substrate tap and rail along the bottom; the enable's source down to it
    tap(c, 0.5, RAIL[0], WIDTH - 0.5, RAIL[1])
    box(c, "met1", 0, RAIL[0], WIDTH, RAIL[1])
    r = en["sd"][1]
    box(c, "met1", r[0], RAIL[1] - 0.05, r[2], r[1])
    label(c, "met1", "vss", 0.3, (RAIL[0] + RAIL[1]) / 2)

    # ---- pd: strips down to one li line through the CS gate's contact row
    g = cs["g"][0]
    li0, li1 = g[1] + 0.03, g[3] - 0.03
    for r in (dum["sd"][0], dum["sd"][1]):
        box(c, "li", r[0], li0, r[2], r[1] + 0.1)
    box(c, "li", rst["sd"][1][0], li0, g[0] + 0.1, li1)
    pd = ("met1", mid(g), (g[1] + g[3]) / 2)
    label(c, "met1", "pd", *pd[1:])

    # ---- sen and ssf: met1 bridges between neighbouring strips
    lo = min(wf["XMcs"], wf["XMen"])
    a, b = cs["sd"][1], en["sd"][0]
    box(c, "met1", a[0], y + lo / 2 - 0.2, b[2], y + lo / 2 + 0.2)
    lo = min(wf["XMsel"], wf["XMsf"])
    a, b = sel["sd"][1], sf["sd"][0]
    box(c, "met1", a[0], y + lo / 2 - 0.2, b[2], y + lo / 2 + 0.2)

    # ---- g_sf: follower and Mcap gates joined under the devices, on to the clamp's strip
    gs, d = sf["g"][0], cl["sd"][0]
    box(c, "met1", gs[0], gs[1], d[2], gs[3])
    box(c, "met1", d[0], gs[1], d[2], d[1] + 0.01)

    # ---- cs: strips up to one met1 line over the row
    en_pad = en["g"][0][1] + 0.32
    tops = [m["diff"][3] for m in (cs, en, sel, sf, cap, ld)]
    cs_y = max(en_pad + 0.17, max(tops) + 0.3, lines["vdd"] + 0.2 + 0.17)
    cs_strips = [ld["sd"][1], cs["sd"][0]] + cap["sd"]
    for r in cs_strips:
        box(c, "met1", r[0], r[3] - 0.01, r[2], cs_y + 0.3)
    box(c, "met1", cs_strips[0][0], cs_y, cs_strips[-1][2], cs_y + 0.3)

    # ---- col: the select's strip on the centre line, via onto met2
    pad(c, XC, y + wf["XMsel"] / 2 - 0.16, y + wf["XMsel"] / 2 + 0.16)
    height = snap(cs_y + 0.3 + 0.5)
    box(c, "met2", XC - 0.15, 0, XC + 0.15, height)
    label(c, "met2", "col", XC, height - 0.3)

    # ---- met3 lines across the pixel; vdd, vrst, vclamp down to met1 at the right edge
    for n, ly in lines.items():
        box(c, "met3", 0, ly - 0.15, WIDTH, ly + 0.15)
        label(c, "met3", n, 0.3, ly)
        if n in RIGHT:
            via(c, WIDTH - 0.7, ly - 0.2, WIDTH - 0.3, ly + 0.2, "met1", "met3")
            box(c, "met1", WIDTH - 0.7, ly - 0.15, WIDTH, ly + 0.15)

    # ---- terminals up (or down) to their lines
    # a gate's riser keeps clear of the riser on its own device's strip
    riser(c, mid(rst["sd"][0]), *on(rst["sd"][0], y + wf["XMrst"] / 2), lines["vrst"])
    riser(c, max(mid(rst["g"][0]), mid(rst["sd"][0]) + RISERS), *up(rst["g"][0]), lines["rst"])
    riser(c, mid(dum["g"][0]), *up(dum["g"][0]), lines["rstb"])
    riser(c, mid(en["g"][0]), *up(en["g"][0]), lines["csen"])
    riser(c, mid(ld["g"][0]), *down(ld["g"][0]), lines["csen"])
    g = sel["g"][0]
    riser(c, max(mid(g), XC + 0.15 + 0.14 + 0.19), *down(g), lines["rsel"])
    riser(c, min(mid(cl["g"][0]), mid(cl["sd"][1]) - RISERS), *up(cl["g"][0]), lines["clamp"])
    riser(c, mid(cl["sd"][1]), *on(cl["sd"][1], y + wf["XMclamp"] / 2), lines["vclamp"])
    for r in (ld["sd"][0], sf["sd"][1]):
        riser(c, mid(r), *on(r, min(lines["vdd"], r[3] - 0.2)), lines["vdd"])

    # ---- implants and thick oxide, one box each
    diffs = [m["diff"] for m in (rst, dum, ld, cs, en, sel, sf, cap, cl)]
    box(c, "nsdm", min(r[0] for r in diffs) - 0.125, min(r[1] for r in diffs) - 0.125,
        max(r[2] for r in diffs) + 0.125, max(r[3] for r in diffs) + 0.125)
    box(c, "hvi", 0, 0, WIDTH, height)
    box(c, "boundary", 0, 0, WIDTH, height)

    ports = {"pd": pd, "vss": ("met1", 0, (RAIL[0] + RAIL[1]) / 2)}
    for n, ly in lines.items():
        ports[n] = ("met1", WIDTH, ly) if n in RIGHT else ("met3", 0, ly)
    return c, ports, height


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, ports, height = build(lib, *sys.argv[2:3])
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pixel.gds"
    lib.write_gds(out)
    print(f"pixel: {WIDTH:.2f} x {height:.2f} um -> {out}")
