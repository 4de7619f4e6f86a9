"""Draw doc/core_layout.png, the drawn core (drv above rcpole) from build/layout/*.gds.

Run after `make layout`:  $PYTHON_EXE doc/core_layout.py  (KLayout's Python module, the kit's
layer colours). The PNG is committed; this script is its generator.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUT = os.path.join(ROOT, "doc", "core_layout.png")
GAP = 40.0  # um between the two cells


def main():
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
    idx = view.show_layout(top, False)
    view.active_cellview().cell = core
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(OUT, 900, 900, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
