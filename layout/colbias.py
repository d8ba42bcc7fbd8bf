# Column bias layout

import sys

import gdstk

from devices import SD, box, label, mim, mos, pin, res_high_po, sizes, snap, tap, via

SCHEMATIC = "cells/colbias.sp"

WIDTH = 34.4      # narrowest column: rows of six long fingers, the tracks and both rails
RAIL = 1.0        # vss rail at the left edge, vdd rail at the right edge, met3
COL_X = 0.45      # col on met2 down the left side, under the vss rail, away from nbias
X0 = 2.2          # left end of the device rows
FINGER = 2.0      # finger width of the long-channel rows
ROW_FINGERS = 6   # fingers of one long-channel row
TRACK_X0, TRACK_PITCH = 28.6, 0.7
TRACKS = ["sdb", "v2", "ibias", "pr", "vbp", "rg", "vrst"]     # met3, left to right
SHARED = {"nbias": "ibias"}   # nbias runs up the ibias track's place to the reference resistors
MIM_UNITS = 4     # the vbp capacitor, split into equal units (2 x 2)
VRST_UNITS = 2    # the vrst capacitor, equal units stacked up the column over the vbp gate
VRST_CLEAR = 1.34 # capm to met3 of another net (its plate's 0.14 and the plates' 1.2 apart)
VCAS_UNITS = 2    # the cascode gate's filter capacitor, stacked over the sink rows
RES_PITCH = 2.11  # poly resistors side by side: rpm 1.27 wide, 0.84 apart
MIM_X = (2.5, 1.5)    # capm from the left edge and to the right edge: 1.34 um clear of the vss
                      # rail and of the next column's
LINE = 0.6        # pitch of horizontal met1 lines and met2 bands


def track(net):
    return TRACK_X0 + TRACK_PITCH * TRACKS.index(SHARED.get(net, net))


class Tracks:
    """Vertical met3 tracks on the right: each net's pads are collected, then drawn in one."""

    def __init__(self, c):
        self.c, self.ys = c, {n: [] for n in TRACKS + list(SHARED)}

    def met2(self, net, x_from, y):
        """met2 band from x_from to the net's track at y (centre), via2 up to the track."""
        tx = track(net)
        box(self.c, "met2", min(x_from, tx - 0.19), y - 0.19, tx + 0.19, y + 0.19)
        via(self.c, tx - 0.19, y - 0.19, tx + 0.19, y + 0.19, "met2", "met3")
        self.ys[net].append(y)

    def met1(self, net, x_from, y):
        """met1 line from x_from to the net's track at y, stacked up to the track."""
        tx = track(net)
        box(self.c, "met1", min(x_from, tx - 0.2), y - 0.15, tx + 0.2, y + 0.15)
        via(self.c, tx - 0.2, y - 0.2, tx + 0.2, y + 0.2, "met1", "met3")
        self.ys[net].append(y)

    def draw(self, top=None, ports=()):
        for net, ys in self.ys.items():
            if not ys:
                continue
            tx = track(net)
            hi = top if net in ports else max(ys) + 0.2
            box(self.c, "met3", tx - 0.15, min(ys) - 0.2, tx + 0.15, hi)
            if net in ports:
                label(self.c, "met3", net, tx, hi - 0.3)


def equal_units(s, prefix, n, net):
    """W and L of a capacitor drawn as n equal MIM units, the schematic's devices named prefix*."""
    units = sorted(v for k, v in s.items() if k.startswith(prefix))
    if len(units) != n or len(set(units)) != 1:
        raise ValueError(f"colbias: the {net} capacitor needs {n} equal units, has {units}")
    return units[0]


def tie(c, strip, y, up=True):
    """Stretches a met1 source/drain strip to a met2 band centred at y, with a via there."""
    cx = (strip[0] + strip[2]) / 2
    box(c, "met1", strip[0], min(strip[1], y - 0.16), strip[2], max(strip[3], y + 0.16))
    via(c, cx - 0.16, y - 0.16, cx + 0.16, y + 0.16)
    return cx


def strap(c, strips, y0, y1, reach=None):
    """met2 bar from y0 to y1 over source/drain strips with a via on each; reach stretches it."""
    xs = [(r[0] + r[2]) / 2 for r in strips]
    for x in xs:
        via(c, x - 0.16, y0, x + 0.16, y1)
    ends = [min(xs) - 0.16, max(xs) + 0.16] + ([reach] if reach is not None else [])
    box(c, "met2", min(ends), y0, max(ends), y1)


