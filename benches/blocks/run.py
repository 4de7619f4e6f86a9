"""Runs the block decks of benches/blocks/ at the typical corner and prints what each prints.

The decks are plain ngspice decks written for the typical corner (their headers say how to move
them to another); each reads the kit's models from /opt/pdk and the cells from ../../cells. This
writes a copy of each into build/blocks/NAME/ with the kit under $PDK_ROOT and the project's cells,
runs it there (benches/measure.py's runner: one thread, a failing line or exit fails), and prints
the lines of its log that give a figure (NAME = value, or a print's "name = value").
Usage: python3 benches/blocks/run.py [NAME ...]   (make blocks; default: every deck)"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, ngspice, run  # noqa: E402

DECKS = ("bias_compliance", "drv_char", "drv_skew_mc", "opamp_ol", "opamp_noise", "opamp_mc")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w\[\]().]*)\s*=\s*([-+0-9.eE]+)\s*$")


def copy(name, kit):
    text = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
    text, n = re.subn(r"/opt/pdk/", f"{kit}/", text)
    if n == 0:
        raise MeasureError(f"benches/blocks/{name}.sp: no .lib line of the kit to point at PDK_ROOT")
    text = text.replace("../../cells/", f"{ROOT}/cells/").replace("$ROOT", str(ROOT))
    return text


def main(args):
    names = args or list(DECKS)
    unknown = [name for name in names if name not in DECKS]
    if unknown:
        raise MeasureError(f"no block deck named {' '.join(unknown)} (have {' '.join(DECKS)})")
    kit = os.environ.get("PDK_ROOT")
    if not kit or not Path(kit, "sky130A").is_dir():
        raise MeasureError("PDK_ROOT does not name the kit (it must hold sky130A)")
    for name in names:
        folder = ROOT / "build" / "blocks" / name
        ngspice(copy(name, kit.rstrip("/")), folder, name)
        found = [f"{name}: {m[1]} = {m[2]}" for m in map(FIGURE.match, (folder / f"{name}.log").read_text().splitlines()) if m]
        if not found:
            raise MeasureError(f"{name}: the deck printed no figure")
        print("\n".join(found))


if __name__ == "__main__":
    run(main)
