# SKY130 device functions (gdstk)

import math

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "rbody": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "hvi": (75, 20), "rpm": (86, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, enclosure by the lower and the upper layer
CUT = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

SD = 0.29          # source/drain length with a contact (thick oxide)
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Frame:
    """Places local coordinates: origin (x, y), turned by 90 degrees if rot."""

    def __init__(self, cell, x=0.0, y=0.0, rot=False):
        self.cell, self.x, self.y, self.rot = cell, x, y, rot

    def box(self, layer, x0, y0, x1, y1):
        if self.rot:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        return box(self.cell, layer, self.x + x0, self.y + y0, self.x + x1, self.y + y1)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def pin(cell, layer, text, r):
    """Draws a metal rectangle and labels it at its centre."""
    r = box(cell, layer, *r)
    label(cell, layer, text, (r[0] + r[2]) / 2, (r[1] + r[3]) / 2)
    return r


def count(length, size, space):
    return max(1, int(math.floor((length - size) / (size + space) + 1e-6)) + 1)


def cuts(f, layer, x0, y0, x1, y1, size, space):
    """Fills a box with a centred array of square cuts; returns the cut array's extent."""
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"no room for {layer} in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    nx, ny = count(x1 - x0, size, space), count(y1 - y0, size, space)
    # centre on the grid: the slack is split in whole grid steps, so every cut lands on it
    ax = snap(x0) + GRID * (round((x1 - x0 - nx * size - (nx - 1) * space) / GRID) // 2)
    ay = snap(y0) + GRID * (round((y1 - y0 - ny * size - (ny - 1) * space) / GRID) // 2)
    if ax < x0 - 1e-6:
        ax += GRID
    if ay < y0 - 1e-6:
        ay += GRID
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(ax + i * (size + space)), snap(ay + j * (size + space))
            f.box(layer, cx, cy, cx + size, cy + size)
    return (ax, ay, ax + nx * size + (nx - 1) * space, ay + ny * size + (ny - 1) * space)


def via(cell, x0, y0, x1, y1, lower="met1", upper="met2"):
    """Contact stack over a box: every metal from lower to upper covers the box, cuts inside."""
    f = cell if isinstance(cell, Frame) else Frame(cell)
    layers = STACK[STACK.index(lower):STACK.index(upper) + 1]
    for a, b in zip(layers, layers[1:]):
        size, space, ea, eb = CUT[VIA[a]]
        e = max(ea, eb)
        cuts(f, VIA[a], x0 + e, y0 + e, x1 - e, y1 - e, size, space)
    for m in layers:
        f.box(m, x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def contact_strip(f, x0, y0, x1, y1, span=None, metal=True):
    """licon column (or row, by the box's shape) in a box of diffusion or tap, li over it and,
    if metal, mcon and met1; span = (a, b) stretches li and met1 to cover a..b along the strip."""
    vertical = (y1 - y0) >= (x1 - x0)
    cx0, cy0, cx1, cy1 = cuts(f, "licon", x0, y0, x1, y1, 0.17, 0.17)
    a0, a1 = (cy0, cy1) if vertical else (cx0, cx1)
    s0, s1 = span if span else (a0, a1)
    a0, a1 = min(a0 - 0.08, s0), max(a1 + 0.08, s1)
    li = f.box("li", cx0, a0, cx1, a1) if vertical else f.box("li", a0, cy0, a1, cy1)
    if not metal:
        return li
    b0, b1 = (max(a0, s0 + 0.06), min(a1, s1 - 0.06)) if span else (a0, a1)
    if vertical:
        _, m0, _, m1 = cuts(f, "mcon", cx0, b0, cx1, b1, 0.17, 0.19)
        return f.box("met1", cx0 - 0.03, min(m0 - 0.06, s0), cx1 + 0.03, max(m1 + 0.06, s1))
    m0, _, m1, _ = cuts(f, "mcon", b0, cy0, b1, cy1, 0.17, 0.19)
    return f.box("met1", min(m0 - 0.06, s0), cy0 - 0.03, max(m1 + 0.06, s1), cy1 + 0.03)


def mos(cell, x, y, w, l, nf=1, kind="n", gate="top", rot=False):
    """Thick-oxide MOS, fingers side by side: kind n (nfet_g5v0d10v5), p (pfet_g5v0d10v5)
    or nvt (nfet_05v0_nvt, LVTN over the gate). Poly runs along y (along x if rot).
    (x, y) is the lower left corner of the diffusion before turning.
    Returns the met1 strips over source/drain regions (sd, left to right: even index one
    terminal, odd the other), the gate bars (g, one per side named in gate) and the diffusion.
    Implants, HVI and n-well are the block's (one merged box each)."""
    f = Frame(cell, x, y, rot)
    wf = w / nf
    length = nf * l + (nf + 1) * SD
    diff = f.box("diff", 0, 0, length, wf)
    gc = 0.235 if kind == "p" else 0.19       # poly contact to diffusion
    sides = {"top": [1], "bottom": [-1], "both": [1, -1], "none": []}[gate]

    # fingers
    top = wf + gc + 0.25 if 1 in sides else wf + 0.13
    bot = -(gc + 0.25) if -1 in sides else -0.13
    for i in range(nf):
        gx = SD + i * (l + SD)
        f.box("poly", gx, bot, gx + l, top)
        if kind == "nvt":
            f.box("lvtn", gx - 0.18, -0.18, gx + l + 0.18, wf + 0.18)

    # gate bars: poly, licon row, npc, li, mcon, met1
    bars = []
    for s in sides:
        c0 = wf + gc if s > 0 else -gc - 0.17
        lo, hi = (0.05, 0.25) if s > 0 else (0.08, 0.22)
        f.box("poly", SD, c0 - lo, length - SD, c0 + hi)
        cx0, _, cx1, _ = cuts(f, "licon", SD + 0.05, c0, length - SD - 0.05, c0 + 0.17, 0.17, 0.17)
        f.box("npc", cx0 - 0.1, c0 - 0.1, cx1 + 0.1, c0 + 0.27)
        lx0, lx1 = min(cx0 - 0.08, SD), max(cx1 + 0.08, length - SD)
        f.box("li", lx0, c0, lx1, c0 + 0.17)
        mx0, _, mx1, _ = cuts(f, "mcon", lx0 + 0.03, c0, lx1 - 0.03, c0 + 0.17, 0.17, 0.19)
        bars.append(f.box("met1", min(mx0 - 0.06, lx0), c0 - 0.03, max(mx1 + 0.06, lx1), c0 + 0.2))

    # source and drain contacts over the whole finger width
    sd = [contact_strip(f, i * (l + SD) + 0.06, 0.065, i * (l + SD) + SD - 0.06, wf - 0.065,
                        span=(0, wf)) for i in range(nf + 1)]
    return {"sd": sd, "g": bars, "diff": diff}


def tap(cell, x0, y0, x1, y1, kind="p", metal=True):
    """Substrate (p) or well (n) tap: tap diffusion with its implant, licons, li, mcon and met1."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    return contact_strip(Frame(cell), x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, metal=metal)


def mim(cell, x, y, w, l, plate=True):
    """cap_mim_m3_1 unit: capm w x l at (x, y), via3 array and met4 on the top plate.
    The met3 bottom plate (0.14 around capm at least) is the block's, often one sheet."""
    box(cell, "capm", x, y, x + w, y + l)
    cuts(Frame(cell), "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    top = box(cell, "met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    if plate:
        box(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    return top


def res_high_po(cell, x, y, l, rot=False):
    """res_high_po, w = 0.35, body l along y from (x, y) (the kit generator's geometry):
    licon slots of 2 um in each head, rpm, psdm and npc over it. Returns the two head met1 rects
    (lower, upper) and the outline that other layers keep away from."""
    f = Frame(cell, x, y, rot)
    w, head = 0.35, 2.0
    f.box("poly", 0, -head - 0.08, w, l + head + 0.08)
    f.box("rbody", 0, 0, w, l)
    heads = []
    for y0 in (-head, l):
        f.box("licon", 0.08, y0, w - 0.08, y0 + head)
        f.box("li", 0, y0 - 0.08, w, y0 + head + 0.08)
        cuts(f, "mcon", 0.09, y0 + 0.01, w - 0.09, y0 + head - 0.01, 0.17, 0.19)
        heads.append(f.box("met1", 0.05, y0 - 0.055, w - 0.05, y0 + head + 0.05))
    f.box("npc", -0.095, -head - 0.175, w + 0.095, l + head + 0.175)
    f.box("psdm", -0.11, -head - 0.19, w + 0.11, l + head + 0.19)
    outline = f.box("rpm", -0.46, -head - 0.28, w + 0.46, l + head + 0.28)
    return {"heads": heads, "outline": outline}


def sizes(path, subckt):
    """Reads w and l of every instance of one subcircuit in a SPICE file: {name: (w, l)}."""
    found, inside, lines = {}, False, []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            p = dict(w.split("=", 1) for w in words if "=" in w)
            if "w" in p and "l" in p:
                found[words[0]] = (float(p["w"]), float(p["l"]))
    if not found:
        raise ValueError(f"no sized instances of {subckt} in {path}")
    return found
