"""logic: the logic's self-checking bench around the model and the reset test, in Icarus.

A command bench with no corners (the RTL and the real-number model run in Icarus at the model's
built-in typical values; no circuit corner bears on them). In its folder ($SIGNOFF_DIR, or
build/logic by hand) it compiles two tops with iverilog -g2012 from rtl/meestep_*.sv, model/*.sv
and the bench's source, runs each with vvp, keeps their logs, and prints two figures:
    failures = N        tests/logic/tb_meestep_model.sv: the checks that failed
    reset_unknown = N   tests/logic/tb_meestep_reset.sv: unknown or non-zero output samples
A compile error, a crash, a non-zero exit, a FATAL or ERROR line, a missing or garbled figure
line, or a count that disagrees with the bench's own PASS/FAIL and summary lines gives no figure
and a non-zero exit. Product code: its tests are tests/test_logic.py.
Usage: python3 benches/logic.py
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slots  # noqa: E402
from measure import MeasureError, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL_BENCH = ("tb_meestep_model", "tests/logic/tb_meestep_model.sv")
RESET_BENCH = ("tb_meestep_reset", "tests/logic/tb_meestep_reset.sv")

FAILED_LINE = re.compile(r"^\s*(FATAL|ERROR|Error|error|VVP error|internal error)\b|.*\bsegmentation fault\b",
                         re.IGNORECASE)
FIGURE = r"^{name} = (\d+)$"
SUMMARY = re.compile(r"^(late|early): +(\d+) samples while RST_N low, (\d+) not 0; "
                     r"(\d+) samples after the release, (\d+) unknown$")


def sources(root=ROOT):
    """The logic RTL and the model, each list sorted and neither empty."""
    rtl = sorted(Path(root).glob("rtl/meestep_*.sv"))
    model = sorted(Path(root).glob("model/*.sv"))
    if not rtl:
        raise MeasureError(f"no rtl/meestep_*.sv under {root}")
    if not model:
        raise MeasureError(f"no model/*.sv under {root}")
    return rtl + model


def lines_of(text):
    """The non-empty lines, stripped at the right."""
    return [line.rstrip() for line in text.splitlines() if line.strip()]


def failed_lines(text):
    """Lines that say a tool or a run failed."""
    return [line for line in lines_of(text) if FAILED_LINE.match(line)]


def figure(text, name):
    """N from the one line 'name = N', which must be the last non-empty line."""
    lines = lines_of(text)
    pattern = re.compile(FIGURE.format(name=re.escape(name)))
    named = [line for line in lines if line.startswith(f"{name} ")]
    if not lines:
        raise MeasureError(f"no output where '{name} = N' was expected")
    if len(named) != 1:
        raise MeasureError(f"{len(named)} lines begin with '{name}', one expected")
    found = pattern.match(lines[-1])
    if not found:
        raise MeasureError(f"the last line is not '{name} = N': {lines[-1][:120]!r}")
    return int(found.group(1))


def parse_model(text):
    """failures = N from the model bench's output: N must equal its FAIL lines, and its line
    'checks = M' the count of its PASS and FAIL lines, at least one."""
    bad = failed_lines(text)
    if bad:
        raise MeasureError(f"the model bench failed: {bad[0][:160]}")
    failures = figure(text, "failures")
    lines = lines_of(text)
    passes = sum(1 for line in lines if line.startswith("PASS "))
    fails = sum(1 for line in lines if line.startswith("FAIL "))
    checks = [line for line in lines if line.startswith("checks")]
    if len(checks) != 1 or not re.match(r"^checks = (\d+)$", checks[0]):
        raise MeasureError("no one line 'checks = M' in the model bench's output")
    stated = int(checks[0].split("=")[1])
    if stated == 0 or stated != passes + fails:
        raise MeasureError(f"the model bench states {stated} checks and prints {passes + fails} PASS/FAIL lines")
    if failures != fails:
        raise MeasureError(f"the model bench states {failures} failures and prints {fails} FAIL lines")
    return failures


def parse_reset(text):
    """reset_unknown = N from the reset test's output: N must equal the sum of the non-zero
    samples under reset and the unknown samples after it on its 'late:' and 'early:' lines, each of
    which must count samples both under reset and after it."""
    bad = failed_lines(text)
    if bad:
        raise MeasureError(f"the reset test failed: {bad[0][:160]}")
    unknown = figure(text, "reset_unknown")
    found = {}
    for line in lines_of(text):
        if line.startswith(("late:", "early:")):
            match = SUMMARY.match(line)
            if not match:
                raise MeasureError(f"a garbled summary line in the reset test's output: {line[:120]!r}")
            if match.group(1) in found:
                raise MeasureError(f"two '{match.group(1)}:' lines in the reset test's output")
            found[match.group(1)] = [int(match.group(i)) for i in range(2, 6)]
    if sorted(found) != ["early", "late"]:
        raise MeasureError("the reset test's output lacks its 'late:' or 'early:' summary line")
    for name, (low, held, after, unk) in found.items():
        if low == 0 or after == 0:
            raise MeasureError(f"the reset test's {name} model has no samples under reset or after it")
    total = sum(held + unk for _, held, _, unk in found.values())
    if total != unknown:
        raise MeasureError(f"the reset test states {unknown} and its summary lines add to {total}")
    return unknown


def build_and_run(top, bench, folder, root=ROOT):
    """Compile top from the RTL, the model and bench into folder, run it with vvp there, keep
    both logs; return vvp's output and its CPU time in seconds. Raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(Path(root) / "tests" / "logic"),
               "-s", top, "-o", str(vvp),
               *[str(p) for p in sources(root)], str(Path(root) / bench)]
    with slots.held():
        done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode or not vvp.is_file():
        raise MeasureError(f"iverilog failed on {bench} (exit {done.returncode}): "
                           f"{(done.stderr or done.stdout).strip()[:200]}")
    with slots.held():
        usage0 = os.times()
        done = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
        usage1 = os.times()
    cpu = (usage1.children_user - usage0.children_user) + (usage1.children_system - usage0.children_system)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"vvp exited {done.returncode} on {top}: {failed_lines(done.stdout + done.stderr)[:1]}")
    return done.stdout + done.stderr, cpu


def main(args):
    if args:
        raise MeasureError("usage: logic.py")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    text, cpu_model = build_and_run(*MODEL_BENCH, folder)
    failures = parse_model(text)
    text, cpu_reset = build_and_run(*RESET_BENCH, folder)
    unknown = parse_reset(text)
    print(f"logic: the model bench ran in {cpu_model:.1f} s of CPU, the reset test in {cpu_reset:.1f} s "
          f"(logs in {folder})")
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    run(main)
