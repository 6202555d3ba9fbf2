import argparse
import sys
from dataclasses import dataclass

import numpy as np

from . import MeasureError, exit_status
from .post import report, run_dir
from .waveform import _check_window, window_mean
from .wrdata import read_real

OUT = "v(out)"
VREF = "v(vref)"


@dataclass
class Recovery:
    baseline: float   # out - vref before the burst, V
    undershoot: float  # deepest dip below the baseline after the burst, V, zero if none
    settling: float   # from the burst end until the envelope stays inside the band, s


def running_mean(t, y, width):
    """Mean of y over the width seconds ending at each sample, trapezoidal so that uneven steps count by time."""
    if not width > 0:
        raise MeasureError("averaging width must be positive")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    start = np.maximum(t - width, t[0])
    span = t - start
    mean = y.astype(float)
    later = span > 0
    mean[later] = (area[later] - np.interp(start[later], t, area)) / span[later]
    return mean


def recovery(t, envelope, burst_end, base_width, band, average, hold):
    """Undershoot and settling of an envelope that returns to its baseline after a burst.

    The baseline is the mean over the first base_width seconds, taken before the burst.
    The envelope is averaged over average seconds first. The run must stay inside the
    band for at least hold seconds at its end, or the settling time is not known.
    """
    if not band > 0:
        raise MeasureError("band must be positive")
    start, stop = _check_window(t, burst_end, t[-1], "after the burst")
    baseline = window_mean(t, envelope, t[0], t[0] + base_width, "baseline")
    smooth = running_mean(t, envelope, average)

    after = t >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("fewer than two points after the burst")
    times = t[after]
    error = smooth[after] - baseline
    undershoot = max(0.0, -float(error.min()))

    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasureError(
            f"still {abs(error[-1]) * 1e3:.3g} mV from the baseline at the end of the run ({stop:g} s)"
        )
    if not outside.any():
        return Recovery(baseline, undershoot, 0.0)
    last = int(np.nonzero(outside)[0][-1])
    if stop - times[last + 1] < hold:
        raise MeasureError(
            f"inside the band only from {times[last + 1]:g} s, less than {hold:g} s before the end of the run"
        )

    # interpolate the entry into the band
    outer, inner = error[last], error[last + 1]
    edge = np.sign(outer) * band
    fraction = (edge - outer) / (inner - outer)
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return Recovery(baseline, undershoot, float(entry - burst_end))


def measure(args):
    table = read_real(run_dir() / args.tran, (OUT, VREF))
    t = table["time"]
    result = recovery(t, table[OUT] - table[VREF], args.burst_end, args.base_width,
                      args.band, args.average, args.hold)
    report("baseline_mv", result.baseline * 1e3)
    report("undershoot_mv", result.undershoot * 1e3)
    report("settling_us", result.settling * 1e6)


def parser():
    command = argparse.ArgumentParser(prog="python3 -m measure.recovery",
                                      description="Undershoot and settling of out - vref after a burst.")
    command.add_argument("--burst-end", type=float, required=True, help="start of the burst's falling edge, s")
    command.add_argument("--base-width", type=float, required=True, help="baseline window at the start of the run, s")
    command.add_argument("--band", type=float, default=7e-3, help="settling band around the baseline, V")
    command.add_argument("--average", type=float, default=5e-9, help="averaging window, s")
    command.add_argument("--hold", type=float, default=0.5e-6, help="time inside the band needed before the run ends, s")
    command.add_argument("--tran", default="tran.txt")
    return command


def main(argv=None):
    args = parser().parse_args(argv)
    return exit_status("recovery", lambda: measure(args))


if __name__ == "__main__":
    sys.exit(main())
