"""Draw doc/core_layout.png, the drawn core (drv above rcpole) from build/layout/*.gds, with a title,
a 100 um scale bar and a line naming what made the GDS.

Run after `make layout`:  $PYTHON_EXE doc/core_layout.py LABEL   (or `make layout-png LABEL=...`;
LABEL names what made the GDS, e.g. "make layout at commit 8f83dc8"; KLayout's Python module, the
kit's layer colours; the PNG goes to $PLOTS_DIR when set, else doc/). The PNG is a generated file,
committed; this script is its generator.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
GAP = 40.0     # um between the two cells
BAR = 100.0    # um, the scale bar
WIDTH = 900    # pixels
OVERSAMPLE = 2  # smooth edges; the resolution argument draws the annotations' font 1.5 times its size
LINE = 24      # pixels a line of that text takes


def note(view, text, p1, p2=None):
    """`text` with its left end at p1 (um), or with p2 a ruler from p1 to p2 labelled `text` above it."""
    a = lay.Annotation()
    a.p1, a.p2, a.fmt = db.DPoint(*p1), db.DPoint(*(p2 or p1)), text
    a.style = lay.Annotation.StyleRuler if p2 else lay.Annotation.StyleLine
    a.outline = lay.Annotation.OutlineDiag
    a.main_position = lay.Annotation.PositionCenter if p2 else lay.Annotation.PositionP1
    a.main_xalign = lay.Annotation.AlignCenter if p2 else lay.Annotation.AlignLeft
    view.insert_annotation(a)


def main(label):
    top = db.Layout()
    core = top.create_cell("core")
    y = 0.0
    for name in ("rcpole", "drv"):  # rcpole below, drv above it
        path = os.path.join(ROOT, "build", "layout", name + ".gds")
        if not os.path.exists(path):
            sys.exit(f"core_layout: {path} is missing (run make layout)")
        lay_in = db.Layout()
        lay_in.read(path)
        src = lay_in.cell(name)
        if src is None:
            sys.exit(f"core_layout: {path} holds no cell {name}")
        cell = top.create_cell(name)
        cell.copy_tree(src)
        box = cell.dbbox()
        t = db.DCplxTrans(1.0, 0, False, -box.center().x, y - box.bottom)
        core.insert(db.DCellInstArray(cell.cell_index(), t))
        y += box.height() + GAP

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(top, False)
    view.active_cellview().cell = core
    view.load_layer_props(LYP)
    view.max_hier()
    # title above the cells, scale bar and label below them; a text line is LINE pixels
    box = core.dbbox()
    frame = box.enlarged(0.03 * box.width(), 0)
    line = LINE * frame.width() / WIDTH     # um
    frame = db.DBox(frame.left, box.bottom - 5 * line, frame.right, box.top + 2.5 * line)
    title = "meestep: the drawn core, drv above rcpole (build/layout/*.gds)"
    note(view, title, (box.left, box.top + 1.2 * line))
    note(view, f"{BAR:g} um", (box.left, box.bottom - 2.5 * line), (box.left + BAR, box.bottom - 2.5 * line))
    note(view, label, (box.left, box.bottom - 4 * line))
    out = os.path.join(os.environ.get("PLOTS_DIR") or os.path.join(ROOT, "doc"), "core_layout.png")
    height = round(WIDTH * frame.height() / frame.width())
    view.save_image_with_options(out, WIDTH, height, 0, OVERSAMPLE, 1 / (1.5 * OVERSAMPLE), frame, False)


if __name__ == "__main__":
    if len(sys.argv) != 2 or not sys.argv[1].strip():
        sys.exit('usage: $PYTHON_EXE doc/core_layout.py LABEL   (e.g. "make layout at commit 8f83dc8")')
    main(sys.argv[1])
