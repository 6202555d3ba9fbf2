import argparse
import csv
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from . import MeasureError, exit_status
from .rst import number, table, title

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("row", "where", "value", "unit", "netlist")
CIRCUIT = ["cells", "spice", "benches", "layout", "signoff", "records"]


# SIGNOFF OUTPUT
def read_values(folder):
    """Rows of one signoff sim folder's spec/values.csv as (row, where) -> (value, unit, netlist)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no values written")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise MeasureError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        values = {}
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise MeasureError(f"{path}:{line}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{line}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{line}: value '{text}' is not finite")
            values[(row, where)] = (value, unit, netlist)
    if not values:
        raise MeasureError(f"{path}: no rows")
    return values


def strip_where(where, dropped):
    """The corner and sweep point of a value, less the parameters that a label stands for."""
    words = [word for word in where.split() if word.partition("=")[0] not in dropped]
    return " ".join(words)


def rows_of(config, seen=None):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    path = ROOT / config
    seen = set() if seen is None else seen
    if path in seen:
        raise MeasureError(f"{config}: included twice")
    seen.add(path)
    if not path.is_file():
        raise MeasureError(f"{config}: no such configuration")
    data = tomllib.loads(path.read_text())
    rows = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows.update(rows_of(included, seen))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def bar(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'], 4)}")
    if "max" in row:
        parts.append(f"at most {number(row['max'], 4)}")
    return " and ".join(parts) or "none"


# DERIVED COLUMNS
def percent(value, reference):
    if not reference:
        raise MeasureError(f"compare: reference {reference:g} is zero")
    return 100.0 * (value - reference) / abs(reference)


def pooled(values):
    """Root mean square, as for sigmas of equal sample counts."""
    if not values:
        raise MeasureError("pooled: no values")
    return math.sqrt(sum(value * value for value in values) / len(values))


# TABLE
def derived_cell(entries, first, second, text, derived):
    """A compared or difference cell: '-' on a row left out, 'n/a' where a label has no value."""
    if not derived:
        return "-"
    if not (entries[first] and entries[second]):
        return "n/a"
    return text(entries[first][0], entries[second][0])


def record(config, labelled, dropped=(), comparisons=(), difference=(), pool=False, compared=None):
    """Rows of the record table: the value of each label, then the derived columns.

    compared names the rows that the comparisons and differences apply to; None means every row.
    """
    rows = rows_of(config)
    columns = {}
    for label, folder in labelled:
        column = columns.setdefault(label, {})
        for (row, where), entry in read_values(folder).items():
            key = (row, strip_where(where, dropped))
            if key in column:
                raise MeasureError(f"{label}: {row} at {key[1] or 'its corner'} stands in two of its folders")
            column[key] = entry
    labels = list(columns)
    keys = []
    for label in labels:
        keys += [key for key in columns[label] if key not in keys]
    for name, _ in keys:
        if name not in rows:
            raise MeasureError(f"row {name} is in no [[spec]] of {config}")
    for first, second in [*comparisons, *difference]:
        for label in (first, second):
            if label not in columns:
                raise MeasureError(f"'{label}' is not a label of this record")
    for name in compared or ():
        if name not in {row for row, _ in keys}:
            raise MeasureError(f"compared row {name} has no value in this record")

    header = ["Row", "Where", *labels]
    header += [f"{first} against {second} (%)" for first, second in comparisons]
    header += [f"{first} - {second}" for first, second in difference]
    header += ["RMS of the labels"] if pool else []
    header += ["Unit", "Bar"]
    body = []
    for name, where in keys:
        entries = {label: columns[label].get((name, where)) for label in labels}
        cells = [name, where or "-", *(number(entry[0], 4) if entry else "not run" for entry in entries.values())]
        derived = compared is None or name in compared
        for first, second in comparisons:
            cells.append(derived_cell(entries, first, second, lambda a, b: f"{percent(a, b):+.2f}", derived))
        for first, second in difference:
            cells.append(derived_cell(entries, first, second, lambda a, b: f"{a - b:+.3f}", derived))
        if pool:
            present = [entry[0] for entry in entries.values() if entry]
            cells.append(number(pooled(present), 4) if len(present) == len(entries) else "n/a")
        unit = next(entry[1] for entry in entries.values() if entry)
        cells += [unit or "-", bar(rows[name])]
        body.append(cells)
    netlists = sorted({entry[2] for column in columns.values() for entry in column.values()})
    return header, body, netlists, {name: rows[name] for name, _ in keys}


def git(*words):
    process = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if process.returncode != 0:
        raise MeasureError(f"git {' '.join(words)}: {process.stderr.strip()}")
    return process.stdout.rstrip()


def provenance(command):
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", *CIRCUIT).splitlines()]
    text = f"Generated by measure/record_table.py from the signoff sim runs of ``{command}`` on commit {commit}"
    if changed:
        text += f", with uncommitted changes to {', '.join(changed)}"
    return text + ". Do not edit this file; run the target again."


def document(heading, intro, command, header, body, netlists, rows, note=""):
    text = [title(heading), "", provenance(command) + (f" {note.strip()}" if note else ""), ""]
    if intro:
        text += [intro.strip(), ""]
    text += [table(header, body), ""]
    text += ["Rows:", ""] + [f"- {name}: {row.get('about', 'no description')}." for name, row in rows.items()] + [""]
    text += [f"Netlists as signoff reports them: {', '.join(netlists)}.", ""]
    return "\n".join(text)


# COMMAND LINE
def pair(text, separator, what):
    first, _, second = text.partition(separator)
    if not first or not second:
        raise MeasureError(f"{what} '{text}' is not A{separator}B")
    return first, second


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m measure.record_table",
                                      description="A record's table in reStructuredText, from the spec/values.csv of signoff sim runs.")
    command.add_argument("config", help="the record's configuration, which holds its stretch rows")
    command.add_argument("runs", nargs="+", help="LABEL=FOLDER, a signoff sim --out folder; a label may take several")
    command.add_argument("--title", required=True)
    command.add_argument("--intro", help="file with the paragraphs that explain the record")
    command.add_argument("--command", required=True, help="the command that made the runs, for the provenance line")
    command.add_argument("--drop", default="", help="comma-separated parameters that the labels stand for")
    command.add_argument("--compare", action="append", default=[], help="A:B adds A against B in percent")
    command.add_argument("--difference", action="append", default=[], help="A:B adds A - B")
    command.add_argument("--compared-rows", default="", help="comma-separated rows that --compare and --difference apply to (default: every row)")
    command.add_argument("--pooled", action="store_true", help="add the root mean square over the labels")
    command.add_argument("--note", default="", help="a sentence on where the runs were made, where they were not made by the command")
    command.add_argument("--output", required=True, help="the rst file, written only when every run could be read")
    args = command.parse_args(argv)

    def write():
        labelled = [pair(text, "=", "run") for text in args.runs]
        intro = (ROOT / args.intro).read_text() if args.intro else ""
        dropped = {word for word in args.drop.split(",") if word}
        comparisons = [pair(text, ":", "compare") for text in args.compare]
        differences = [pair(text, ":", "difference") for text in args.difference]
        compared = {word for word in args.compared_rows.split(",") if word} or None
        parts = record(args.config, labelled, dropped, comparisons, differences, args.pooled, compared)
        text = document(args.title, intro, args.command, *parts, note=args.note)
        Path(args.output).write_text(text)
        print(f"table: {args.output}")

    return exit_status("record_table", write)


if __name__ == "__main__":
    sys.exit(main())