def to_rail(c, y, side, width, tall=0.4):
    """met1 to met3 stack at y (centre) on the vss rail (left, beside col) or the vdd rail."""
    x0, x1 = (COL_X + 0.3, COL_X + 0.7) if side == "vss" else (width - RAIL + 0.1, width - 0.1)
    via(c, x0, y - tall / 2, x1, y + tall / 2, "met1", "met3")


def long_row(c, y, parts, tracks, width, kind="n", limit=TRACK_X0 - 0.3):
    """Long-channel row on its own tap strip (vss under n, vdd under p): parts are
    (name, w, l, nf, drain) left to right; drain is a track net, 'gate' for a diode, or None.
    Returns the row's devices, the y of its gate line (one met1 line over all gates) and the
    tap's met1."""
    dy = y + 0.41 + 0.4
    x, placed, top = X0, [], 0
    for name, w, l, nf, drain in parts:
        m = mos(c, x, dy, w, l, nf=nf, kind=kind)
        placed.append((name, m, drain))
        top = max(top, m["g"][0][3])
        x = m["diff"][2] + 0.6
    diffs = [m["diff"] for _, m, _ in placed]
    right = max(r[2] for r in diffs)
    if right > limit:
        names = " ".join(p[0] for p in parts)
        raise ValueError(f"colbias: row {names} ends at {right:.2f} um, past {limit:.2f} um")
    box(c, "nsdm" if kind == "n" else "psdm", X0 - 0.125, dy - 0.125, right + 0.125,
        max(r[3] for r in diffs) + 0.125)
    t = tap(c, X0 + 0.05, y, right - 0.05, y + 0.41, kind="p" if kind == "n" else "n")
    if kind == "n":
        box(c, "met1", 0.1, t[1], t[2], t[3])
    else:
        box(c, "met1", t[0], t[1], width - 0.1, t[3])
    to_rail(c, (t[1] + t[3]) / 2, "vss" if kind == "n" else "vdd", width)
    for _, m, _ in placed:
        for r in m["sd"][0::2]:
            box(c, "met1", r[0], t[1], r[2], r[1])
    line = top + 0.5
    for band, (name, m, drain) in enumerate(placed):
        g = m["g"][0]
        gx = (g[0] + g[2]) / 2
        box(c, "met1", gx - 0.2, g[1], gx + 0.2, line + 0.15)
        wf = m["diff"][3] - m["diff"][1]
        if drain == "gate":
            for r in m["sd"][1::2]:
                box(c, "met1", r[0], r[3], r[2], g[1] + 0.01)
        elif drain is not None:
            # the first device's drains on the low band, away from the gate line above
            y0 = dy + 0.1 if band == 0 else dy + wf - 0.5
            strap(c, m["sd"][1::2], y0, y0 + 0.4)
            tracks.met2(drain, m["sd"][1][0], y0 + 0.2)
    box(c, "met1", X0 + SD, line - 0.15, right, line + 0.15)
    return {name: m for name, m, _ in placed}, line, t


