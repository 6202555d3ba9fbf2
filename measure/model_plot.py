import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import MeasureError, exit_status, read_toml
from .record_table import git, pair
from .wrdata import read_real

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# INPUTS
def read_columns(path, names):
    """Named columns of a CSV that a model record wrote, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise MeasureError(f"{path}: empty")
        missing = [name for name in names if name not in header]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{line}: {len(fields)} fields, not {len(header)}")
            try:
                rows.append([float(fields[header.index(name)]) for name in names])
            except ValueError:
                raise MeasureError(f"{path}:{line}: a field is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_transistor_points(path):
    """The transistor sensitivities that the plot sets beside the model, with the run that made them."""
    path = Path(path)
    data = read_toml(path, "no such file")
    if not isinstance(data.get("run"), str) or not data.get("point"):
        raise MeasureError(f"{path}: needs a run and at least one point")
    points = {}
    for point in data["point"]:
        try:
            corner, fin, value = point["corner"], float(point["fin_ghz"]), float(point["sensitivity_dbm"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: point {point} needs corner, fin_ghz and sensitivity_dbm") from None
        if not (math.isfinite(fin) and math.isfinite(value)):
            raise MeasureError(f"{path}: point {point} is not finite")
        points.setdefault(corner, []).append((fin, value))
    return data["run"], points


def footnote(figure, command):
    commit = git("rev-parse", "--short", "HEAD")
    figure.text(0.01, 0.01, f"{command}, commit {commit}", fontsize=7, color="0.4")


# PLOTS
def sensitivity_plot(args):
    run, transistors = read_transistor_points(args.transistors)
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner, path in (pair(text, "=", "run") for text in args.runs):
        sweep = read_columns(path, ("fin_hz", "sensitivity_dbm"))
        colour = COLOURS.get(corner)
        axes.plot(sweep["fin_hz"] / 1e9, sweep["sensitivity_dbm"], color=colour, linewidth=1.2, label=f"model, {corner}")
        if corner in transistors:
            fin, value = zip(*sorted(transistors[corner]))
            axes.plot(fin, value, "o", color=colour, markersize=5, markerfacecolor="none", label=f"transistors, {corner}")
    axes.axhline(-42, color="0.3", linewidth=0.8, linestyle="--", label="row limit, -42 dBm")
    axes.axvspan(2.7, 3.9, color="0.93", zorder=0)
    axes.invert_yaxis()
    axes.set_xlabel("carrier (GHz)")
    axes.set_ylabel("sensitivity (dBm)")
    axes.set_title(f"Model at each corner (lines), transistors (circles):\n{run}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    footnote(figure, args.command)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.output)
    plt.close(figure)


def transfer_plot(args):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, path in (pair(text, "=", "run") for text in args.runs):
        curve = read_columns(path, ("pin_dbm", "out_vref_v"))
        axes.plot(curve["pin_dbm"], curve["out_vref_v"] * 1e3, color=COLOURS.get(corner), linewidth=1.2, label=corner)
    axes.set_yscale("log")
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("settled out - vref (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    footnote(figure, args.command)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.output)
    plt.close(figure)


def read_train(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        train = json.loads(path.read_text())
        values = {name: float(train[name]) for name in ("lead_s", "bit_s", "threshold_v")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise MeasureError(f"{path}: needs lead_s, bit_s and threshold_v") from None
    return values


def ook_plot(args):
    folder = Path(args.run)
    train = read_train(folder / "train.json")
    bits = read_columns(folder / "bits.csv", ("time_s", "sent", "decided", "out_vref_v"))
    table = read_real(folder / "model_runs" / "tran.txt", ("v(out)", "v(vref)", "v(noisy)"))
    threshold = train["threshold_v"]
    shown = train["lead_s"] + args.shown * train["bit_s"]
    inside = table["time"] <= shown
    time_us = table["time"][inside] * 1e6
    figure, (trace, spread) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100, gridspec_kw={"width_ratios": (3, 1)})
    trace.plot(time_us, (table["v(noisy)"] - table["v(vref)"])[inside] * 1e3, color="0.6", linewidth=0.5, label="with noise")
    trace.plot(time_us, (table["v(out)"] - table["v(vref)"])[inside] * 1e3, color="tab:blue", linewidth=1.0, label="without")
    trace.axhline(threshold * 1e3, color="tab:red", linewidth=0.8, linestyle="--", label="threshold")
    trace.set_xlabel("time (us)")
    trace.set_ylabel("out - vref (mV)")
    trace.set_title(f"first {args.shown} bits", fontsize=9)
    trace.grid(True, linewidth=0.3)
    trace.legend(fontsize=7, loc="upper right")

    # every bit as read
    for sent, colour in ((0, "tab:green"), (1, "tab:blue")):
        values = bits["out_vref_v"][bits["sent"] == sent] * 1e3
        spread.hist(values, bins=40, orientation="horizontal", color=colour, alpha=0.7, label=f"sent {sent}")
    spread.axhline(threshold * 1e3, color="tab:red", linewidth=0.8, linestyle="--")
    spread.set_xlabel("bits")
    spread.set_title(f"all {len(bits['sent'])} bits as read", fontsize=9)
    spread.legend(fontsize=7)
    figure.suptitle(args.title, fontsize=9)
    footnote(figure, args.command)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.output)
    plt.close(figure)


# COMMAND LINE
def main(argv=None):
    top = argparse.ArgumentParser(prog="python3 -m measure.model_plot", description="PNG plots of the model records.")
    plots = top.add_subparsers(dest="plot", required=True)

    command = plots.add_parser("sensitivity")
    command.set_defaults(function=sensitivity_plot)
    command.add_argument("transistors", help="TOML of the transistor sensitivities and their run")
    command.add_argument("runs", nargs="+", help="CORNER=sensitivity_sweep.csv")

    command = plots.add_parser("transfer")
    command.set_defaults(function=transfer_plot)
    command.add_argument("runs", nargs="+", help="CORNER=transfer.csv")
    command.add_argument("--title", required=True)

    command = plots.add_parser("ook")
    command.set_defaults(function=ook_plot)
    command.add_argument("run", help="the run folder of model_ook at its corner")
    command.add_argument("--shown", type=int, default=25, help="bits in the trace")
    command.add_argument("--title", required=True)

    for command in plots.choices.values():
        command.add_argument("--command", required=True, help="the command that made the runs, for the footnote")
        command.add_argument("--output", required=True)
    args = top.parse_args(argv)
    return exit_status("model plot", lambda: args.function(args))


if __name__ == "__main__":
    sys.exit(main())
