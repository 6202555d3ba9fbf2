import csv
import json
import math
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")
BROKEN = re.compile(r"ngspice: |exited with|Traceback|CannotRun|cannot run|can't run|refus|timed out|time-out", re.I)
MISSED = re.compile(r"^row \S+, missed on", re.M)


@dataclass
class Run:
    """One signoff sim of one bench at one corner, with its parameters."""

    name: str
    bench: str
    corner: str
    at: dict = field(default_factory=dict)
    config: str = "records/records.toml"
    samples: int = None
    seed: int = None
    schematic: bool = False

    def command(self, out):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner] + (["--schematic"] if self.schematic else [])
        words += ["-j", "1", "--out", str(out)]
        for name, value in self.at.items():
            words += ["--at", f"{name}={value}"]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        if self.seed is not None:
            words += ["--seed", str(self.seed)]
        return words


def parse_figures(text, source):
    """Every "name = number" line of a log; a number that is not finite is refused."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise MeasureError(f"{source}: {name} = {value} is not a finite number")
        figures[name] = number
    return figures


def run_folders(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder")
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise MeasureError(f"{folder}: no run folder")
    return runs


def collect(out, bench):
    """Figures of each run folder of a bench, keyed by the folder's name."""
    collected = {}
    for run in run_folders(out, bench):
        figures = {}
        for log in LOGS:
            path = run / log
            if path.is_file():
                figures.update(parse_figures(path.read_text(errors="replace"), path))
        collected[run.name] = figures
    return collected


def failure_text(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    wanted = [line for line in lines if re.search(r"error|fail|cannot|could not|refus|time-out|timed out", line, re.I)]
    return "; ".join((wanted or lines[-3:])[:3])[:400] or "no output"


def execute(run, out):
    """Run one signoff sim and return its record; a failed run is a record too, never a skip."""
    started = time.time()
    result = {"name": run.name, "bench": run.bench, "corner": run.corner, "at": run.at,
              "samples": run.samples, "seed": run.seed, "out": str(out)}
    try:
        process = subprocess.run(run.command(out), capture_output=True, text=True)
    except OSError as error:
        result.update(status="failed", message=f"signoff sim did not start: {error}", figures={}, seconds=0.0)
        return result
    output = process.stdout + process.stderr
    result["seconds"] = round(time.time() - started, 1)
    (Path(out) / "sim.log").write_text(output) if Path(out).is_dir() else None
    try:
        folders = collect(out, run.bench)
    except MeasureError as error:
        result.update(status="failed", message=f"{error}; {failure_text(output)}", figures={})
        return result
    result["folders"] = folders
    values = Path(out) / "spec" / "values.csv"
    if values.is_file():
        with values.open(newline="") as handle:
            result["values"] = list(csv.DictReader(handle))
    result["figures"] = next(iter(folders.values())) if len(folders) == 1 else {}
    result.update(status="ok" if ran(process.returncode, output) else "failed", message="")
    if result["status"] == "failed":
        result["message"] = failure_text(output)
    return result


def ran(returncode, output):
    """Whether a signoff sim ran to its figures.

    signoff sim exits 1 when a row misses its limit; that is a figure of the record, not a
    failed run. Any error it reports is a failure whatever the exit status.
    """
    if BROKEN.search(output):
        return False
    return returncode == 0 or (returncode == 1 and bool(MISSED.search(output)))


def execute_many(items, jobs, done):
    """Run (run, folder) items in order, done(run, result) being called as each one ends.

    jobs is a number or a function giving the number of runs allowed at once, asked again
    before each start, so that a long record can be given more cores while it runs.
    """
    allowed = jobs if callable(jobs) else (lambda: jobs)
    lock, results, active = threading.Lock(), {}, []

    def one(index, run, out):
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        result = execute(run, out)
        with lock:
            results[index] = result
            done(run, result)
            print(f"{run.name}: {result['status']} in {result.get('seconds', 0):.0f} s {result['message']}", flush=True)

    for index, (run, out) in enumerate(items):
        while True:
            active = [thread for thread in active if thread.is_alive()]
            if len(active) < max(1, allowed()):
                break
            time.sleep(1)
        thread = threading.Thread(target=one, args=(index, run, out))
        thread.start()
        active.append(thread)
    for thread in active:
        thread.join()
    return [results[index] for index in range(len(items))]


def execute_all(runs, root, jobs, results_file):
    """Run every run of one record, saving the results file after each one ends."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise MeasureError("two runs share a name")
    results = {}

    def done(run, result):
        results[run.name] = result
        save_results(results_file, [results[name] for name in names if name in results])

    execute_many([(run, Path(root) / run.name) for run in runs], jobs, done)
    return [results[name] for name in names]


def save_results(path, results):
    Path(path).write_text(json.dumps(results, indent=1) + "\n")


def load_results(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no results; run the record first")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not readable ({error})") from None
    if not isinstance(results, list):
        raise MeasureError(f"{path}: expected a list of runs")
    return {result["name"]: result for result in results}


def jobs_allowed(override=None):
    """Runs at once: RECORDS_JOBS (default 3), or the number in the file override while it exists."""
    if override is not None and Path(override).is_file():
        text, where = Path(override).read_text().strip(), str(override)
    else:
        text, where = os.environ.get("RECORDS_JOBS", "3"), "RECORDS_JOBS"
    try:
        jobs = int(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a whole number") from None
    if jobs < 1:
        raise MeasureError(f"{where} must be at least 1")
    return jobs
