import argparse
import sys

from . import MeasureError, exit_status
from .post import report, run_dir
from .steps import disturbance, settling_time
from .wrdata import read_real


def columns(spec):
    """The columns of a signal: one name, or two written v(a)-v(b) for their difference."""
    parts = spec.split(")-v(")
    if len(parts) == 1:
        return (spec,)
    if len(parts) == 2:
        return (parts[0] + ")", "v(" + parts[1])
    raise MeasureError(f"signal '{spec}' is neither a column nor a difference of two")


def signal(table, spec):
    names = columns(spec)
    return table[names[0]] - table[names[1]] if len(names) == 2 else table[names[0]]


def named(pairs, what):
    result = []
    for pair in pairs:
        name, _, value = pair.partition("=")
        if not name or not value:
            raise MeasureError(f"{what} '{pair}' is not NAME=VALUE")
        result.append((name, value))
    return result


# BENCHES
def supply_steps(args):
    events = [(name, float(time)) for name, time in named(args.event, "event")]
    if not events:
        raise MeasureError("supply steps: no event given")
    table = read_real(run_dir() / args.tran, columns(args.signal))
    t, y = table["time"], signal(table, args.signal)
    ends = [time for _, time in events[1:]] + [float(t[-1])]
    for (name, time), end in zip(events, ends):
        result = disturbance(t, y, time, end, args.settle)
        report(f"{name}_peak_mv", result.peak * 1e3)
        report(f"{name}_settled_mv", result.settled * 1e3)


def power_up(args):
    signals = named(args.signal, "signal")
    if not signals:
        raise MeasureError("power-up: no signal given")
    wanted = sorted({column for _, spec in signals for column in columns(spec)})
    table = read_real(run_dir() / args.tran, wanted)
    for name, spec in signals:
        settled = settling_time(table["time"], signal(table, spec), args.tolerance, args.final)
        report(f"{name}_settle_us", settled * 1e6)


# COMMAND LINE
def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure.record_post", description="Figures of the record decks, from SIGNOFF_DIR.")
    benches = top.add_subparsers(dest="bench", required=True)

    command = benches.add_parser("supply_steps", help="peak and settled change after each supply or IREF step")
    command.set_defaults(function=supply_steps)
    command.add_argument("--event", action="append", default=[], help="NAME=TIME of a step, in order")
    command.add_argument("--signal", default="v(out)-v(vref)")
    command.add_argument("--settle", type=float, default=2e-6, help="settled point after each step, s")
    command.add_argument("--tran", default="tran.txt")

    command = benches.add_parser("power_up", help="time after which each signal stays within a tolerance of its final level")
    command.set_defaults(function=power_up)
    command.add_argument("--signal", action="append", default=[], help="NAME=COLUMN or NAME=v(a)-v(b)")
    command.add_argument("--tolerance", type=float, default=1e-3, help="V")
    command.add_argument("--final", type=float, default=5e-6, help="width of the final window, s")
    command.add_argument("--tran", default="tran.txt")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return exit_status(f"record_post {args.bench}", lambda: args.function(args))


if __name__ == "__main__":
    sys.exit(main())
