import argparse
import math
import os
import sys
from pathlib import Path

from . import MeasureError, exit_status
from .envelope import burst_edges, ook_steps, output_offset, step_drift, step_levels
from .loop import phase_margin, tian_loop_gain
from .noise import BAND, integrated_noise
from .sensitivity import detuning_db, probe_scaled_step, sensitivity_dbm, snr_db
from .waveform import tone_amplitude
from .wrdata import read_complex, read_real

OUT = "v(out)"
VBASE = "v(vbase)"
INP = "v(inp)"
INN = "v(inn)"
VREF = "v(vref)"
NODE_A = "v(xdut.xbody.a)"
NODE_B = "v(xdut.xbody.b)"
NOISE = "onoise_spectrum"
LOOP_VECTORS = ("v1", "i1", "v2", "i2")


def report(name, value):
    print(f"{name} = {value:.6g}")


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"SIGNOFF_VDD '{text}' is not a positive supply")
    return vdd


def read_out(name, extra=(), out=OUT):
    table = read_real(run_dir() / name, (out, *extra))
    return table["time"], table


def noise_rms(name):
    table = read_real(run_dir() / name, (NOISE,), scale="frequency")
    return integrated_noise(table["frequency"], table[NOISE])


def measured_sensitivity(tran, noise, args, out=OUT):
    t, table = read_out(tran, out=out)
    step = step_levels(t, table[out], args.on, args.off, args.base_width).step
    rms = noise_rms(noise)
    return step, rms, sensitivity_dbm(args.pin, step, rms)


# BENCHES
def burst(args):
    t, table = read_out(args.tran)
    edges = burst_edges(t, table[OUT], args.on, args.off, args.base_width)
    levels = step_levels(t, table[OUT], args.on, args.off, args.base_width)
    report("rise_us", edges.rise * 1e6)
    report("fall_us", edges.fall * 1e6)
    report("step_mv", levels.step * 1e3)


def step(args):
    t, table = read_out(args.tran)
    levels = step_levels(t, table[OUT], args.on, args.off, args.base_width)
    report("step_mv", levels.step * 1e3)
    if args.drift_span is not None:
        report("drift_pct", step_drift(t, table[OUT], levels, args.on, args.drift_span, args.off) * 100)


def noise(args):
    report("noise_uv", noise_rms(args.noise) * 1e6)


def ook(args):
    t, table = read_out(args.tran)
    smallest = float(ook_steps(t, table[OUT], args.lead, args.bit).min())
    rms = noise_rms(args.noise)
    report("step_mv", smallest * 1e3)
    report("noise_uv", rms * 1e6)
    report("snr_db", snr_db(smallest, rms))


