"""meestep at the specification's crossings, once outside CI: `make crossings` (design review DR2, DR3).

Runs each block's shortest bench of tools/crossings.toml (startup: bias; loop: refbuf, opamp;
levels at codes 0 and 4095: drv, rcpole; step: the filter's settling; clockloss: clkloss) at each
of its six corners with `signoff sim`, drv and rcpole extracted from their layout as in CI, each
run in its own folder under build/crossings/. Then the step bench at the two RC extremes with the
logic built for N3 - 4 and N3 + 4 frames at FAST = 3: each variant is a folder under
build/crossings/n3_N/ with the project's rtl/, benches/ and tools/ copied and N3's default changed
there (build_variant), and signoff runs there, so that the benches find that logic.
WORKERS signoff sim runs at once, one ngspice thread each (a levels run holds two).
It writes doc/crossings.txt from every run that build/crossings/ holds (each keeps the commit it
ran; a run of some benches renews theirs): each row's worst figure at each crossing, marked where
it misses its limit, 'none' where the run gave no figure, 'not run', and each run's printed
figures. It exits non-zero if any entry missed, gave no figure or was not run.
Usage: python3 tools/crossings.py [-j 1..8] [--corner NAME,...] [BENCH ...]   (from the project's
root; default: six at once, every corner, every bench and step_n3, the N3 variants; --table only
rewrites the table)
"""

import concurrent.futures
import csv
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.txt"
BENCHES = ("startup", "loop", "clockloss", "step", "levels")
WORKERS = 6                             # signoff sim runs at once (a levels run holds two ngspice)
RC_EXTREMES = ("rc_x1p33", "rc_x0p747")
N3_STEP = 4


def config():
    return tomllib.loads((ROOT / CONFIG).read_text())


def default_n3():
    """N3, the frames at FAST = 3, as the product RTL sets it."""
    found = re.findall(r"parameter\s+int\s+N3\s*=\s*(\d+)", (ROOT / "rtl" / "meestep_logic.sv").read_text())
    if len(found) != 1:
        raise SystemExit("rtl/meestep_logic.sv: its parameter N3 is not where expected")
    return int(found[0])


