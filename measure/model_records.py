import argparse
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, exit_status
from .bit_train import decide, decision_times, envelope_corners, noise_samples, resample, seeded_bits, spectrum_check
from .model_bench import run_deck
from .model_figures import emf_amplitude, foldback, grid, sweep_sensitivity, value_at, worst
from .noise import BAND, integrated_noise
from .post import report
from .sensitivity import snr_db
from .wrdata import read_real

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "envelope_detector.va"
OSDI = ROOT / "build" / "model" / "envelope_detector.osdi"
NOISE_SWEEP = "dec 20 10 100meg"
BAND_EDGES = (2.7e9, 3.9e9)
CARRIERS = (2.7e9, 3.3e9, 3.9e9)
POWERS = (-60, -42, -35, -15)


# PARAMETERS
def model_parameter_names(path=SOURCE):
    """Every parameter that the Verilog-A module declares, in its order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no model source")
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", path.read_text(), re.MULTILINE)
    if not names:
        raise MeasureError(f"{path}: declares no parameter")
    return tuple(names)


def checked_parameters(values, source):
    """Every parameter of the model from a mapping, each present and a finite number."""
    if not isinstance(values, dict):
        raise MeasureError(f"{source}: the parameters are not a table of names")
    parameters = {}
    for name in model_parameter_names():
        if name not in values:
            raise MeasureError(f"{source}: no parameter {name}")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{source}: parameter {name} is {value!r}, not a finite number")
        parameters[name] = float(value)
    return parameters


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    return checked_parameters(values, path)


def model_parameters(args):
    """Parameters fitted at this corner, or a test input that says so on every run."""
    if args.parameters:
        print(f"parameters: test input {args.parameters}, not fitted at this corner")
        return read_parameters(args.parameters)
    from .model_bench import environment, fit_corner
    runner = environment()
    fit = fit_corner(runner)
    parameters = checked_parameters(fit.parameters.to_json(), "the fit")
    report("fit_cpu_s", sum(runner.cpu.values()))
    print("parameters: fitted from the block simulations of this corner, converged drive (drive_cal = 1)")
    for name, value in parameters.items():
        report(f"parameter_{name}", value)
    return parameters


# DECKS
def model_card(parameters, fin):
    values = dict(parameters, fin=fin)
    lines = [".model detector envelope_detector_model"]
    lines += [f"+ {name}={value:.12g}" for name, value in values.items()]
    return lines


def deck(title, parameters, fin, netlist, control):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: the model is not built (make model)")
    # wrdata writes nine digits unless told, which joins time points 10 ns apart after 2 ms
    lines = [title, ".option sparse", *netlist, *model_card(parameters, fin), "", ".control", f"pre_osdi {OSDI}",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(name, plus, minus, times, values):
    """A PWL voltage source over continuation lines, eight corners a line."""
    pairs = [f"{time:.12g} {value:.9g}" for time, value in zip(times, values)]
    lines = [f"{name} {plus} {minus} pwl("]
    lines += ["+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    return lines + ["+ )"]


def run_ngspice(folder, name, text, timeout):
    """Run one deck in folder; any error or a non-zero exit fails. Returns the CPU seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return run_deck(folder, name, text, timeout)[1]


def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    return Path(folder)


def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


# The source's normalised level drives env through a gain of the EMF amplitude, so that a DC
# sweep from 0 to 1 in halves lands on exactly no RF and the full level.
LEVEL_SWEEP = "dc vlevel 0 1 0.5"


def level_netlist(amplitude):
    return [
        "vlevel level 0 dc 0 ac 1",
        f"egenerator env 0 level 0 {amplitude:.12g}",
        "nmodel env out vref 0 detector",
        "cadc out 0 2p",
        "cnext vref 0 20f",
    ]


def read_levels(path):
    """out - vref with no RF and at the full level, from a LEVEL_SWEEP."""
    table = read_real(path, ("v(out)", "v(vref)"), scale="v-sweep")
    sweep, envelope = table["v-sweep"], table["v(out)"] - table["v(vref)"]
    if len(sweep) != 3 or abs(sweep[0]) > 1e-12 or abs(sweep[-1] - 1) > 1e-9:
        raise MeasureError(f"{path}: the sweep ran over {list(sweep)}, not 0, 0.5 and 1")
    return float(envelope[0]), float(envelope[-1])


def read_noise(path):
    table = read_real(path, ("onoise_spectrum",), scale="frequency")
    return table["frequency"], table["onoise_spectrum"]


def ghz_name(freq):
    return f"{freq / 1e9:.1f}".replace(".", "p") + "g"


