import sys
from pathlib import Path

from . import MeasureError, exit_status


def run_seconds(run, log="run.log"):
    """Simulation wall time of one run folder: its command file is written at the start, its log last."""
    start, end = run / f"{log}.cmd", run / log
    for path in (start, end):
        if not path.is_file():
            raise MeasureError(f"{run}: {path.name} is missing")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise MeasureError(f"{run}: log is older than its command file")
    return seconds


def bench_times(root):
    """Runs, total and longest wall time of each bench under a sign-off output folder.

    A run is a folder that holds its deck, run.sp, or the command file of a command bench,
    command.log.cmd, whose ngspice runs follow one another. Its bench is the folder above it, so
    the runs of planted faults count under their own bench too. A fault's own run.log, which
    times the whole signoff run of the fault, is not an ngspice run.
    """
    root = Path(root)
    if not root.is_dir():
        raise MeasureError(f"{root} is not a folder")
    benches = {}
    decks = [(path.parent, "run.log") for path in root.rglob("run.sp")]
    commands = [(path.parent, "command.log") for path in root.rglob("command.log.cmd")]
    for run, log in sorted(decks + commands):
        benches.setdefault(run.parent.name, []).append(run_seconds(run, log))
    if not benches:
        raise MeasureError(f"{root}: no run folders")
    return {name: (len(runs), sum(runs), max(runs)) for name, runs in benches.items()}


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print("walltime: give the output folders of sign-off runs", file=sys.stderr)
        return 1

    def report():
        total = 0.0
        print("ngspice run time per bench; each run is one single-threaded ngspice, or a command bench's ngspice runs one after another, and signoff runs no more at once than there are cores")
        for root in folders:
            for name, (count, seconds, longest) in bench_times(root).items():
                print(f"  {root:28s} {name:16s} {count:3d} runs  {seconds:8.0f} s in all  {longest:6.0f} s longest")
                total += seconds
        print(f"ngspice run time in all: {total:.0f} s")

    return exit_status("walltime", report)


if __name__ == "__main__":
    sys.exit(main())
