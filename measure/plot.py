import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import exit_status
from .wrdata import read_real


def envelope_plot(tran, png, title, bit_time=None, lead=0.0):
    table = read_real(tran, ("v(out)",))
    time_us = table["time"] * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time_us, table["v(out)"], linewidth=1.0)

    # bit boundaries of the keyed pattern
    if bit_time:
        edge = lead * 1e6
        while edge < time_us[-1]:
            axes.axvline(edge, color="0.8", linewidth=0.8)
            edge += bit_time * 1e6

    axes.set_xlabel("time (us)")
    axes.set_ylabel("out (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m measure.plot", description="PNG of the detector output from a tran.txt")
    command.add_argument("tran")
    command.add_argument("png")
    command.add_argument("--title", default="")
    command.add_argument("--bit", type=float, default=None, help="bit time of a keyed pattern, s")
    command.add_argument("--lead", type=float, default=0.0, help="idle time before the first bit, s")
    args = command.parse_args(argv)
    return exit_status("plot", lambda: envelope_plot(args.tran, args.png, args.title, args.bit, args.lead))


if __name__ == "__main__":
    sys.exit(main())
