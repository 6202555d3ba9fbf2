import argparse
import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasureError, exit_status
from .envelope import step_levels
from .model import (
    ModelParameters, drive_gain, emf_amplitude, fit_chain, fit_conversion, fit_drive, fit_noise, fit_time_constant,
    largest_drop, model_difference, model_noise_rms, model_rise, percent_error,
)
from .noise import integrated_noise
from .waveform import tone_amplitude, window_mean
from .wrdata import read_complex, read_real

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "envelope_detector.osdi"
STEP_DECK = ROOT / "benches" / "step.sp"
PARAMETERS_FILE = "model_parameters.json"

CARRIER = 3.3e9
EDGES = (2.7e9, 3.9e9)
DRIVE_SWEEP = (2.5e9, 4.1e9, 33)
STEP_PIN = -35.0

# Staircase at node A: every level holds for LEVEL_TIME after BASE_TIME without RF. Node A
# settles with one time constant of about 40 ns, so each level is carried to its settled value
# from its last three windows.
LEVELS_DBM = (-50.0, -42.0, -35.0, -28.0, -21.0, -15.0)
BASE_TIME = 40e-9
LEVEL_TIME = 70e-9
LEVEL_EDGE = 1e-9
READ_WIDTH = 10e-9
SETTLE_SHARE = 0.002  # a level that moves less than this share between windows counts as settled

# Whole chain without RF: probe current out of A
PROBE_CURRENT = 20e-9
PROBE_ON = 20e-9
PROBE_STOP = 6e-6
TRANSFER_STEP = 10e-9
TRANSFER_STOP = 2e-6

# Step comparison, as benches/step.sp and measure.post step read it
STEP_ON = 1e-7
STEP_BASE_WIDTH = 9e-8
GATE_WINDOW = (1.0e-6, 1.1e-6)

CAL_RANGE = (0.75, 1.05)  # CI's drive over the AC drive; outside it the AC fit is wrong, not the integration
FOLDBACK_LEVELS = (-60, -15)
TIMEOUT = 600
ERROR_LINE = re.compile(r"^\s*(error|.*\berror:)", re.IGNORECASE)


# RUNNING NGSPICE
@dataclass
class Runner:
    folder: Path
    header: str
    netlist: str
    cpu: dict = field(default_factory=dict)

    def preamble(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}",
                f".include {ROOT}/spice/envelope_detector.spice", f".include {ROOT}/benches/stimulus.spice"]

    def run(self, name, text):
        """Run one deck in the folder and return its log; any ngspice error or a run past TIMEOUT fails."""
        log, self.cpu[name] = run_deck(self.folder, name, text, TIMEOUT)
        print(f"cpu_{name}_s = {self.cpu[name]:.1f}")
        return log


def run_deck(folder, name, text, timeout):
    """Run one deck in folder as NAME.sp; its log and CPU seconds. Any ngspice error or a run past timeout fails."""
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice did not finish within {timeout:g} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if process.returncode != 0 or errors:
        raise MeasureError(f"{name}: ngspice failed: {'; '.join(errors[:3]) or f'exit status {process.returncode}'}")
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def environment():
    values = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    for name, value in values.items():
        if not value:
            raise MeasureError(f"SIGNOFF_{name} is not set; run this through signoff")
    folder = Path(values["DIR"])
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text((ROOT / ".spiceinit").read_text())
    return Runner(folder, values["HEADER"], values["NETLIST"])


SUPPLY = """vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1"""


