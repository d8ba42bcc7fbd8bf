# Double-sampling stage layout

import sys

import gdstk

from devices import box, label, mim, mos, pin, sizes, tap, via

SCHEMATIC = "cells/dsstage.sp"

# capacitor array
GAP_V = 1.6       # between unit columns: the two met4 trunks, 0.5 apart
GAP_H = 4.8       # between unit rows: the hr bridge on met3, 1.34 um from every plate
GAP_D = 1.5       # unit to dummy strip: grown bottom plates 1.2 apart
DUMMY = 2.0       # dummy strip height
DUMMY_GAP = 3.0   # centre gap in the dummy strips, where the trunks leave
EDGE = 0.8        # column edge to unit: half the unit spacing across neighbouring columns
RAIL = 1.0        # vss rails on met3 at both column edges
TRUNK = (0.25, 1.2)  # met4 trunks, x from the centre line

# switch row
CENTRE_GAP = 1.0  # centre line to the col-side dummies
DEVICE_GAP = 0.5  # between switch diffusions
PITCH = 0.6       # control lines, met1 0.3 wide


def drop(c, x, y_from, y_to):
    """met2 stub at x from a gate bar (centre y_from) to a met1 line (centre y_to); the bar's via
    sits 0.1 um off the device, clear of its source/drain strips."""
    y_from += 0.1 if y_to > y_from else -0.1
    via(c, x - 0.16, y_from - 0.16, x + 0.16, y_from + 0.16)
    via(c, x - 0.16, y_to - 0.16, x + 0.16, y_to + 0.16)
    box(c, "met2", x - 0.16, min(y_from, y_to) - 0.16, x + 0.16, max(y_from, y_to) + 0.16)


def strap(c, strips, y0, y1, reach=None):
    """met2 bar from y0 to y1 over met1 source/drain strips, a via on each; reach stretches it."""
    xs = [(r[0] + r[2]) / 2 for r in strips]
    for x in xs:
        via(c, x - 0.16, y0, x + 0.16, y1)
    ends = [min(xs) - 0.16, max(xs) + 0.16] + ([reach] if reach is not None else [])
    box(c, "met2", min(ends), y0, max(ends), y1)


def natural_width(schematic=SCHEMATIC):
    uw = sizes(schematic, "dsstage")["XCS1"][0]
    return 2 * EDGE + 2 * uw + GAP_V


