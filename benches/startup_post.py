"""startup: ratio_min from startup.txt (written by benches/startup.sp).
Usage: python3 benches/startup_post.py   (in $SIGNOFF_DIR)

Four copies of the bias (ramps a, b, c, d) each feed the op-amp (IB_OA) and the refbuf (IB_RB).
Each output current is read at T1 = 1.15 ms, after every ramp, and at T2 = 1.28 ms, after a kick
into the wanted state at 1.2 ms. Each ratio is I(T1)/I(T2); ratio_min is the lowest of the eight.
A copy whose current at T2 is below 1 uA was not brought to its wanted state even by the kick, so
no ratio stands for it and no figure is printed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table, run, value_at  # noqa: E402

T1 = 1.15e-3
T2 = 1.28e-3
WANTED_MIN = 1e-6               # A: the least current of a started bias output (its design value ~10-20 uA)
COPIES = "abcd"
OUTPUTS = {"oa": "i(vmoa{})", "rb": "i(vmrb{})"}




def ratios(table):
    """{'oa_a': I(T1)/I(T2), ...} for each output of each copy."""
    t = table["time"]
    found = {}
    for copy in COPIES:
        for out, column in OUTPUTS.items():
            name = column.format(copy)
            before, after = value_at(t, table[name], T1), value_at(t, table[name], T2)
            if abs(after) < WANTED_MIN:
                raise MeasureError(f"{name} is {after:.3g} A at {T2:g} s, after the kick: copy {copy} never reached "
                                   "its wanted state, so no ratio stands")
            found[f"{out}_{copy}"] = before / after
    return found


def main(args):
    if args:
        raise MeasureError("startup_post.py takes no arguments")
    names = [column.format(copy) for copy in COPIES for column in OUTPUTS.values()]
    table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt", names)
    found = ratios(table)
    for name, value in found.items():
        print(f"ratio_{name} = {value:.6g}")
    print(f"ratio_min = {min(found.values()):.6g}")


if __name__ == "__main__":
    run(main)
