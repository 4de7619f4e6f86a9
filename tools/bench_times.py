"""bench_times: each bench's longest run in a signoff run, against the bench's time-out.

Usage: python3 tools/bench_times.py signoff/NAME.toml [...]   (after `signoff run` on each)

For each configuration, the run in build/signoff/NAME: every bench run that signoff made there,
spec/BENCH/POINT/ and, in a planted fault's copy, faults/FAULT/run/spec/BENCH/POINT/. signoff
writes a run's command line (run.log.cmd for a deck, command.log.cmd for a command) as the run
starts and its log (run.log, command.log) until it ends: a run's wall time is the log's last
change less the command line's. In CI that time includes the wait for tokens (benches/slots.py).
Prints one line a bench: its runs, the longest, its `minutes` (signoff's 30 where the
configuration sets none) and the time-out over the longest; a time-out under three times the
longest run is marked. A missing or unreadable configuration or run folder, a run with a log and
no command line or the reverse, a bench that ran and is not in the configuration, or a run folder
with no bench run at all fails (exit 1): what is printed is never a partial list.
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_MINUTES = 30            # signoff's time-out of a bench run that sets no minutes
MARGIN = 3                      # a time-out at least three times the run it guards
LOGS = ("run.log", "command.log")


class TimesError(Exception):
    pass


def minutes_of(config):
    """{bench: minutes} of a configuration file."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TimesError(f"{config}: {error}") from None
    benches = {}
    for entry in data.get("bench", []):
        if "name" not in entry:
            raise TimesError(f"{config}: a [[bench]] has no name")
        benches[entry["name"]] = float(entry.get("minutes", DEFAULT_MINUTES))
    return benches


def run_time(point):
    """Seconds of the bench run in folder point, or None if the folder holds no run."""
    found = []
    for log in LOGS:
        log, cmd = point / log, point / f"{log}.cmd"
        if log.exists() != cmd.exists():
            raise TimesError(f"{point}: {log.name} and {cmd.name} are not both there")
        if log.exists():
            found.append(log.stat().st_mtime - cmd.stat().st_mtime)
    if len(found) > 1:
        raise TimesError(f"{point}: both a deck's and a command's run")
    if found and found[0] < 0:
        raise TimesError(f"{point}: the log is older than the command line")
    return found[0] if found else None


def times(run):
    """{bench: [seconds of each run]} in a signoff run folder."""
    run = Path(run)
    if not run.is_dir():
        raise TimesError(f"{run}: no such run folder")
    found = {}
    for spec in [run / "spec", *sorted((run / "faults").glob("*/run/spec"))]:
        if not spec.is_dir():
            continue
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            for point in sorted(p for p in bench.iterdir() if p.is_dir()):
                seconds = run_time(point)
                if seconds is not None:
                    found.setdefault(bench.name, []).append(seconds)
    if not found:
        raise TimesError(f"{run}: no bench run in spec/ or in a fault's copy")
    return found


def report(config, run):
    """The lines printed for one configuration and its run folder."""
    minutes = minutes_of(config)
    found = times(run)
    if unknown := sorted(set(found) - set(minutes)):
        raise TimesError(f"{run}: runs of {', '.join(unknown)}, which {config} does not list")
    lines = [f"{config} (run in {run}): bench, runs, longest s, minutes, time-out / longest"]
    for bench, seconds in sorted(found.items()):
        longest = max(seconds)
        ratio = minutes[bench] * 60 / longest if longest > 0 else float("inf")
        mark = "" if ratio >= MARGIN else f"   <- time-out under {MARGIN} times the longest run"
        lines.append(f"  {bench:10s} {len(seconds):3d} {longest:8.0f} {minutes[bench]:6g} {ratio:8.1f}{mark}")
    return lines


def main(args):
    if not args:
        raise TimesError("usage: python3 tools/bench_times.py signoff/NAME.toml [...]")
    out = []
    for config in args:
        out += report(config, ROOT / "build" / "signoff" / Path(config).stem)
    print("== bench runs' wall times (tools/bench_times.py)")
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TimesError as error:
        print(f"bench_times: {error}")
        sys.exit(1)
