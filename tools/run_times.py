# ------------------------------------------------------------------
# run_times.py  simulation time of a sign-off run, by bench
# ------------------------------------------------------------------
"""Usage: python3 tools/run_times.py SIGNOFF_DIR

Sums, for each bench under SIGNOFF_DIR/spec, the time from each run
folder's run.sp to its run.log, which signoff writes as the run starts
and ends. Command benches count only the simulations they start.
"""
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not log.is_file():
        raise RunTimeError(f"{folder} has run.sp but no run.log")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{folder}: run.log is older than run.sp")
    return seconds


def bench_times(signoff_dir):
    spec = Path(signoff_dir) / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{spec} is not a folder")
    times = {}
    for deck in sorted(spec.glob("*/**/run.sp")):
        bench = deck.relative_to(spec).parts[0]
        runs, seconds = times.get(bench, (0, 0.0))
        times[bench] = (runs + 1, seconds + run_seconds(deck.parent))
    if not times:
        raise RunTimeError(f"{spec} holds no run folder")
    return times


def table(times):
    lines = ["| Bench | Runs | Seconds |", "|---|---:|---:|"]
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: (-item[1][1], item[0])):
        lines.append(f"| {bench} | {runs} | {seconds:,.0f} |")
    runs = sum(count for count, _ in times.values())
    seconds = sum(total for _, total in times.values())
    lines.append(f"| total | {runs} | {seconds:,.0f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(bench_times(argv[0])), end="")
    except RunTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