# SENSITIVITY AGAINST FREQUENCY
def sensitivity(args):
    folder = signoff_dir()
    parameters = model_parameters(args)
    carriers = grid(args.start, args.stop, args.step)
    runs = folder / "model_runs"
    control = []
    for index, fin in enumerate(carriers):
        control += [f"altermod detector fin = {fin:.12g}", LEVEL_SWEEP, f"wrdata levels_{index:03d}.txt v(out) v(vref)",
                    f"noise v(out) vlevel {NOISE_SWEEP}", "setplot previous", f"wrdata noise_{index:03d}.txt onoise_spectrum",
                    "destroy all"]
    text = deck("model sensitivity against carrier frequency", parameters, carriers[0], level_netlist(emf_amplitude(args.pin)), control)
    cpu = run_ngspice(runs, "sensitivity", text, args.timeout)

    steps, noise = [], []
    for index in range(len(carriers)):
        low, high = read_levels(runs / f"levels_{index:03d}.txt")
        steps.append(high - low)
        noise.append(integrated_noise(*read_noise(runs / f"noise_{index:03d}.txt")))
    power = sweep_sensitivity(steps, noise, args.pin)
    write_csv(folder / "sensitivity_sweep.csv", ("fin_hz", "step_v", "noise_v", "sensitivity_dbm"),
              [(f"{fin:.6g}", f"{step:.6g}", f"{rms:.6g}", f"{value:.6g}") for fin, step, rms, value in zip(carriers, steps, noise, power)])

    print(f"estimate: the model's settled step at {args.pin:g} dBm scaled as square law to 10 dB SNR against its .noise "
          f"from {BAND[0]:g} Hz to {BAND[1]:g} Hz, {len(carriers)} carriers from {carriers[0] / 1e9:g} to {carriers[-1] / 1e9:g} GHz")
    for fin in CARRIERS:
        report(f"sensitivity_dbm_{ghz_name(fin)}", value_at(carriers, power, fin))
    band = worst(carriers, power, *BAND_EDGES)
    report("band_worst_dbm", band.value)
    report("band_worst_ghz", band.where / 1e9)
    sweep = worst(carriers, power)
    report("sweep_worst_dbm", sweep.value)
    report("sweep_worst_ghz", sweep.where / 1e9)
    report("model_cpu_s", cpu)


# OUTPUT AGAINST INPUT POWER
def transfer(args):
    folder = signoff_dir()
    parameters = model_parameters(args)
    powers = grid(args.start, args.stop, args.step)
    netlist = [
        f"vpower power 0 dc {powers[0]:g}",
        "benv env 0 v = sqrt(0.4 * pow(10, v(power) / 10))",
        "nmodel env out vref 0 detector",
        "vquiet quiet 0 dc 0",
        "nquiet quiet out_quiet vref_quiet 0 detector",
        "cadc out 0 2p",
        "cnext vref 0 20f",
    ]
    control = [f"dc vpower {powers[0]:g} {powers[-1]:g} {args.step:g}",
               "wrdata transfer.txt v(out) v(vref) v(out_quiet) v(vref_quiet)"]
    runs = folder / "model_runs"
    cpu = run_ngspice(runs, "transfer", deck("model output against input power", parameters, args.fin, netlist, control), args.timeout)

    table = read_real(runs / "transfer.txt", ("v(out)", "v(vref)", "v(out_quiet)", "v(vref_quiet)"), scale="v-sweep")
    swept = table["v-sweep"]
    if len(swept) != len(powers) or np.max(np.abs(swept - powers)) > 1e-6:
        raise MeasureError(f"transfer: the sweep ran over {len(swept)} powers from {swept[0]:g} to {swept[-1]:g} dBm, not {len(powers)}")
    envelope = table["v(out)"] - table["v(vref)"]
    quiet = float(np.mean(table["v(out_quiet)"] - table["v(vref_quiet)"]))
    write_csv(folder / "transfer.csv", ("pin_dbm", "out_vref_v"), [(f"{p:g}", f"{v:.6g}") for p, v in zip(powers, envelope)])

    print(f"settled out - vref of the model at {args.fin / 1e9:g} GHz from {powers[0]:g} to {powers[-1]:g} dBm in {args.step:g} dB steps")
    report("offset_mv", quiet * 1e3)
    for power in POWERS:
        if powers[0] <= power <= powers[-1]:
            report(f"out_vref_{abs(power)}dbm_mv", value_at(powers, envelope, power) * 1e3)
    report("step_35dbm_mv", (value_at(powers, envelope, -35) - quiet) * 1e3)
    report("foldback_mv", foldback(envelope) * 1e3)
    report("model_cpu_s", cpu)