# WHOLE CHAIN WITHOUT RF
def chain_deck(runner):
    sweep_start, sweep_stop, points = DRIVE_SWEEP
    lines = runner.preamble("model fit: whole detector without RF, gate drive, probe current into A and output noise") + [
        ".option sparse",
        SUPPLY,
        "xiref iref vdd iref_source scale={iref_scale}",
        "venv env 0 0",
        f"xgen emf env 0 rf_generator fin={CARRIER:g} pin={STEP_PIN:g}",
        "vac emf emf_ac dc 0 ac 1",
        "rsource emf_ac rfin 50",
        "crouting rfin 0 50f",
        "xdut rfin out vref iref vdd 0 envelope_detector",
        "cadc out 0 2p",
        "cnext vref 0 20f",
        "* Draws current out of A, as the rectifier does.",
        f"iprobe xdut.xbody.a 0 dc 0 pwl(0 0 {PROBE_ON:g} 0 {PROBE_ON + 1e-9:g} {PROBE_CURRENT:g})",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} {sweep_start:g} {sweep_stop:g}",
        "let gate = v(xdut.inp) - v(xdut.inn)",
        "wrdata drive.txt gate",
        "destroy all",
        f"dc iprobe 0 {TRANSFER_STOP:g} {TRANSFER_STEP:g}",
        "wrdata transfer.txt v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b)",
        "destroy all",
        f"tran 5n {PROBE_STOP:g} 0 5n",
        "wrdata probe.txt v(out) v(vref) v(xdut.xbody.a) v(xdut.xbody.b) v(xdut.xbody.inm)",
        "destroy all",
        "noise v(out) vac dec 20 100 10meg",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line) + "\n"


# NODE A UNDER RF
def held_block(suffix, fin, pin_dbm, envelope, hold):
    """The detector's body with its summing node and output held at their operating point.

    The op-amp stays in place but drives only a dummy load, so A sees RL, CL and R1 into a
    held summing node, as in the closed loop at the envelope's low frequencies.
    """
    return [
        f"xiref{suffix} iref{suffix} vdd iref_source scale={{iref_scale}}",
        f"venv{suffix} env{suffix} 0 pwl({envelope})",
        f"xgen{suffix} emf{suffix} env{suffix} 0 rf_generator fin={fin:g} pin={pin_dbm:g}",
        f"rsource{suffix} emf{suffix} rfin{suffix} 50",
        f"crouting{suffix} rfin{suffix} 0 50f",
        f"xbody{suffix} rfin{suffix} out{suffix} drive{suffix} vref{suffix} inp{suffix} inn{suffix} tga{suffix} tgb{suffix} "
        f"iref{suffix} vdd 0 detector_body",
        f"xinject{suffix} inp{suffix} inn{suffix} tga{suffix} tgb{suffix} tail_inject",
        f"vout{suffix} out{suffix} 0 {hold['out']:.9g}",
        f"vsum{suffix} xbody{suffix}.inm 0 {hold['sum']:.9g}",
        f"cdrive{suffix} drive{suffix} 0 2p",
        f"cnext{suffix} vref{suffix} 0 20f",
    ]


def node_columns(suffix):
    return [f"v(xbody{suffix}.a)", f"v(xbody{suffix}.b)", f"v(inp{suffix})", f"v(inn{suffix})"]


def staircase_envelope():
    """PWL of the generator's envelope for LEVELS_DBM, relative to 0 dBm, and the run's end."""
    points = ["0 0", f"{BASE_TIME:g} 0"]
    for index, pin in enumerate(LEVELS_DBM):
        scale = emf_amplitude(pin) / emf_amplitude(0.0)
        begin = BASE_TIME + index * LEVEL_TIME
        points += [f"{begin + LEVEL_EDGE:g} {scale:.9g}", f"{begin + LEVEL_TIME:g} {scale:.9g}"]
    return " ".join(points), BASE_TIME + len(LEVELS_DBM) * LEVEL_TIME


RF_OPTIONS = "* Gear with reltol 1e-5, as the sensitivity bench reads A - B.\n.option method=gear reltol=1e-5"


def rf_control(columns, stop, output):
    return [
        ".control",
        "save " + " ".join(columns),
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 15p {stop:g} 0 15p",
        f"wrdata {output} " + " ".join(columns),
        "rusage all",
        ".endc",
        ".end",
    ]


def staircase_deck(runner, hold):
    envelope, stop = staircase_envelope()
    columns = node_columns("")
    lines = runner.preamble(f"model fit: node A under RF levels from {LEVELS_DBM[0]:g} to {LEVELS_DBM[-1]:g} dBm at 3.3 GHz") + [
        RF_OPTIONS, SUPPLY, *held_block("", CARRIER, 0.0, envelope, hold),
        *rf_control(columns, stop, "staircase.txt"),
    ]
    return "\n".join(lines) + "\n"


