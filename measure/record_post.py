import argparse
import math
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


def loss_db(drive, reference):
    """Loss of sensitivity in dB when the gate drive falls from reference to drive (square law)."""
    if not (drive > 0 and reference > 0):
        raise MeasureError("loss: drive must be positive")
    return 20 * math.log10(reference / drive)


def resonance_for_loss(resonances, losses, limit=1.0):
    """Highest self-resonance at which the loss reaches limit, interpolated in log frequency.

    The sweep may come in any order; it is read from the highest resonance down. None means
    that the loss stays below the limit over the whole sweep. A sweep that starts at or
    above the limit cannot place the point and is refused.
    """
    pairs = sorted(zip(resonances, losses), key=lambda pair: -pair[0])
    if len(pairs) < 2:
        raise MeasureError("resonance sweep: fewer than two points")
    if pairs[0][1] >= limit:
        raise MeasureError(f"resonance sweep: already {pairs[0][1]:.3g} dB lost at the highest resonance {pairs[0][0]:g} Hz")
    for (high, high_loss), (low, low_loss) in zip(pairs, pairs[1:]):
        if low_loss >= limit:
            fraction = (limit - high_loss) / (low_loss - high_loss)
            return float(math.exp(math.log(high) + fraction * (math.log(low) - math.log(high))))
    return None


def balun_srf(args):
    carriers = ("2p7", "3p3", "3p9")
    table = read_real(run_dir() / args.sweep, tuple(f"drive_{carrier}" for carrier in carriers), scale="srf")
    resonance = table["srf"]
    if len(resonance) < 3 or resonance[-1] < 1e20:
        raise MeasureError("balun srf: the sweep must end with no self-capacitance and hold at least three points")
    needs = []
    for carrier in carriers:
        drive = table[f"drive_{carrier}"]
        losses = [loss_db(value, drive[-1]) for value in drive[:-1]]
        point = resonance_for_loss(list(resonance[:-1]), losses, args.loss)
        if point is None:
            print(f"note: {carrier.replace('p', '.')} GHz loses less than {args.loss:g} dB down to {min(resonance) / 1e9:g} GHz")
        else:
            report(f"srf_1db_ghz_{carrier}", point / 1e9)
            needs.append(point)
    if not needs:
        raise MeasureError(f"balun srf: no carrier loses {args.loss:g} dB within the sweep, so the need is below it")
    report("srf_needed_ghz", max(needs) / 1e9)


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
    command = benches.add_parser("balun_srf", help="self-resonance at which each carrier's gate drive has lost a given loss")
    command.set_defaults(function=balun_srf)
    command.add_argument("--loss", type=float, default=1.0, help="dB")
    command.add_argument("--sweep", default="sweep.txt")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return exit_status(f"record_post {args.bench}", lambda: args.function(args))


if __name__ == "__main__":
    sys.exit(main())
