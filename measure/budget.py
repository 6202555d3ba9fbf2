import argparse
import fnmatch
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError, exit_status, read_toml
from .post import noise_rms, probe_estimate, report, run_dir
from .sensitivity import TARGET_SNR_DB, sensitivity_dbm
from .waveform import tone_amplitude
from .wrdata import read_complex, read_real

TERMS = ("rectifier", "core", "replica", "amplifier", "source")
IDEAL_TERMS = ("rectifier", "core")
SOURCE_OHMS = 50.0
EMF_VOLTS = 1.0  # amplitude of the AC run's generator
TOTAL = "onoise_total"
MATCH_VECTORS = ("into_rfin", "into_current", "l1_drop", "l1_current", "l2_drop", "l2_current",
                 "feed_p", "feed_p_current", "feed_n", "feed_n_current", "gate_p", "gate_n")
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


# DEVICE NOISE
def device_noise(text, source="devices"):
    """Output noise of each device, V rms over the noise run's band, from ngspice's integrated plot.

    ngspice prints every generator of a device under the device's own name followed by a
    separator and the generator's name (m.x1.mnfet.id, r.x2.rbody_thermal). Only the
    device totals are kept. The run's own total comes back as well.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip().lower().startswith(TOTAL):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{source}:{number}: '{line.strip()}' is not NAME = VALUE")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{source}:{number}: '{text_value}' is not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"{source}:{number}: {name} = {text_value} is not a noise")
        values[name.lower()] = value
    if TOTAL not in values:
        raise MeasureError(f"{source}: no {TOTAL}")
    total = values.pop(TOTAL)
    names = {name[len(TOTAL) + 1:]: value for name, value in values.items() if name[len(TOTAL)] in "._"}
    if len(names) != len(values):
        raise MeasureError(f"{source}: a noise name does not follow {TOTAL} with '.' or '_'")
    devices = {
        name: value for name, value in names.items()
        if not any(name.startswith(other) and name[len(other)] in "._" for other in names if len(other) < len(name))
    }
    if not devices:
        raise MeasureError(f"{source}: no device noise")
    return devices, total


@dataclass
class Group:
    name: str
    term: str
    devices: list


def read_groups(path):
    path = Path(path)
    data = read_toml(path, "no such group file")
    groups = []
    for entry in data.get("group", []):
        missing = {"name", "term", "devices"} - set(entry)
        if missing:
            raise MeasureError(f"{path}: a group lacks {', '.join(sorted(missing))}")
        if entry["term"] not in TERMS:
            raise MeasureError(f"{path}: group {entry['name']} has term '{entry['term']}', not one of {', '.join(TERMS)}")
        groups.append(Group(entry["name"], entry["term"], [pattern.lower() for pattern in entry["devices"]]))
    if not groups:
        raise MeasureError(f"{path}: no groups")
    return groups


def group_power(devices, groups):
    """Noise power of each group (V^2), each device in the first group that matches it."""
    power = {group.name: 0.0 for group in groups}
    members = {group.name: 0 for group in groups}
    unmatched = []
    for name, rms in devices.items():
        group = next((group for group in groups if any(fnmatch.fnmatchcase(name, pattern) for pattern in group.devices)), None)
        if group is None:
            unmatched.append(name)
            continue
        power[group.name] += rms * rms
        members[group.name] += 1
    if unmatched:
        raise MeasureError(f"{len(unmatched)} devices in no group: {', '.join(sorted(unmatched)[:5])}")
    return {name: value for name, value in power.items() if members[name]}


def term_power(power, groups):
    """Noise power of each term, for the terms that hold at least one device."""
    terms = {}
    for group in groups:
        if group.name in power:
            terms[group.term] = terms.get(group.term, 0.0) + power[group.name]
    return terms


# MATCHING
@dataclass
class Matching:
    available: float  # W
    into_rfin: float
    inductors: float
    feed: float

    @property
    def delivered(self):
        return self.into_rfin - self.inductors - self.feed

    @property
    def mismatch_db(self):
        return 10 * math.log10(self.available / self.into_rfin)

    @property
    def inductor_db(self):
        return 10 * math.log10(self.into_rfin / (self.into_rfin - self.inductors))

    @property
    def feed_db(self):
        return 10 * math.log10((self.into_rfin - self.inductors) / self.delivered)

    @property
    def total_db(self):
        return 10 * math.log10(self.available / self.delivered)


def power(voltage, current):
    """Mean power of a sinusoid from its complex amplitudes, W."""
    return 0.5 * float(np.real(voltage * np.conj(current)))


def matching(table):
    """Power balance of the balun from the AC run's complex amplitudes at the carrier.

    table holds into_rfin and into_current (the current into rfin), and for each lossy
    element its voltage and current (l1, l2: the inductors' series resistors; feed_p, feed_n:
    the gate feed resistors).
    """
    available = EMF_VOLTS ** 2 / (8 * SOURCE_OHMS)
    into = power(table["into_rfin"], table["into_current"])
    losses = {name: power(table[drop], table[current]) for name, drop, current in (
        ("l1", "l1_drop", "l1_current"), ("l2", "l2_drop", "l2_current"),
        ("feed_p", "feed_p", "feed_p_current"), ("feed_n", "feed_n", "feed_n_current"))}
    if not 0 < into <= available * (1 + 1e-9):
        raise MeasureError(f"matching: {into:.4g} W into rfin against {available:.4g} W available")
    for name, loss in losses.items():
        if loss < 0:
            raise MeasureError(f"matching: {name} delivers {-loss:.4g} W, a resistor cannot")
    result = Matching(available, into, losses["l1"] + losses["l2"], losses["feed_p"] + losses["feed_n"])
    if not result.delivered > 0:
        raise MeasureError(f"matching: the losses ({result.inductors + result.feed:.4g} W) take all of the {into:.4g} W into rfin")
    return result


# WATERFALL
@dataclass
class Waterfall:
    ideal: float       # dBm
    steps: list        # (label, dB)
    sensitivity: float  # dBm, as the sensitivity bench reads it

    @property
    def total(self):
        return self.ideal + sum(value for _, value in self.steps)

    @property
    def closure(self):
        return self.total - self.sensitivity


def waterfall(pin_dbm, step, noise, terms, match):
    """Sensitivity from an ideal detector, adding the matching loss and each noise term in turn.

    The ideal detector receives every watt of available power in its rectifier and sees
    only the noise of the ideal terms. Square law makes the step follow delivered power,
    so a loss in dB adds to the sensitivity, and output noise power adds 10 log10 of its
    rms ratio. The noise of the terms comes from ngspice's own integration of each device
    and the sensitivity from the integrated spectrum, so they close only when every device
    is counted once.
    """
    for term in terms:
        if term not in TERMS:
            raise MeasureError(f"waterfall: unknown term {term}")
    ideal_power = sum(terms.get(term, 0.0) for term in IDEAL_TERMS)
    if not ideal_power > 0:
        raise MeasureError("waterfall: the ideal detector has no noise of its own")
    ideal = sensitivity_dbm(pin_dbm, step, math.sqrt(ideal_power)) - match.total_db
    steps = [("mismatch", match.mismatch_db), ("inductor", match.inductor_db), ("feed", match.feed_db)]
    cumulative = ideal_power
    for term in TERMS:
        if term in IDEAL_TERMS or term not in terms:
            continue
        after = cumulative + terms[term]
        steps.append((f"{term}_noise", 5 * math.log10(after / cumulative)))
        cumulative = after
    return Waterfall(ideal, steps, sensitivity_dbm(pin_dbm, step, noise))


def drive_error_db(transient, ac):
    """Sensitivity error of the AC run's gate drive against the transient's, dB (square law)."""
    if not (transient > 0 and ac > 0):
        raise MeasureError("drive: amplitudes must be positive")
    return 20 * math.log10(ac / transient)


# BENCH
def budget(args):
    folder = run_dir()
    estimate = probe_estimate(args, args.rf, args.probe, (args.out, args.vref, args.a, args.b))
    noise = noise_rms(args.noise)
    devices_path = folder / args.devices
    if not devices_path.is_file():
        raise MeasureError(f"{devices_path}: file not found")
    devices, total = device_noise(devices_path.read_text(errors="replace"), str(devices_path))
    groups = read_groups(args.groups)
    powers = group_power(devices, groups)
    terms = term_power(powers, groups)

    table = read_complex(folder / args.match, MATCH_VECTORS)
    if len(table["frequency"]) < 2:
        raise MeasureError(f"{args.match}: {len(table['frequency'])} frequencies, the AC run starts at the carrier and holds points above it")
    match = matching({name: values[0] for name, values in table.items()})
    result = waterfall(args.pin, estimate.step, noise, terms, match)

    rf = read_real(folder / args.rf, (args.inp, args.inn))
    carrier = float(table["frequency"][0])
    transient_drive = tone_amplitude(rf["time"], rf[args.inp] - rf[args.inn], carrier, args.read_from, args.read_to, "drive")
    emf = math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (args.pin / 10))
    ac_drive = emf * abs(table["gate_p"][0] - table["gate_n"][0])

    report("step_mv", estimate.step * 1e3)
    report("noise_uv", noise * 1e6)
    report("device_noise_uv", math.sqrt(sum(powers.values())) * 1e6)
    report("ngspice_noise_uv", total * 1e6)
    for group in groups:
        if group.name in powers:
            report(f"group_{re.sub(r'[^a-z0-9]+', '_', group.name.lower()).strip('_')}_uv", math.sqrt(powers[group.name]) * 1e6)
    report("delivered_dbm", args.pin - match.total_db)
    report("ideal_dbm", result.ideal)
    for label, value in result.steps:
        report(f"{label}_db", value)
    report("lossless_lattice_dbm", result.ideal + match.mismatch_db)
    report("budget_dbm", result.total)
    report("sensitivity_dbm", result.sensitivity)
    report("closure_db", result.closure)
    report("drive_mv", transient_drive * 1e3)
    report("drive_ac_mv", ac_drive * 1e3)
    report("drive_error_db", drive_error_db(transient_drive, ac_drive))
    print(f"estimate: sensitivity from the probe-scaled step at {args.pin:g} dBm, square law to {TARGET_SNR_DB:g} dB SNR; "
          "noise terms from ngspice's integration of each device over 1 kHz to 1 MHz")


def parser():
    command = argparse.ArgumentParser(prog="python3 -m measure.budget",
                                      description="Sensitivity budget of one budget bench run in SIGNOFF_DIR.")
    command.add_argument("--groups", required=True, help="TOML file of the device groups")
    command.add_argument("--on", type=float, required=True, help="start of the RF and of the probe current, s")
    command.add_argument("--read-from", type=float, required=True, help="start of the read window, s")
    command.add_argument("--read-to", type=float, required=True, help="end of the read window, s")
    command.add_argument("--settle-width", type=float, required=True, help="window of the probe's settled output, s")
    command.add_argument("--pin", type=float, required=True, help="input power of the RF run, dBm")
    for name, default in (("rf", "rf.txt"), ("probe", "probe.txt"), ("noise", "noise.txt"), ("devices", "devices.txt"), ("match", "match.txt")):
        command.add_argument(f"--{name}", default=default)
    for node, default in (("out", "v(out)"), ("vref", "v(vref)"), ("a", "v(xdut.xbody.a)"), ("b", "v(xdut.xbody.b)"),
                          ("inp", "v(xdut.inp)"), ("inn", "v(xdut.inn)")):
        command.add_argument(f"--{node}", default=default, help=f"column of {node}")
    return command


def main(argv=None):
    args = parser().parse_args(argv)
    return exit_status("budget", lambda: budget(args))


if __name__ == "__main__":
    sys.exit(main())