def edges_deck(runner, hold):
    envelope = f"0 0 {BASE_TIME:g} 0 {BASE_TIME + LEVEL_EDGE:g} 1"
    blocks, columns = [], []
    for carrier in EDGES:
        suffix = f"_{carrier / 1e8:.0f}"
        blocks += held_block(suffix, carrier, STEP_PIN, envelope, hold)
        columns += node_columns(suffix)
    lines = runner.preamble(f"model check: node A at {STEP_PIN:g} dBm at the band edges") + [
        RF_OPTIONS, SUPPLY, *blocks,
        *rf_control(columns, BASE_TIME + LEVEL_TIME, "edges.txt"),
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Level:
    difference: float  # settled change of A - B from no RF, V
    drive: float       # gate amplitude |inp - inn| over the last window, V


def settled_value(windows, what):
    """Settled value of a first-order response from its means over three equal, successive windows.

    The moves between the windows fall by the same ratio, so the rest of the response is their
    geometric sum. A response that no longer moves is taken as it is; one whose moves grow or
    change sign is refused.
    """
    first, second, third = windows
    early, late = second - first, third - second
    if abs(late) <= SETTLE_SHARE * abs(third):
        return third
    ratio = late / early if early != 0 else np.inf
    if not 0 < ratio < 0.95:
        raise MeasureError(f"{what}: A - B moves by {early * 1e3:.4g} and then {late * 1e3:.4g} mV over its last windows, "
                           "which is no first-order settling")
    return third + late * ratio / (1 - ratio)


def level_reading(t, difference, gate, fin, stop, baseline, what):
    """Settled change of A - B at the end of a level ending at stop, and its gate amplitude."""
    windows = [window_mean(t, difference, stop - k * READ_WIDTH, stop - (k - 1) * READ_WIDTH, what) - baseline for k in (3, 2, 1)]
    drive = tone_amplitude(t, gate, fin, stop - READ_WIDTH, stop, f"{what} gate drive")
    return Level(settled_value(windows, what), drive)


def read_levels(path, suffix, fin, ends):
    """Readings of the levels that end at each time in ends, from a wrdata file of node_columns."""
    columns = node_columns(suffix)
    table = read_real(path, columns)
    t = table["time"]
    difference = table[columns[0]] - table[columns[1]]
    gate = table[columns[2]] - table[columns[3]]
    baseline = window_mean(t, difference, BASE_TIME - 2 * READ_WIDTH, BASE_TIME, "A - B without RF")
    return [level_reading(t, difference, gate, fin, stop, baseline, f"{what} at {fin / 1e9:g} GHz") for what, stop in ends]


# FIT
def level_ends():
    return [(f"{pin:g} dBm", BASE_TIME + (index + 1) * LEVEL_TIME) for index, pin in enumerate(LEVELS_DBM)]


@dataclass
class Fit:
    parameters: ModelParameters
    drive_worst: float        # worst relative error of the drive fit
    conversion_worst: float   # worst relative error of the conversion fit
    staircase_cal: float      # gate drive of the 3.3 GHz staircase over the AC drive, mean over its levels
    noise_chain: float        # rms output noise, 1 kHz to 1 MHz, V
    noise_model: float
    hold: dict                # summing node and output at the operating point, V
    levels: list              # staircase readings, one Level a power of LEVELS_DBM


def fit_corner(runner):
    """Run the block simulations of one corner and fit the model's parameters.

    drive_cal is 1, the converged drive; ci_drive_cal is filled in by the comparison.
    """
    runner.run("chain", chain_deck(runner))
    folder = runner.folder

    # GATE DRIVE
    table = read_complex(folder / "drive.txt", ("gate",))
    drive = fit_drive(table["frequency"], np.abs(table["gate"]))

    # OPERATING POINT AND TIME CONSTANT
    names = ("v(out)", "v(vref)", "v(xdut.xbody.a)", "v(xdut.xbody.b)", "v(xdut.xbody.inm)")
    probe = read_real(folder / "probe.txt", names)
    t = probe["time"]
    out = window_mean(t, probe["v(out)"], 0, PROBE_ON, "out without input")
    vref = window_mean(t, probe["v(vref)"], 0, PROBE_ON, "vref without input")
    hold = {"out": out, "sum": window_mean(t, probe["v(xdut.xbody.inm)"], 0, PROBE_ON, "summing node without input")}
    tau = fit_time_constant(t, probe["v(out)"] - probe["v(vref)"], PROBE_ON)

    # CHAIN GAIN AND CLIP
    # A - B is taken as the load's linear share of the probe current, because A leaves the loop's
    # hold once the output clips.
    transfer = read_real(folder / "transfer.txt", names[:4], scale="i-sweep")
    current = transfer["i-sweep"]
    difference = transfer["v(xdut.xbody.a)"] - transfer["v(xdut.xbody.b)"]
    difference = difference - difference[0]
    rise = transfer["v(out)"] - transfer["v(vref)"]
    rise = rise - rise[0]
    linear = (np.abs(rise) <= 0.1 * np.max(np.abs(rise))) & (current > 0)
    if np.count_nonzero(linear) < 2:
        raise MeasureError("transfer: fewer than 2 points below a tenth of the output's largest rise")
    load = float(np.dot(current[linear], difference[linear]) / np.dot(current[linear], current[linear]))
    chain = fit_chain(load * current, rise)

    # NOISE
    noise = read_real(folder / "noise.txt", ("onoise_spectrum",), scale="frequency")
    white, flicker = fit_noise(noise["frequency"], noise["onoise_spectrum"], tau)

    # CONVERSION
    runner.run("staircase", staircase_deck(runner, hold))
    levels = read_levels(folder / "staircase.txt", "", CARRIER, level_ends())
    conversion = fit_conversion([level.drive for level in levels], [level.difference for level in levels])
    ac_drive = drive_gain_at(drive, CARRIER)
    staircase_cal = float(np.mean([level.drive / (ac_drive * emf_amplitude(pin)) for level, pin in zip(levels, LEVELS_DBM)]))

    parameters = ModelParameters(
        fin=CARRIER, drive_peak=drive.peak, drive_f0=drive.f0, drive_q=drive.q, drive_tilt=drive.tilt, drive_cal=1.0,
        conv_gain=conversion.gain, conv_knee=conversion.knee, conv_order=conversion.order, chain_gain=chain.gain, out_swing=chain.swing,
        out_order=chain.order, tau=tau, vref_dc=vref, offset=out - vref, noise_white=white, noise_flicker=flicker,
    )
    return Fit(parameters, drive.worst_error, conversion.worst_error, staircase_cal,
               integrated_noise(noise["frequency"], noise["onoise_spectrum"]), model_noise_rms(white, flicker, tau),
               hold, levels)


def drive_gain_at(drive, fin):
    return float(drive_gain(fin, drive.peak, drive.f0, drive.q, drive.tilt))


# COMPARISON
def step_deck(runner, source=STEP_DECK):
    """benches/step.sp at 3.3 GHz with this corner's header and cells, keeping the gate drive too."""
    if not source.is_file():
        raise MeasureError(f"{source}: no step bench")
    text = source.read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    saves = [index for index, line in enumerate(lines) if line.strip() == "save v(out)"]
    writes = [index for index, line in enumerate(lines) if line.strip() == "wrdata tran.txt v(out)"]
    if len(saves) != 1 or len(writes) != 1:
        raise MeasureError(f"{source}: expected one 'save v(out)' and one 'wrdata tran.txt v(out)' line")
    lines[saves[0]] = "save v(out) v(xdut.inp) v(xdut.inn)"
    lines[writes[0]] += "\nwrdata gate.txt v(xdut.inp) v(xdut.inn)"
    return "\n".join([lines[0], f".include {runner.header}", f".include {runner.netlist}", f".param fin={CARRIER:g}", *lines[1:]]) + "\n"


MODEL_SWEEP = "model_sweep.txt"


def model_deck(parameters, cal):
    """The compiled model twice, with CI's drive and with the converged drive, on the step bench's loads."""
    emf_scale = emf_amplitude(0.0)
    lines = [
        "model check: Verilog-A model on the step bench's loads, power sweep, step and noise",
        "* Tight tolerances, so that the sweep's settled levels are the equations' own to well under a millivolt.",
        ".option reltol=1e-7 vntol=1e-10",
        parameters.model_line("detector_ci", drive_cal=cal),
        parameters.model_line("detector_converged", drive_cal=1.0),
        f"vpower power 0 dc {FOLDBACK_LEVELS[0]} ac 0",
        f"vgate gate 0 dc 1 pwl(0 0 {STEP_ON:g} 0 {STEP_ON + 20e-9:g} 1)",
        f"benv env 0 v={emf_scale:.10g} * pow(10, v(power) / 20) * v(gate)",
        "nci env out_ci vref_ci 0 detector_ci",
        "nconverged env out_converged vref_converged 0 detector_converged",
        "cadc_ci out_ci 0 2p",
        "cnext_ci vref_ci 0 20f",
        "cadc_converged out_converged 0 2p",
        "cnext_converged vref_converged 0 20f",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vpower {FOLDBACK_LEVELS[0]} {FOLDBACK_LEVELS[1]} 1",
        f"wrdata {MODEL_SWEEP} v(out_ci) v(vref_ci) v(out_converged) v(vref_converged)",
        "destroy all",
        f"alter @vpower[dc] = {STEP_PIN:g}",
        "tran 1n 2.9u 0 1n",
        "wrdata model_step.txt v(out_ci) v(out_converged)",
        "destroy all",
        "noise v(out_ci) vpower dec 20 100 10meg",
        "setplot previous",
        "wrdata model_noise.txt onoise_spectrum",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_cal(cal, carrier):
    if not CAL_RANGE[0] <= cal <= CAL_RANGE[1]:
        raise MeasureError(f"drive at {carrier / 1e9:g} GHz: CI's transient gives {cal:.3f} of the AC drive, outside "
                           f"{CAL_RANGE[0]} to {CAL_RANGE[1]}, so the AC fit and the transient disagree")
    return cal


def compare(runner, fit):
    """Run the transistor transients of the comparison and the model, and print the figures."""
    parameters = fit.parameters
    folder = runner.folder
    ac = lambda carrier: float(drive_gain(carrier, parameters.drive_peak, parameters.drive_f0, parameters.drive_q, parameters.drive_tilt))

    # BAND EDGES AT NODE A
    runner.run("edges", edges_deck(runner, fit.hold))
    edge_levels = {}
    for carrier in EDGES:
        suffix = f"_{carrier / 1e8:.0f}"
        (level,) = read_levels(folder / "edges.txt", suffix, carrier, [(f"{STEP_PIN:g} dBm", BASE_TIME + LEVEL_TIME)])
        edge_levels[carrier] = level
        parameters.ci_drive_cal[carrier] = check_cal(level.drive / (ac(carrier) * emf_amplitude(STEP_PIN)), carrier)

    # WHOLE CHAIN AT -35 DBM
    runner.run("chain_step", step_deck(runner))
    tran = read_real(folder / "tran.txt", ("v(out)",))
    transistor_step = step_levels(tran["time"], tran["v(out)"], STEP_ON, base_width=STEP_BASE_WIDTH).step
    gate = read_real(folder / "gate.txt", ("v(xdut.inp)", "v(xdut.inn)"))
    step_drive = tone_amplitude(gate["time"], gate["v(xdut.inp)"] - gate["v(xdut.inn)"], CARRIER, *GATE_WINDOW, "gate drive of the step run")
    cal = check_cal(step_drive / (ac(CARRIER) * emf_amplitude(STEP_PIN)), CARRIER)
    parameters.ci_drive_cal[CARRIER] = cal

    # MODEL
    runner.run("model", model_deck(parameters, cal))
    sweep = read_real(folder / MODEL_SWEEP, ("v(out_ci)", "v(vref_ci)", "v(out_converged)", "v(vref_converged)"), scale="v-sweep")
    settled = sweep["v(out_converged)"]
    powers = sweep["v-sweep"]
    expected = parameters.vref_dc + parameters.offset + model_rise(parameters, emf_amplitude(STEP_PIN), CARRIER)
    simulated = float(np.interp(STEP_PIN, powers, settled))
    if abs(simulated - expected) > 1e-4 * max(abs(expected), 1e-3):
        raise MeasureError(f"model: the compiled model settles at {simulated:.6g} V for {STEP_PIN:g} dBm, "
                           f"its equations in measure.model at {expected:.6g} V")
    steps = read_real(folder / "model_step.txt", ("v(out_ci)", "v(out_converged)"))
    model_step = step_levels(steps["time"], steps["v(out_ci)"], STEP_ON, base_width=STEP_BASE_WIDTH).step
    converged_step = step_levels(steps["time"], steps["v(out_converged)"], STEP_ON, base_width=STEP_BASE_WIDTH).step
    model_noise = read_real(folder / "model_noise.txt", ("onoise_spectrum",), scale="frequency")

    # FIGURES
    print(f"drive: calibrated to CI's setting (Gear, 15 ps): drive_cal = {cal:.4f} at 3.3 GHz from the step run's gate drive, "
          + ", ".join(f"{parameters.ci_drive_cal[carrier]:.4f} at {carrier / 1e9:g} GHz" for carrier in EDGES)
          + " from the node-A runs; the converged model has drive_cal = 1")
    report("transistor_step_mv", transistor_step * 1e3)
    report("model_step_mv", model_step * 1e3)
    report("model_step_converged_mv", converged_step * 1e3)
    report("step_error_pct", percent_error(model_step, transistor_step))
    report("step_error_converged_pct", percent_error(converged_step, transistor_step))
    for carrier, level in edge_levels.items():
        name = f"{carrier / 1e9:.1f}g".replace(".", "p")
        model_ci = float(model_difference(parameters, emf_amplitude(STEP_PIN), carrier, parameters.ci_drive_cal[carrier]))
        model_ac = float(model_difference(parameters, emf_amplitude(STEP_PIN), carrier, 1.0))
        report(f"node_a_transistor_{name}_mv", level.difference * 1e3)
        report(f"node_a_model_{name}_mv", model_ci * 1e3)
        report(f"node_a_error_{name}_pct", percent_error(model_ci, level.difference))
        report(f"node_a_error_converged_{name}_pct", percent_error(model_ac, level.difference))
    report("foldback_mv", largest_drop(settled) * 1e3)
    report("noise_chain_uv", fit.noise_chain * 1e6)
    report("noise_model_uv", integrated_noise(model_noise["frequency"], model_noise["onoise_spectrum"]) * 1e6)


def report(name, value):
    print(f"{name} = {value:.6g}")


def print_fit(fit):
    for name, value in fit.parameters.to_json().items():
        if name != "ci_drive_cal":
            report(name, value)
    report("drive_fit_worst_pct", fit.drive_worst * 100)
    report("conversion_fit_worst_pct", fit.conversion_worst * 100)
    report("staircase_drive_cal", fit.staircase_cal)
    for pin, level in zip(LEVELS_DBM, fit.levels):
        label = f"{-pin:g}".replace(".", "p")
        report(f"staircase_m{label}dbm_difference_mv", level.difference * 1e3)
        report(f"staircase_m{label}dbm_drive_mv", level.drive * 1e3)


def write_parameters(folder, parameters):
    (folder / PARAMETERS_FILE).write_text(json.dumps(parameters.to_json(), indent=1) + "\n")


def bench():
    runner = environment()
    fit = fit_corner(runner)
    print_fit(fit)
    write_parameters(runner.folder, fit.parameters)
    compare(runner, fit)
    write_parameters(runner.folder, fit.parameters)
    for carrier, cal in sorted(fit.parameters.ci_drive_cal.items()):
        report(f"ci_drive_cal_{carrier / 1e9:.1f}g".replace(".", "p"), cal)
    report("cpu_s", sum(runner.cpu.values()))


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m measure.model_bench",
                                      description="Fit the Verilog-A model at one corner and compare it with the transistors.")
    command.parse_args(argv)
    return exit_status("model bench", bench)


if __name__ == "__main__":
    sys.exit(main())
