#!/usr/bin/env python3
# Layout plot

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LYP = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (125, 44)}
HOLD = {"hs": (1000, 0, 0xd62728), "hr": (1001, 0, 0x1f77b4)}   # Cs red, Cr blue


def hold_units(layout, top):
    """Finds each MIM unit's top-plate net through via3, met4, via3, met3, via2, met2 and the
    hs and hr labels; returns the capm shapes of Cs and Cr."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    get = lambda a, b: l2n.make_layer(layout.layer(a, b))
    capm, via3, met4 = get(89, 44), get(70, 44), get(71, 20)
    met3, via2, met2 = get(70, 20), get(69, 44), get(69, 20)
    text = l2n.make_text_layer(layout.layer(69, 5), "met2_text")
    plain3 = met3 - capm
    l2n.register(plain3, "plain3")
    for a, b in ((capm, via3), (via3, met4), (via3, plain3), (plain3, via2), (via2, met2)):
        l2n.connect(a, b)
    l2n.connect(met2, text)
    for layer in (capm, met4, plain3, met2):
        l2n.connect(layer)
    l2n.extract_netlist()
    found = {name: [] for name in HOLD}
    for shape in capm.each():
        probe = l2n.probe_net(capm, shape.bbox().center())
        if probe is not None and probe.expanded_name() in found:
            found[probe.expanded_name()].append(shape)
    return found


def plot(gds, cells, out, width, lying):
    layout = db.Layout()
    layout.read(gds)
    top = layout.create_cell("plot")
    x = 0
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"plot_layout: no cell {name} in {gds}")
        box = cell.bbox()
        # lying: turned clockwise, the cell's bottom edge at the left
        if lying:
            place = db.Trans(db.Trans.R270, x - box.bottom, box.right)
            x += box.height() + int(5.0 / layout.dbu)
        else:
            place = db.Trans(x - box.left, -box.bottom)
            x += box.width() + int(5.0 / layout.dbu)
        top.insert(db.CellInstArray(cell.cell_index(), place))
    units = hold_units(layout, top)
    for name, (lnum, dt, _) in HOLD.items():
        index = layout.layer(lnum, dt)
        for shape in units[name]:
            top.shapes(index).insert(shape)
        print(f"plot_layout: {len(units[name])} {name} units")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    with tempfile.TemporaryDirectory() as tmp:
        marked = os.path.join(tmp, "marked.gds")
        layout.write(marked)
        cv = view.load_layout(marked, True)
        view.select_cell(view.cellview(cv).layout().cell("plot").cell_index(), cv)
        view.load_layer_props(LYP)
        it = view.begin_layers()
        while not it.at_end():
            props = it.current()
            props.visible = (props.source_layer, props.source_datatype) in SHOWN
            it.next()
        for name, (lnum, dt, colour) in HOLD.items():
            props = lay.LayerPropertiesNode()
            props.source = f"{lnum}/{dt}@{cv + 1}"
            props.name = "Cs (hs)" if name == "hs" else "Cr (hr)"
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 2
            props.width = 3
            view.insert_layer(view.end_layers(), props)
        view.max_hier()
        view.zoom_fit()
        box = top.bbox().to_dtype(layout.dbu)
        height = int(width * box.height() / box.width())
        view.save_image(out, width, height)
    turned = ", lying (bottom edge at the left)" if lying else ""
    print(f"plot_layout: {' + '.join(cells)} from {gds}, {box.width():.1f} x {box.height():.1f} um"
          f"{turned} -> {out}")


def main():
    ap = argparse.ArgumentParser(description="plot a block of the drawn core to PNG")
    ap.add_argument("--gds", default="build/gds/core.gds")
    ap.add_argument("--cells", nargs="+", help="cells side by side (default: the core once its "
                    "pixels are drawn, else dsstage and colbias)")
    ap.add_argument("--out", default="doc/core_layout.png")
    ap.add_argument("--width", type=int, default=1200)
    ap.add_argument("--upright", action="store_true", help="keep tall cells upright (default: "
                    "a cell over twice as tall as wide is drawn lying)")
    a = ap.parse_args()
    if not os.path.exists(a.gds):
        sys.exit(f"plot_layout: {a.gds} not found (make layout)")
    cells = a.cells
    if not cells:
        probe = db.Layout()
        probe.read(a.gds)
        core = probe.cell("core")
        children = [probe.cell(i).name for i in core.each_child_cell()] if core else []
        whole = "pixel" in children
        cells = ["core"] if whole else ["dsstage", "colbias"]
    probe = db.Layout()
    probe.read(a.gds)
    tall = [probe.cell(n) for n in cells if probe.cell(n) is not None]
    lying = not a.upright and all(c.bbox().height() > 2 * c.bbox().width() for c in tall)
    plot(a.gds, cells, a.out, a.width, lying)


if __name__ == "__main__":
    main()