def sensitivity(args):
    step_size, rms, power = measured_sensitivity(args.tran, args.noise, args)
    report("step_mv", step_size * 1e3)
    report("noise_uv", rms * 1e6)
    print(f"estimate: step at {args.pin:g} dBm scaled as square law to 10 dB SNR over {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    report("sensitivity_dbm", power)


def tail_injection(args):
    results = {}
    for case in ("with", "without"):
        tran, noise_file = getattr(args, f"tran_{case}"), getattr(args, f"noise_{case}")
        out, inp, inn = (getattr(args, f"{node}_{case}") for node in ("out", "inp", "inn"))
        step_size, rms, power = measured_sensitivity(tran, noise_file, args, out)
        t, table = read_out(tran, (inp, inn), out)
        drive = tone_amplitude(t, table[inp] - table[inn], args.fin, args.drive_from, args.drive_to, f"drive {case}")
        results[case] = (step_size, rms, power, drive)

    gain = results["without"][2] - results["with"][2]
    detuning = detuning_db(results["with"][3], results["without"][3])

    print("estimate: sensitivities scaled as square law to 10 dB SNR, with and without injection")
    for case in ("with", "without"):
        step_size, rms, power, drive = results[case]
        report(f"step_mv_{case}", step_size * 1e3)
        report(f"noise_uv_{case}", rms * 1e6)
        report(f"sensitivity_dbm_{case}", power)
        report(f"drive_mv_{case}", drive * 1e3)
    report("gain_db", gain)
    report("detuning_db", detuning)


def probe_estimate(args, rf_file, probe_file, nodes):
    out, vref, a, b = nodes
    rf = read_real(run_dir() / rf_file, (a, b))
    probe = read_real(run_dir() / probe_file, (out, vref, a, b))
    return probe_scaled_step(
        (rf["time"], rf[a] - rf[b]),
        (probe["time"], probe[a] - probe[b], probe[out] - probe[vref]),
        args.on, args.read_from, args.read_to, args.settle_width,
    )


def estimate_text(args):
    return (f"estimate: the change of A - B from {args.read_from * 1e6:g} to {args.read_to * 1e6:g} us of a {args.pin:g} dBm RF run "
            f"over that of a probe current in a run without RF, times the probe's settled out - vref, "
            f"scaled as square law to 10 dB SNR over {BAND[0]:g} Hz to {BAND[1]:g} Hz")


def probe_sensitivity(args):
    estimate = probe_estimate(args, args.rf, args.probe, (args.out, args.vref, args.a, args.b))
    rms = noise_rms(args.noise)
    report("rectified_mv", estimate.rectified * 1e3)
    report("probe_mv", estimate.probe * 1e3)
    report("probe_out_mv", estimate.probe_output * 1e3)
    report("step_mv", estimate.step * 1e3)
    report("noise_uv", rms * 1e6)
    print(estimate_text(args))
    report("sensitivity_dbm", sensitivity_dbm(args.pin, estimate.step, rms))


def probe_tail_injection(args):
    results = {}
    for case in ("with", "without"):
        nodes = tuple(getattr(args, f"{node}_{case}") for node in ("out", "vref", "a", "b"))
        rf_file = getattr(args, f"rf_{case}")
        estimate = probe_estimate(args, rf_file, getattr(args, f"probe_{case}"), nodes)
        rms = noise_rms(getattr(args, f"noise_{case}"))
        inp, inn = getattr(args, f"inp_{case}"), getattr(args, f"inn_{case}")
        table = read_real(run_dir() / rf_file, (inp, inn))
        drive = tone_amplitude(table["time"], table[inp] - table[inn], args.fin, args.drive_from, args.drive_to, f"drive {case}")
        results[case] = (estimate, rms, sensitivity_dbm(args.pin, estimate.step, rms), drive)

    print(estimate_text(args) + ", with and without injection")
    for case in ("with", "without"):
        estimate, rms, power, drive = results[case]
        report(f"rectified_mv_{case}", estimate.rectified * 1e3)
        report(f"probe_mv_{case}", estimate.probe * 1e3)
        report(f"probe_out_mv_{case}", estimate.probe_output * 1e3)
        report(f"step_mv_{case}", estimate.step * 1e3)
        report(f"noise_uv_{case}", rms * 1e6)
        report(f"sensitivity_dbm_{case}", power)
        report(f"drive_mv_{case}", drive * 1e3)
    report("gain_db", results["without"][2] - results["with"][2])
    report("detuning_db", detuning_db(results["with"][3], results["without"][3]))


def offset(args):
    vdd = supply()
    t, table = read_out(args.tran, (args.vbase,))
    report("offset_mv", output_offset(t, table[OUT], table[args.vbase], vdd) * 1e3)


def loop(args):
    table = read_complex(run_dir() / args.loop, LOOP_VECTORS)
    gain = tian_loop_gain(*(table[name] for name in LOOP_VECTORS))
    margin, crossover = phase_margin(table["frequency"], gain)
    report("phase_margin_deg", margin)
    report("crossover_hz", crossover)


# COMMAND LINE
def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure.post", description="Figures from the files of one bench run in SIGNOFF_DIR.")
    benches = top.add_subparsers(dest="bench", required=True)

    def bench(name, function, help_text):
        command = benches.add_parser(name, help=help_text)
        command.set_defaults(function=function)
        return command

    def burst_timing(command, off_required):
        command.add_argument("--on", type=float, required=True, help="burst on edge, s")
        command.add_argument("--off", type=float, required=off_required, default=None, help="burst off edge, s (default: end of data)")
        command.add_argument("--base-width", type=float, default=None, help="baseline window before the on edge, s (default: a tenth of the on-time)")

    command = bench("burst", burst, "rise, fall and step of the envelope")
    burst_timing(command, True)
    command.add_argument("--tran", default="tran.txt")

    command = bench("step", step, "envelope step")
    burst_timing(command, False)
    command.add_argument("--drift-span", type=float, default=None, help="also print the change over this last part of the on-time, s")
    command.add_argument("--tran", default="tran.txt")

    command = bench("noise", noise, "output noise from 1 kHz to 1 MHz")
    command.add_argument("--noise", default="noise.txt")

    command = bench("ook", ook, "smallest step of an idle lead and the bits 1-0-1 against the noise")
    command.add_argument("--lead", type=float, required=True, help="end of the idle lead, s")
    command.add_argument("--bit", type=float, required=True, help="bit time, s")
    command.add_argument("--tran", default="tran.txt")
    command.add_argument("--noise", default="noise.txt")

    def probe_timing(command):
        command.add_argument("--on", type=float, required=True, help="start of the RF and of the probe current, s")
        command.add_argument("--read-from", type=float, required=True, help="start of the read window, s")
        command.add_argument("--read-to", type=float, required=True, help="end of the read window, s")
        command.add_argument("--settle-width", type=float, required=True, help="window of the probe's settled output at the end of its run, s")
        command.add_argument("--pin", type=float, required=True, help="input power of the RF run, dBm")

    command = bench("probe_sensitivity", probe_sensitivity, "input power for 10 dB output SNR, from a short RF run and a probe current")
    probe_timing(command)
    command.add_argument("--rf", default="rf.txt")
    command.add_argument("--probe", default="probe.txt")
    command.add_argument("--noise", default="noise.txt")
    for node, default in (("out", OUT), ("vref", VREF), ("a", NODE_A), ("b", NODE_B)):
        command.add_argument(f"--{node}", default=default, help=f"column of {node}")

    command = bench("probe_tail_injection", probe_tail_injection, "sensitivity gain from tail injection, from short RF runs and probe currents")
    probe_timing(command)
    command.add_argument("--fin", type=float, required=True, help="carrier frequency, Hz")
    command.add_argument("--drive-from", type=float, required=True, help="start of the gate drive window, s")
    command.add_argument("--drive-to", type=float, required=True, help="end of the gate drive window, s")
    for case in ("with", "without"):
        command.add_argument(f"--rf-{case}", default=f"rf_{case}.txt")
        command.add_argument(f"--probe-{case}", default=f"probe_{case}.txt")
        command.add_argument(f"--noise-{case}", default=f"noise_{case}.txt")
        for node, default in (("out", OUT), ("vref", VREF), ("a", NODE_A), ("b", NODE_B), ("inp", INP), ("inn", INN)):
            command.add_argument(f"--{node}-{case}", default=default, help=f"column of {node}")

    command = bench("sensitivity", sensitivity, "input power for 10 dB output SNR, from a settled RF run")
    burst_timing(command, False)
    command.add_argument("--pin", type=float, required=True, help="input power of the burst, dBm")
    command.add_argument("--tran", default="tran.txt")
    command.add_argument("--noise", default="noise.txt")

    command = bench("tail_injection", tail_injection, "sensitivity gain from tail injection, from settled RF runs")
    burst_timing(command, False)
    command.add_argument("--pin", type=float, required=True, help="input power of the burst, dBm")
    command.add_argument("--fin", type=float, required=True, help="carrier frequency, Hz")
    command.add_argument("--drive-from", type=float, required=True, help="start of the gate drive window, s")
    command.add_argument("--drive-to", type=float, required=True, help="end of the gate drive window, s")
    command.add_argument("--tran-with", default="tran_with.txt")
    command.add_argument("--tran-without", default="tran_without.txt")
    command.add_argument("--noise-with", default="noise_with.txt")
    command.add_argument("--noise-without", default="noise_without.txt")
    for case in ("with", "without"):
        command.add_argument(f"--out-{case}", default=OUT, help="column of the detector output")
        command.add_argument(f"--inp-{case}", default=INP, help="column of the positive gate")
        command.add_argument(f"--inn-{case}", default=INN, help="column of the negative gate")

    command = bench("offset", offset, "output offset against vbase")
    command.add_argument("--tran", default="tran.txt")
    command.add_argument("--vbase", default=VBASE, help="column of the baseline reference")

    command = bench("loop", loop, "phase margin by Tian's method")
    command.add_argument("--loop", default="loop.txt")

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return exit_status(f"post {args.bench}", lambda: args.function(args))


if __name__ == "__main__":
    sys.exit(main())