def build(lib, schematic=SCHEMATIC, width=None):
    s = sizes(schematic, "dsstage")
    uw, ul = s["XCS1"]
    if any(s[k] != (uw, ul) for k in ("XCS2", "XCR1", "XCR2")):
        raise ValueError("dsstage: Cs and Cr units differ; the array needs four equal units")
    c = lib.new_cell("dsstage")
    width = width or natural_width(schematic)
    xc = width / 2
    xl, xr = xc - GAP_V / 2 - uw, xc + GAP_V / 2

    # ---- capacitor array: A B / B A (A = Cs on hs, B = Cr on hr), dummy strips above and below
    y0 = 0.6
    yb = y0 + DUMMY + GAP_D
    yt = yb + ul + GAP_H
    ytd = yt + ul + GAP_D
    top_arr = ytd + DUMMY
    ym = yb + ul + GAP_H / 2
    for x, y in ((xl, yt), (xr, yt), (xl, yb), (xr, yb)):
        mim(c, x, y, uw, ul, plate=False)
    box(c, "met3", 0, yt - 0.2, width, top_arr + 0.2)
    box(c, "met3", 0, y0 - 0.2, width, yb + ul + 0.2)

    # dummies, top plates tied to the vss sheet at the column edges
    for y in (y0, ytd):
        mim(c, xl, y, xc - DUMMY_GAP / 2 - xl, DUMMY, plate=False)
        mim(c, xc + DUMMY_GAP / 2, y, xr + uw - xc - DUMMY_GAP / 2, DUMMY, plate=False)
        for x in (0.15, width - 0.55):
            via(c, x, y + 0.3, x + 0.4, y + DUMMY - 0.3, "met3", "met4")
        box(c, "met4", 0.15, y + 0.3, xl + 0.5, y + DUMMY - 0.3)
        box(c, "met4", width - xl - 0.5, y + 0.3, width - 0.15, y + DUMMY - 0.3)

    # hold-node trunks on met4 in the centre gap; they cross once between the rows:
    # hs by a met4 jog, hr by a met3 bridge under it
    t0, t1 = TRUNK
    yp = top_arr + 1.6                                   # via pads, 1.34 um clear of the dummies
    box(c, "met4", xc - t1, ym - 0.15, xc - t0, yp + 0.6)        # hs, from TL up
    box(c, "met4", xc - t1, ym - 0.15, xc + t1, ym + 0.15)       # hs jog
    box(c, "met4", xc + t0, yb, xc + t1, ym + 0.15)              # hs, into BR
    box(c, "met4", xc + t0, ym + 0.5, xc + t1, yp + 0.6)         # hr, from TR up
    box(c, "met4", xc - t1, yb, xc - t0, ym - 0.5)               # hr, into BL
    bw = t1 - 0.5
    box(c, "met3", xc - bw, ym - 0.96, xc + bw, ym + 0.96)       # hr bridge
    via(c, xc + t0, ym + 0.5, xc + bw, ym + 0.96, "met3", "met4")
    via(c, xc - bw, ym - 0.96, xc - t0, ym - 0.5, "met3", "met4")
    via(c, xc - t1, yp, xc - t0, yp + 0.6, "met2", "met4")
    via(c, xc + t0, yp, xc + t1, yp + 0.6, "met2", "met4")

    # ---- switch row: S group left of the centre line, R group its mirror image
    tap_y = yp + 1.1
    lines_lo = [tap_y + 0.91 + i * PITCH for i in range(2)]          # shrb, shsb (centres)
    dy = lines_lo[-1] + 1.3
    names = {"left": ("XMS1", "XMS2", "XMS3"), "right": ("XMR1", "XMR2", "XMR3")}
    wf = s["XMS2"][0]
    if s["XMS1"][0] != 2 * wf or s["XMS3"][0] != wf:
        raise ValueError("dsstage: the switch is drawn as two fingers of its dummies' width")
    if wf < 1.2:
        raise ValueError("dsstage: fingers under 1.2 um leave no room for the col and hold straps")
    lines_hi = [dy + wf + 1.0 + i * PITCH for i in range(2)]          # shs, shr (centres)
    hold_x = {"left": xc - 0.6, "right": xc + 0.6}
    col_strips, bars = [], {}
    for side, sign in (("left", -1), ("right", 1)):
        sw, hdum, cdum = names[side]
        x = xc + sign * CENTRE_GAP
        placed = {}
        for name, nf, gate in ((cdum, 1, "bottom"), (sw, 2, "top"), (hdum, 1, "bottom")):
            w, l = s[name]
            length = l * nf + 0.29 * (nf + 1)
            x0 = x - length if sign < 0 else x
            placed[name] = mos(c, x0, dy, w, l, nf=nf, gate=gate)
            x = x0 - DEVICE_GAP if sign < 0 else x0 + length + DEVICE_GAP
        m1, m2, m3 = placed[sw], placed[hdum], placed[cdum]
        col_strips += [m1["sd"][0], m1["sd"][2]] + m3["sd"]
        strap(c, [m1["sd"][1]] + m2["sd"], dy + 0.7, dy + 1.1, reach=hold_x[side] - 0.15 * sign)
        bars[side] = (m1["g"][0], m2["g"][0], m3["g"][0])
    strap(c, col_strips, dy + wf - 0.5, dy + wf - 0.1)

    # gates to the control lines
    for side, k in (("left", 0), ("right", 1)):
        g_sw, g_h, g_c = bars[side]
        for g, lines, idx in ((g_sw, lines_hi, k), (g_h, lines_lo, 1 - k), (g_c, lines_lo, 1 - k)):
            drop(c, (g[0] + g[2]) / 2, (g[1] + g[3]) / 2, lines[idx])
    for y, name in zip(lines_lo + lines_hi, ("shrb", "shsb", "shs", "shr")):
        box(c, "met1", 0, y - 0.15, width, y + 0.15)
        label(c, "met1", name, 0.5, y)

    # hold nodes: pads up to the straps; out to the bottom edge under the middle of the units,
    # far apart, shielded from the plates by the vss bottom plate
    for side, sign in (("left", -1), ("right", 1)):
        hx, ox = hold_x[side], xc + sign * (GAP_V / 2 + uw / 2)
        box(c, "met2", hx - 0.15, yp, hx + 0.15, dy + 1.1)
        box(c, "met2", min(hx, ox) - 0.15, yp, max(hx, ox) + 0.15, yp + 0.3)
        box(c, "met2", ox - 0.15, 0, ox + 0.15, yp + 0.3)
        pin(c, "met2", "hs" if side == "left" else "hr", (ox - 0.15, 0, ox + 0.15, 0.6))

    # col up to the top edge
    top = lines_hi[-1] + 0.8
    pin(c, "met2", "col", (xc - 0.15, dy + wf - 0.5, xc + 0.15, top))

    # substrate tap row, strapped to the vss rails
    t = tap(c, RAIL + 0.5, tap_y, width - RAIL - 0.5, tap_y + 0.41)
    box(c, "met1", 0.1, t[1], width - 0.1, t[3])
    for x in (0.1, width - 0.9):
        via(c, x, tap_y - 0.2, x + 0.8, tap_y + 0.61, "met1", "met3")

    # vss rails along both edges, joined to the bottom plates
    for x in (0, width - RAIL):
        box(c, "met3", x, y0 - 0.2, x + RAIL, top)
    label(c, "met3", "vss", RAIL / 2, top - 0.5)

    # implants and thick-oxide marker, one box each
    diffs = [p for p in c.polygons if (p.layer, p.datatype) == (65, 20)]
    xs = [p.bounding_box()[0][0] for p in diffs] + [p.bounding_box()[1][0] for p in diffs]
    box(c, "nsdm", min(xs) - 0.125, dy - 0.125, max(xs) + 0.125, dy + wf + 0.125)
    box(c, "hvi", 0.3, tap_y - 0.8, width - 0.3, dy + wf + 0.9)
    box(c, "boundary", 0, 0, width, top)
    return c


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = build(lib, *sys.argv[2:3])
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dsstage.gds"
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"dsstage: {x1 - x0:.2f} x {y1 - y0:.2f} um -> {out}")