def build(lib, schematic=SCHEMATIC, width=WIDTH):
    if width < WIDTH:
        raise ValueError(f"colbias: {width} um is under its narrowest, {WIDTH} um")
    s = sizes(schematic, "colbias")
    c = lib.new_cell("colbias")
    tr = Tracks(c)
    xc = width / 2

    # ---- col: in at the centre of the bottom edge, over to the left side
    box(c, "met2", xc - 0.15, 0, xc + 0.15, 0.6)
    box(c, "met2", COL_X - 0.15, 0.3, xc + 0.15, 0.6)

    # ---- nbias decoupling gate (ibias) under the vbp capacitor, substrate taps on three sides
    w, l = s["XCnb"]
    nf = 3
    wf = snap(w / nf)
    cnb = mos(c, 3.0 + wf, 1.5, nf * wf, l, nf=nf, gate="bottom", rot=True)
    d = cnb["diff"]
    box(c, "nsdm", d[0] - 0.125, d[1] - 0.125, d[2] + 0.125, d[3] + 0.125)
    ty = d[3] + 0.6
    t = tap(c, X0, ty, d[2] + 1.36, ty + 0.41)
    sides = []
    for x0 in (X0, d[2] + 0.95):
        v = tap(c, x0, d[1], x0 + 0.41, ty - 0.3)
        box(c, "psdm", x0 - 0.125, ty - 0.5, x0 + 0.535, ty)
        box(c, "met1", v[0], v[3], v[2], t[1] + 0.05)
        sides.append(v)
    box(c, "met1", 0.1, t[1], sides[1][2], t[3])
    to_rail(c, (t[1] + t[3]) / 2, "vss", width)
    for r in cnb["sd"]:
        box(c, "met1", sides[0][0], r[1], r[0] + 0.1, r[3])
    g = cnb["g"][0]
    tr.met1("nbias", g[0], d[3] - 1.0)

    # vbp capacitor: equal units, 2 x 2, on one vdd bottom plate joined to the vdd rail
    uw, ul = equal_units(s, "XCvbm", MIM_UNITS, "vbp")
    mx0, mx1 = MIM_X[0], width - MIM_X[1]
    if 2 * uw + 1.5 > mx1 - mx0 + 1e-6:
        raise ValueError(f"colbias: vbp units {uw} um wide do not fit {mx1 - mx0:.2f} um")
    my = 3.0
    for i in range(2):
        for j in range(2):
            mim(c, mx0 + i * (uw + 1.5), my + j * (ul + 1.5), uw, ul, plate=False)
    mtop = my + 2 * ul + 1.5
    box(c, "met3", mx0 - 0.2, my - 0.2, width, mtop + 0.2)
    box(c, "met4", mx0 + uw - 0.5, my + 0.5, mx0 + uw + 2.0, mtop - 0.5)
    box(c, "met4", mx0 + 0.5, my + ul - 0.5, mx1 - 0.5, my + ul + 2.0)
    vx = track("vbp")
    box(c, "met4", vx - 0.5, mtop - 1.0, vx + 0.5, mtop + 2.0)
    via(c, vx - 0.2, mtop + 1.5, vx + 0.2, mtop + 2.0, "met3", "met4")
    tr.ys["vbp"].append(mtop + 1.75)
    y = max(ty + 0.41, mtop + 1.5) + 0.13

    # ---- vbp decoupling gate: PMOS in the n-well of the vbp and replica mirrors, n-taps both sides
    well0 = y
    w, l = s["XCvb"]
    cvb = mos(c, 3.0 + 20.0, well0 + 0.8, w, l, nf=2, kind="p", gate="bottom", rot=True)
    d = cvb["diff"]
    box(c, "psdm", d[0] - 0.125, d[1] - 0.125, d[2] + 0.125, d[3] + 0.125)
    ntaps = [tap(c, 2.25, d[1], 2.66, d[3] + 0.6, kind="n"),
             tap(c, d[2] + 0.72, d[1], d[2] + 1.13, d[3] + 0.6, kind="n")]
    for r in cvb["sd"]:
        box(c, "met1", ntaps[0][0], r[1], r[0] + 0.1, r[3])
    g = cvb["g"][0]
    via(c, g[0] - 0.05, d[3] - 0.7, g[2] + 0.05, d[3] - 0.3)
    tr.met2("vbp", g[0], d[3] - 0.5)
    well_right = d[2] + 1.46
    ptap_x = d[2] + 1.13 + 0.76
    cvb_top = d[3]

    # vrst decoupling gate beside it, on its own substrate tap
    w, l = s["XCvr"]
    nf = 4
    tx0 = ptap_x
    cvr = mos(c, tx0 + 0.8 + w / nf, well0 + 0.5, w, l, nf=nf, gate="bottom", rot=True)
    d = cvr["diff"]
    box(c, "nsdm", d[0] - 0.125, d[1] - 0.125, d[2] + 0.125, d[3] + 0.125)
    v = tap(c, tx0, d[1], tx0 + 0.41, d[3])
    box(c, "met1", v[0], t[1], v[2], v[1])
    for r in cvr["sd"]:
        box(c, "met1", v[0], r[1], r[0] + 0.1, r[3])
    g = cvr["g"][0]
    box(c, "met1", g[0], g[1], g[2], d[3] - 0.15)
    tr.met1("vrst", g[0], d[3] - 0.3)
    y = max(cvb_top + 0.6 + 0.41, d[3]) + 0.3

    # ---- vbp and replica mirrors (PMOS rows on vdd taps)
    w, l = s["XMpb"]
    devs, line, t = long_row(c, y, [("XMpb", w, l, round(w / FINGER), "gate")], tr, width,
                             kind="p", limit=well_right - 0.33)
    tr.met1("vbp", devs["XMpb"]["diff"][2], line)
    for n in ntaps:
        box(c, "met1", min(n[0], X0 + 0.03), n[3] - 0.05, n[2], t[3])
    y = line + 0.6
    w0, l0 = s["XMpr0"]
    w1, l1 = s["XMpr1"]
    devs, line, t = long_row(c, y, [("XMpr1", w1, l1, round(w1 / FINGER), "rg"),
                                    ("XMpr0", w0, l0, round(w0 / FINGER), "gate")], tr, width,
                             kind="p", limit=well_right - 0.33)
    tr.met1("pr", devs["XMpr0"]["diff"][2], line)
    well_top = line + 0.5
    box(c, "nwell", 1.8, well0, well_right, well_top)
    y = well_top + 0.34 + 0.1

    # ---- n-mirror rows: replica and vbp sources, reference, sink legs B and A
    rows = [
        [("XMr", *s["XMr"], round(s["XMr"][0] / FINGER), "pr"), ("XMv2", *s["XMv2"], 1, "v2")],
        [("XMn0", *s["XMn0"], round(s["XMn0"][0] / FINGER), "gate"),
         ("XMv1", *s["XMv1"], 1, "vbp")],
    ]
    wb, lb = s["XMkB"]
    legs_b = round(wb / FINGER / ROW_FINGERS)
    rows += [[(f"XMkB{i}", wb / legs_b, lb, ROW_FINGERS, "sdb")] for i in range(legs_b)]
    rows += [[("XMkA", *s["XMkA"], round(s["XMkA"][0] / FINGER), None)]]
    for parts in rows:
        devs, line, t = long_row(c, y, parts, tr, width)
        tr.met1("nbias", max(m["diff"][2] for m in devs.values()), line)
        y = line + 0.45
    mka = devs["XMkA"]

    # ---- cascode band: leg B's mode switch, the cascode, the reference and filter resistors
    yb = y
    t = tap(c, X0 + 0.05, yb, X0 + 12.0, yb + 0.41)
    box(c, "met1", 0.1, t[1], t[2], t[3])
    to_rail(c, (t[1] + t[3]) / 2, "vss", width)
    dy = yb + 0.41 + 1.2
    w, l = s["XMmB"]
    mmb = mos(c, X0, dy, w, l, nf=2, gate="top")
    w, l = s["XMc"]
    ncf = 6
    mc = mos(c, mmb["diff"][2] + 0.6, dy, w, l, nf=ncf, gate="bottom")
    cd = mc["diff"]
    box(c, "nsdm", X0 - 0.125, dy - 0.125, cd[2] + 0.125, cd[3] + 0.125)
    # sk: one low met2 strap over the switch's outer strips and the cascode's sources, down to
    # sink leg A's drains beside the switch
    sk_x = (mmb["sd"][0][0] + mmb["sd"][0][2]) / 2
    strap(c, [mmb["sd"][0], mmb["sd"][2]] + mc["sd"][0::2], dy + 0.1, dy + 0.5)
    ka = mka["sd"][1::2]
    ky = mka["diff"][1] + 0.1
    strap(c, ka, ky, ky + 0.4, reach=sk_x - 0.16)
    box(c, "met2", sk_x - 0.16, ky, sk_x + 0.16, dy + 0.5)
    # sdb: the switch's middle strip over to the sdb track
    r = mmb["sd"][1]
    rx = (r[0] + r[2]) / 2
    via(c, rx - 0.16, dy + 1.24, rx + 0.16, dy + 1.56)
    tr.met2("sdb", rx, dy + 1.4)
    # the switch's gate up to modeb (above the band)
    g = mmb["g"][0]
    mb_x = (g[0] + g[2]) / 2
    via(c, mb_x - 0.16, g[1], mb_x + 0.16, g[3] + 0.1)
    mb_y = g[1]
    # sd: a high met2 strap over the cascode's drains (jx joins it from the switch row)
    sd_y = cd[3] - 0.5
    sd_strips = mc["sd"][1::2]
    # cascode gate (bottom bar) to the vcas column right of the resistors
    g = mc["g"][0]
    gy = (g[1] + g[3]) / 2 - 0.05
    via(c, g[2] - 0.4, g[1] - 0.1, g[2], g[3])
    vc_x = TRACK_X0 - 0.2 - 1.4
    box(c, "met2", g[2] - 0.4, gy - 0.19, vc_x + 0.2, gy + 0.19)
    # resistors, bodies up the band, left to right: XRr2 XRr1 XRf1 XRf2 XRf3 XRf4;
    # heads: nbias | rr rr | ibias ibias | rf1 rf1 | rf2 rf2 | rf3 rf3 | vcas (top | bottom)
    rl = s["XRr1"][1]
    if any(s[n][1] != rl for n in ("XRr2", "XRf1", "XRf2", "XRf3", "XRf4")):
        raise ValueError("colbias: the reference and filter resistors need one length")
    ry = dy + 2.3
    rx0 = cd[2] + 1.5 + 0.46
    res = [res_high_po(c, rx0 + i * RES_PITCH, ry, rl) for i in range(6)]
    if res[-1]["outline"][2] > vc_x - 0.9:
        raise ValueError(f"colbias: resistors end at {res[-1]['outline'][2]:.2f} um")
    lo = [r["heads"][0] for r in res]
    hi = [r["heads"][1] for r in res]
    for a, b in ((0, 1), (2, 3), (4, 5)):
        box(c, "met1", lo[a][0], ry - 1.15, lo[b][2], ry - 0.85)
    yn, yi, yv = ry + rl + 0.3, ry + rl + 1.1, ry + rl + 1.8
    for a, b, yy in ((1, 2, yi), (3, 4, ry + rl + 0.55)):
        box(c, "met1", hi[a][0], yy - 0.15, hi[b][2], yy + 0.15)
    for k, net, yy in ((0, "nbias", yn), (2, "ibias", yi)):
        hx = (hi[k][0] + hi[k][2]) / 2
        via(c, hx - 0.16, yy - 0.16, hx + 0.16, yy + 0.16)
        tr.met2(net, hx, yy)
    hx = (hi[5][0] + hi[5][2]) / 2
    via(c, hx - 0.16, yv - 0.16, hx + 0.16, yv + 0.16)
    box(c, "met2", hx - 0.16, yv - 0.19, vc_x + 0.2, yv + 0.19)
    via(c, vc_x - 0.2, gy - 0.2, vc_x + 0.2, gy + 0.2, "met2", "met3")
    via(c, vc_x - 0.2, yv - 0.2, vc_x + 0.2, yv + 0.2, "met2", "met3")
    band_top = max(r["outline"][3] for r in res)
    y = max(band_top, cd[3] + 0.3) + 0.1

    # ---- control lines under the switch row: vdd, mode, modeb, bias_enb, bias_en
    lines = {}
    for name in ("vdd", "mode", "modeb", "bias_enb", "bias_en"):
        y += LINE
        lines[name] = y
        box(c, "met1", 0, y - 0.15, width, y + 0.15)
        if name != "vdd":
            label(c, "met1", name, 0.6, y)
    to_rail(c, lines["vdd"], "vdd", width)
    box(c, "met2", mb_x - 0.16, mb_y, mb_x + 0.16, lines["modeb"] + 0.16)
    via(c, mb_x - 0.16, lines["modeb"] - 0.16, mb_x + 0.16, lines["modeb"] + 0.16)

    # ---- switch row: sink steering and dump followers, vbp switch, vrst replica and its resistor
    dy = y + 1.0
    row = [("XMon", 2, "bias_en"), ("XMoff", 1, "bias_enb"),
           ("XMmD", 1, "modeb"), ("XMoffB", 1, "bias_enb"), ("XMv2s", 1, "modeb"),
           ("XMenr", 1, "vdd"), ("XMcsr", 1, None)]
    x, m = X0 + 0.6, {}
    for name, nf, gate in row:
        w, l = s[name]
        m[name] = mos(c, x, dy, w, l, nf=nf, gate="bottom")
        x = m[name]["diff"][2] + 0.6
        if gate is not None:
            g = m[name]["g"][0]
            gxm = (g[0] + g[2]) / 2
            via(c, gxm - 0.16, g[1] - 0.2, gxm + 0.16, g[1] + 0.12)
            box(c, "met2", gxm - 0.16, lines[gate] - 0.16, gxm + 0.16, g[1] + 0.12)
            via(c, gxm - 0.16, lines[gate] - 0.16, gxm + 0.16, lines[gate] + 0.16)
    diffs = [v["diff"] for v in m.values()]
    top = max(r[3] for r in diffs)
    box(c, "nsdm", X0 + 0.475, dy - 0.125, x - 0.475, top + 0.125)
    rl = s["XRped"][1]
    res = res_high_po(c, x - 0.6 + 0.8 + rl + 2.08, dy + 0.5, rl, rot=True)
    rleft, rright = sorted(res["heads"], key=lambda r: r[0])

    # bands over the switch row (met2), lowest first: sd, then one band a net
    band = {n: top + 0.7 + i * LINE for i, n in enumerate(
        ("sd", "col", "ydb", "rs", "v2", "vbp", "vrst", "vdd"))}
    S = lambda name, i: m[name]["sd"][i]
    ties = {
        "sd": [S("XMon", 0), S("XMon", 2), S("XMoff", 1), S("XMmD", 0)],
        "col": [S("XMon", 1)], "ydb": [S("XMmD", 1), S("XMoffB", 0)],
        "vdd": [S("XMoff", 0), S("XMoffB", 1)], "v2": [S("XMv2s", 0)], "vbp": [S("XMv2s", 1)],
        "rs": [S("XMenr", 1), S("XMcsr", 0)], "vrst": [S("XMcsr", 1)],
    }
    for net, strips in ties.items():
        xs = [tie(c, r, band[net]) for r in strips]
        box(c, "met2", min(xs) - 0.16, band[net] - 0.16, max(xs) + 0.16, band[net] + 0.16)
    box(c, "met2", COL_X - 0.15, band["col"] - 0.16, S("XMon", 1)[0], band["col"] + 0.16)
    for net in ("v2", "vbp"):
        tr.met2(net, max(tie(c, r, band[net]) for r in ties[net]), band[net])
    box(c, "met2", S("XMoff", 0)[0], band["vdd"] - 0.16, width - RAIL + 0.2, band["vdd"] + 0.16)
    via(c, width - RAIL + 0.1, band["vdd"] - 0.2, width - 0.1, band["vdd"] + 0.2, "met2", "met3")

    # offset resistor: vrst end up to the replica's drain band, rg end to the rg track;
    # the replica's gate to the rg track under the resistor
    box(c, "met1", S("XMcsr", 1)[0], rleft[1], rleft[0] + 0.1, rleft[3])
    tr.met2("vrst", S("XMcsr", 1)[0], band["vrst"])
    tr.met1("rg", rright[2], (rright[1] + rright[3]) / 2)
    g = m["XMcsr"]["g"][0]
    gxm = (g[0] + g[2]) / 2
    via(c, gxm - 0.16, g[1] - 0.2, gxm + 0.16, g[1] + 0.12)
    tr.met2("rg", gxm, g[1] - 0.04)

    # sd down to the cascode's drains, between the first two switches
    jx = (S("XMon", 2)[2] + S("XMoff", 0)[0]) / 2
    strap(c, sd_strips, sd_y, sd_y + 0.4, reach=jx - 0.16)
    box(c, "met2", jx - 0.16, sd_y, jx + 0.16, band["sd"] + 0.16)

    # replica enable's source and the row's substrate tap above the bands
    ty = band["vdd"] + 0.7
    t = tap(c, X0, ty, x - 0.3, ty + 0.41)
    box(c, "met1", 0.1, t[1], t[2], t[3])
    to_rail(c, (t[1] + t[3]) / 2, "vss", width)
    r = S("XMenr", 0)
    box(c, "met1", r[0], r[3], r[2], t[1] + 0.05)

    # ---- col: up the left side, over to the centre of the top edge
    height = ty + 0.41 + 1.4
    box(c, "met2", COL_X - 0.15, 0.3, COL_X + 0.15, height - 0.6)
    box(c, "met2", COL_X - 0.15, height - 0.9, xc + 0.15, height - 0.6)
    pin(c, "met2", "col", (xc - 0.15, height - 0.9, xc + 0.15, height))

    # ---- vrst capacitor over the vbp gate and the PMOS rows, above the vbp capacitor: its vss
    # bottom plate joins the vss rail on the left; the tracks on the right keep their clearance
    vw, vl = equal_units(s, "XCvrm", VRST_UNITS, "vrst")
    vx1 = TRACK_X0 - 0.2 - VRST_CLEAR - 0.05
    vx0 = snap(vx1 - vw)
    vy0 = snap(mtop + 0.2 + VRST_CLEAR + 0.05)
    if vx0 < RAIL + 0.5:
        raise ValueError(f"colbias: vrst units {vw} um wide do not fit left of the tracks")
    for j in range(VRST_UNITS):
        mim(c, vx0, vy0 + j * (vl + 1.5), vw, vl, plate=False)
    vtop = vy0 + VRST_UNITS * vl + (VRST_UNITS - 1) * 1.5
    if vtop + VRST_CLEAR > height - 1.0:
        raise ValueError(f"colbias: vrst capacitor ends at {vtop:.2f} um, past {height - 2.34:.2f}")
    # the plate reaches past the next vss stack on the rail above (Magic checks capm.11 by edges)
    box(c, "met3", 0.5, vy0 - 0.2, vx0 + vw + 0.2, vtop + 0.2 + VRST_CLEAR)
    vxr = track("vrst")
    for j in range(VRST_UNITS - 1):
        gap = vy0 + (j + 1) * vl + j * 1.5
        box(c, "met4", vx0 + 0.5, gap - 0.5, vx0 + vw - 0.5, gap + 2.0)
    # top plate over the tracks to the vrst track (met4), via3 down to it
    sy = vy0 + vl + 0.75 if VRST_UNITS > 1 else vy0 + vl / 2
    box(c, "met4", vx0 + vw - 1.0, sy - 0.5, vxr + 0.2, sy + 0.5)
    via(c, vxr - 0.2, sy - 0.2, vxr + 0.2, sy + 0.2, "met3", "met4")
    tr.ys["vrst"].append(sy)

    # ---- vcas capacitor over the sink rows and the cascode band, on from the vrst units: the
    # same vss bottom plate; its top plate over to the vcas column right of the resistors
    cw, cl = equal_units(s, "XCf", VCAS_UNITS, "vcas")
    cy0 = snap(vtop + 1.5)
    for j in range(VCAS_UNITS):
        mim(c, vx0, cy0 + j * (cl + 1.5), cw, cl, plate=False)
    ctop = cy0 + VCAS_UNITS * cl + (VCAS_UNITS - 1) * 1.5
    if vx0 + cw + VRST_CLEAR > vc_x - 0.2 or ctop + 0.2 + VRST_CLEAR > height - 1.0:
        raise ValueError(f"colbias: vcas units do not fit: x {vx0 + cw:.2f} against {vc_x:.2f}, "
                         f"top {ctop:.2f} against {height:.2f}")
    box(c, "met3", 0.5, vtop, vx0 + cw + 0.2, ctop + 0.2 + VRST_CLEAR)
    for j in range(VCAS_UNITS - 1):
        gap = cy0 + (j + 1) * cl + j * 1.5
        box(c, "met4", vx0 + 0.5, gap - 0.5, vx0 + cw - 0.5, gap + 2.0)
    ly = ctop - 2.0
    if not gy < ly < yv:
        raise ValueError("colbias: the vcas column misses the capacitor's top plate")
    box(c, "met4", vx0 + cw - 1.0, ly - 0.5, vc_x + 0.2, ly + 0.5)
    via(c, vc_x - 0.2, ly - 0.2, vc_x + 0.2, ly + 0.2, "met3", "met4")
    box(c, "met3", vc_x - 0.2, gy - 0.2, vc_x + 0.2, yv + 0.2)

    # ---- tracks, rails, labels, thick-oxide marker
    tr.draw(top=height, ports=("vbp", "vrst", "ibias"))
    box(c, "met3", 0, 0, RAIL, height)
    box(c, "met3", width - RAIL, 0.6, width, height)
    label(c, "met3", "vss", RAIL / 2, height - 0.5)
    label(c, "met3", "vdd", width - RAIL / 2, height - 0.5)
    box(c, "hvi", 1.2, 0.8, width - 1.2, height - 0.8)
    box(c, "boundary", 0, 0, width, height)
    return c, {"mim_unit": (uw, ul), "vrst_unit": (vw, vl), "vcas_unit": (cw, cl)}


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, info = build(lib, *sys.argv[2:3])
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/colbias.gds"
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"colbias: {x1 - x0:.2f} x {y1 - y0:.2f} um, vbp MIM units {info['mim_unit']} -> {out}")
