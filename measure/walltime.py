import sys
from pathlib import Path

from . import MeasureError, exit_status


def run_seconds(run):
    """Simulation wall time of one run folder: its command file is written at the start, its log last."""
    start, end = run / "run.log.cmd", run / "run.log"
    for path in (start, end):
        if not path.is_file():
            raise MeasureError(f"{run}: {path.name} is missing")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise MeasureError(f"{run}: log is older than its command file")
    return seconds


def bench_times(spec):
    """Runs, total and longest wall time of each bench folder under a sign-off spec folder."""
    if not Path(spec).is_dir():
        raise MeasureError(f"{spec} is not a folder")
    benches = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise MeasureError(f"{bench}: no run folders")
        benches[bench.name] = (len(runs), sum(runs), max(runs))
    if not benches:
        raise MeasureError(f"{spec}: no bench folders")
    return benches


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print("walltime: give the spec folders of sign-off runs", file=sys.stderr)
        return 1

    def report():
        for spec in folders:
            print(f"bench wall time in {spec}")
            for name, (count, total, longest) in bench_times(spec).items():
                print(f"  {name:16s} {count:3d} runs  {total:8.0f} s in all  {longest:6.0f} s longest")

    return exit_status("walltime", report)


if __name__ == "__main__":
    sys.exit(main())