def build_variant(n3):
    """A folder with the project's sources in which the logic has N3 = n3: rtl/ copied with the
    parameter's default changed (so that the logic's trace of the settled start and the compiled
    logic for d_cosim both have it), benches/ and tools/ copied (their scripts find the folder as
    their root), cells/, doc/ and the drawn core linked; the logic compiled into its build/rtl."""
    place = OUT / f"n3_{n3}"
    if place.exists():
        shutil.rmtree(place)
    (place / "build").mkdir(parents=True)
    for name in ("benches", "tools", "rtl"):
        shutil.copytree(ROOT / name, place / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("cells", "doc"):
        (place / name).symlink_to(ROOT / name)
    (place / "build" / "layout").symlink_to(ROOT / "build" / "layout")
    logic = place / "rtl" / "meestep_logic.sv"
    text, count = re.subn(r"(parameter\s+int\s+N3\s*=\s*)\d+", lambda m: f"{m.group(1)}{n3}", logic.read_text())
    if count != 1:
        raise SystemExit("rtl/meestep_logic.sv: its parameter N3 is not where expected")
    logic.write_text(text)
    vvp = place / "build" / "rtl" / "meestep_cosim.vvp"
    vvp.parent.mkdir()
    sources = sorted(str(path) for path in (place / "rtl").glob("*.sv")) + [str(place / "rtl" / "cosim" / "meestep_cosim.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "meestep_cosim", "-o", str(vvp), *sources],
                   check=True)
    values = {int(bits, 2) for bits in re.findall(r'\.param/l "N3" .*\+C4<([01]+)>', vvp.read_text())}
    if values != {n3}:
        raise SystemExit(f"{vvp}: N3 is {sorted(values)}, not {n3}")
    return place


def run(bench, corner, root, label):
    """signoff sim of one bench at one corner in its own folder, which keeps its log, its printed
    lines and the commit that it ran."""
    out = OUT / label
    stamp = commit()
    done = subprocess.run(["signoff", "sim", "-j", "1", "--out", str(out), CONFIG, bench, "--corner", corner],
                          cwd=root, capture_output=True, text=True)
    (OUT / f"{label}.log").write_text(done.stdout + done.stderr)
    (OUT / f"{label}.commit").write_text(stamp + "\n")
    return label


def recorded(label):
    """(commit, summary line, {row: [numbers]}) of a run made earlier, or None if there is none."""
    if not (OUT / f"{label}.commit").is_file():
        return None
    stamp = (OUT / f"{label}.commit").read_text().strip()
    log = (OUT / f"{label}.log").read_text() if (OUT / f"{label}.log").is_file() else ""
    summary = [line.split(": ", 1)[1] for line in log.splitlines() if re.match(r"\S+ \S+: ", line)]
    return stamp, summary[0] if summary else "no summary line", values(OUT / label / "spec" / "values.csv")


def values(path):
    """{row: [numbers]} from a values.csv that signoff sim wrote; {} if there is none."""
    if not Path(path).is_file():
        return {}
    found = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                found.setdefault(line["row"], []).append(float(line["value"]))
            except (KeyError, ValueError):
                raise SystemExit(f"{path}: a garbled line {line}") from None
    return found


def worst(row, numbers):
    """(the worst of the numbers against the row's limit, whether it meets it); (None, False) if none."""
    if not numbers:
        return None, False
    if "max" in row and "min" in row:           # the one nearest to, or furthest beyond, either limit
        value = max(numbers, key=lambda v: max(v - row["max"], row["min"] - v))
    else:
        value = max(numbers) if "max" in row else min(numbers)
    return value, ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def limit(row):
    return " ".join(word for word in (f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else "") if word)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return (head or "no commit") + (" with uncommitted changes" if dirty else "")


def labels(settings, variants):
    return [*(f"{bench}.{corner['name']}" for bench in BENCHES for corner in settings["corner"]),
            *(f"step_n3_{n3}.{corner}" for n3, corner in variants)]


def table(settings, runs, variants):
    """The lines of doc/crossings.txt from the runs {label: (commit, summary, values)} (a label with
    no run reads 'not run'), and the number of entries missed, without a figure or not run."""
    corners = [corner["name"] for corner in settings["corner"]]
    stamps = sorted({run[0] for run in runs.values()})
    lines = [f"# Generated by tools/crossings.py (`make crossings`) from the runs of commit {' and '.join(stamps) or '(none)'};",
             "# do not edit. meestep at the specification's crossings: transistors with junction areas, drv and",
             "# rcpole extracted from their layout, the logic acting through d_cosim; one `signoff sim` a bench a",
             "# corner of tools/crossings.toml. Each figure is the worst over the bench's cases; * marks a miss",
             "# of the limit, 'none' a run that gave no figure (its log: build/crossings/BENCH.CORNER.log),",
             "# 'not run' a run not made.", "#"]
    for corner in settings["corner"]:
        rc = f"R {corner['res']}, C {corner['cap']}" if "res" in corner else "R and C typical"
        lines.append(f"# {corner['name']:<12} {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {rc}")
    lines.append("")
    width = max(8, *(len(corner) for corner in corners)) + 2

    def entry(row, label):
        if label not in runs:
            return "not run", False
        value, met = worst(row, runs[label][2].get(row["name"], []))
        return ("none" if value is None else f"{value:.4g}" + ("" if met else "*")), met

    lines.append(f"{'row':<26}{'limit':<12}" + "".join(f"{corner:>{width}}" for corner in corners))
    bad = 0
    for row in settings["spec"]:
        bench = row["figure"].split(".")[0]
        found = [entry(row, f"{bench}.{corner}") for corner in corners]
        bad += sum(not met for _, met in found)
        name = f"{row['name']} ({row['unit']})" if row.get("unit") else row["name"]
        lines.append(f"{name:<26}{limit(row):<12}" + "".join(f"{shown:>{width}}" for shown, _ in found))
    settle = next(row for row in settings["spec"] if row["name"] == "settle")
    for n3, corner in variants:
        shown, met = entry(settle, f"step_n3_{n3}.{corner}")
        bad += not met
        lines.append(f"{'settle, N3 = ' + str(n3) + ' (us)':<26}{limit(settle):<12}{corner:>{width}}: {shown}")
    lines += ["", "# each run's commit and printed figures (signoff sim's summary line)"]
    lines += [f"{label} ({runs[label][0]}): {runs[label][1]}" for label in sorted(runs)]
    return lines, bad


def main(args):
    settings = config()
    workers = WORKERS
    if args[:1] == ["-j"]:
        workers, args = int(args[1]), args[2:]
        if not 1 <= workers <= 8:
            raise SystemExit("-j takes 1 to 8")
    chosen = None
    if args[:1] == ["--corner"]:
        chosen, args = args[1].split(","), args[2:]
    benches = [] if args == ["--table"] else args or [*BENCHES, "step_n3"]
    if unknown := [bench for bench in benches if bench not in (*BENCHES, "step_n3")]:
        raise SystemExit(f"no bench {unknown}; there are {BENCHES} and step_n3 (the step with N3 -+ 4 at the RC extremes)")
    if not (ROOT / "build" / "rtl" / "meestep_cosim.vvp").is_file():
        raise SystemExit("build/rtl/meestep_cosim.vvp is missing: make rtl first")
    OUT.mkdir(parents=True, exist_ok=True)
    corners = [corner["name"] for corner in settings["corner"]]
    if chosen is not None:
        if unknown := [corner for corner in chosen if corner not in corners]:
            raise SystemExit(f"no corner {unknown}; there are {corners}")
        corners = chosen
    jobs = [(bench, corner, ROOT, f"{bench}.{corner}") for bench in benches if bench in BENCHES for corner in corners]
    n3 = default_n3()
    variants = [(n, corner) for n in (n3 - N3_STEP, n3 + N3_STEP) for corner in RC_EXTREMES
                if corner in corners] if "step_n3" in benches else []
    places = {n: build_variant(n) for n in sorted({n for n, _ in variants})}
    for n, corner in variants:
        jobs.append(("step", corner, places[n], f"step_n3_{n}.{corner}"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run(*job), jobs))
    every = [(n, corner) for n in (n3 - N3_STEP, n3 + N3_STEP) for corner in RC_EXTREMES]
    runs = {label: found for label in labels(settings, every) if (found := recorded(label))}
    lines, bad = table(settings, runs, every)
    TABLE.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if bad:
        print(f"{bad} entries missed, gave no figure or were not run")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
