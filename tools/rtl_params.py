"""The logic's fast-settle parameters as rtl/meestep_logic.sv declares them (STEP, N3, N2, N1), for
every build of tools/logic_trace.sv, which has no defaults of its own: the network's traces then
follow the product's RTL and cannot drift from it."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("STEP", "N3", "N2", "N1")


def rtl_params(path=ROOT / "rtl" / "meestep_logic.sv"):
    """{name: value} of the module's parameter defaults; a missing or garbled one raises ValueError."""
    text = Path(path).read_text()
    found = {}
    for name in NAMES:
        hits = re.findall(rf"(?m)^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]?", text)
        if len(hits) != 1:
            raise ValueError(f"{path}: parameter {name} is declared {len(hits)} times with a number, not once")
        found[name] = int(hits[0])
    return found


def iverilog_flags(params=None):
    """-P flags that give logic_trace the product's parameters, or those given."""
    values = dict(rtl_params())
    values.update(params or {})
    return [f"-Plogic_trace.{name}={values[name]}" for name in NAMES]


if __name__ == "__main__":
    print(" ".join(iverilog_flags()))