# LONG OOK TRAIN
def ook(args):
    folder = signoff_dir()
    parameters = model_parameters(args)
    runs = folder / "model_runs"
    amplitude = emf_amplitude(args.pin)

    # levels and noise of this corner
    control = [LEVEL_SWEEP, "wrdata levels.txt v(out) v(vref)", f"noise v(out) vlevel {NOISE_SWEEP}", "setplot previous",
               "wrdata noise.txt onoise_spectrum"]
    cpu = run_ngspice(runs, "levels", deck("model levels and output noise", parameters, args.fin, level_netlist(amplitude), control),
                      args.timeout)
    low, high = read_levels(runs / "levels.txt")
    table_freq, table_density = read_noise(runs / "noise.txt")

    # bits and noise source
    bits = seeded_bits(args.bits, args.seed)
    samples = 2 * math.ceil((args.lead + args.bits * args.bit) / args.noise_step / 2)
    stop = samples * args.noise_step
    noise = noise_samples(table_freq, table_density, samples, args.noise_step, args.noise_seed)
    envelope_t, envelope_v = envelope_corners(bits, args.lead, args.bit, amplitude)
    netlist = [
        *pwl("venv", "env", "0", envelope_t, envelope_v),
        "nmodel env out vref 0 detector",
        *pwl("vnoise", "noisy", "out", args.noise_step * np.arange(samples), noise),
        "cadc out 0 2p",
        "cnext vref 0 20f",
    ]
    control = [f"tran {args.noise_step:g} {stop:.12g} 0 {args.noise_step:g}", "wrdata tran.txt v(out) v(vref) v(noisy)"]
    cpu += run_ngspice(runs, "train", deck("model OOK train with its output noise", parameters, args.fin, netlist, control), args.timeout)

    # noise check
    table = read_real(runs / "tran.txt", ("v(out)", "v(vref)", "v(noisy)"))
    t = table["time"]
    source = resample(t, table["v(noisy)"] - table["v(out)"], 0.0, args.noise_step, samples)
    check = spectrum_check(source, args.noise_step, table_freq, table_density)
    model_rms = integrated_noise(table_freq, table_density)

    # decisions
    times = decision_times(args.bits, args.lead, args.bit)
    noisy = decide(t, table["v(noisy)"] - table["v(vref)"], times, bits, low, high)
    quiet = decide(t, table["v(out)"] - table["v(vref)"], times, bits, low, high)
    sample = np.interp(times, t, table["v(noisy)"] - table["v(vref)"])
    (folder / "train.json").write_text(json.dumps({"lead_s": args.lead, "bit_s": args.bit, "threshold_v": noisy.threshold,
                                                   "low_v": low, "high_v": high}, indent=1) + "\n")
    write_csv(folder / "bits.csv", ("time_s", "sent", "decided", "out_vref_v"),
              [(f"{time:.9g}", int(bit), int(choice), f"{value:.6g}") for time, bit, choice, value in zip(times, bits, noisy.decided, sample)])

    print(f"{args.bits} bits of {args.bit * 1e6:g} us at {args.pin:g} dBm and {args.fin / 1e9:g} GHz (bit seed {args.seed}, "
          f"noise seed {args.noise_seed}), each read at its end against a threshold halfway between the settled levels")
    print(f"noise source: {len(source)} samples {args.noise_step * 1e9:g} ns apart, one-sided spectrum from the model's .noise "
          f"with seeded random phases; bands of a tenth of a decade from {BAND[0]:g} Hz to {BAND[1]:g} Hz checked")
    report("bits", args.bits)
    report("missed_bits", noisy.missed)
    report("missed_bits_noiseless", quiet.missed)
    report("low_mv", low * 1e3)
    report("high_mv", high * 1e3)
    report("threshold_mv", noisy.threshold * 1e3)
    report("closest_mv", noisy.closest * 1e3)
    report("noise_uv", model_rms * 1e6)
    report("noise_source_uv", check.source_rms * 1e6)
    report("noise_shape_db", check.worst_db)
    report("noise_shape_hz", check.worst_hz)
    report("snr_db", snr_db(abs(high - low), model_rms))
    report("model_cpu_s", cpu)


# COMMAND LINE
def parser():
    top = argparse.ArgumentParser(prog="python3 -m measure.model_records",
                                  description="Records on the Verilog-A model, fitted at the corner of SIGNOFF_DIR (a command bench of signoff).")
    records = top.add_subparsers(dest="record", required=True)

    def record(name, function, help_text):
        command = records.add_parser(name, help=help_text)
        command.set_defaults(function=function)
        command.add_argument("--parameters", help="a parameter file to run instead of the fit (tests only)")
        command.add_argument("--timeout", type=float, default=600, help="longest ngspice run, s")
        return command

    command = record("sensitivity", sensitivity, "sensitivity against carrier frequency")
    command.add_argument("--pin", type=float, default=-42, help="input power of the step, dBm")
    command.add_argument("--start", type=float, default=2.5e9)
    command.add_argument("--stop", type=float, default=4.1e9)
    command.add_argument("--step", type=float, default=10e6)

    command = record("transfer", transfer, "settled out - vref against input power")
    command.add_argument("--fin", type=float, default=3.3e9)
    command.add_argument("--start", type=float, default=-60)
    command.add_argument("--stop", type=float, default=-15)
    command.add_argument("--step", type=float, default=1)

    command = record("ook", ook, "long OOK train with seeded output noise, and its missed bits")
    command.add_argument("--fin", type=float, required=True)
    command.add_argument("--pin", type=float, default=-42)
    command.add_argument("--bits", type=int, default=1000)
    command.add_argument("--bit", type=float, default=4e-6, help="bit time, s")
    command.add_argument("--lead", type=float, default=4e-6, help="idle time before the first bit, s")
    command.add_argument("--seed", type=int, default=1, help="seed of the bits")
    command.add_argument("--noise-seed", type=int, default=2, help="seed of the noise phases")
    command.add_argument("--noise-step", type=float, default=50e-9, help="spacing of the noise source's corners, s")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    return exit_status(f"model {args.record}", lambda: args.function(args))


if __name__ == "__main__":
    sys.exit(main())
