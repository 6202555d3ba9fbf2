import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post import main

ROOT = Path(__file__).resolve().parents[1]
LN9 = math.log(9)
NOISE_DENSITY = 1e-8
NOISE_RMS = NOISE_DENSITY * math.sqrt(1e6 - 1e3)
CARRIER = 100e6


# SYNTHETIC RUN FILES
def write_table(path, scale, values, columns):
    names = [scale]
    data = [values]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            data += [column.real, column.imag]
        else:
            names.append(name)
            data.append(column)
    rows = [" " + " ".join(f"{name:<15}" for name in names)]
    rows += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(rows) + "\n")


def burst_tran(path):
    t = np.linspace(0, 30e-6, 601)
    out = np.full_like(t, 0.4)
    on, off = 5e-6, 15e-6
    charging = (t >= on) & (t < off)
    out[charging] += 0.1 * (1 - np.exp(-(t[charging] - on) * LN9 / 1e-6))
    discharging = t >= off
    out[discharging] += 0.1 * np.exp(-(t[discharging] - off) * LN9 / 2e-6)
    write_table(path, "time", t, {"v(out)": out})


def ook_tran(path, levels=(0.40, 0.43, 0.38, 0.44)):
    t = np.linspace(0, 42e-6, 421)
    out = np.full_like(t, levels[0])
    for k in range(1, 4):
        out[t > 2.01e-6 + 10e-6 * k] = levels[k]  # just after the bit end
    write_table(path, "time", t, {"v(out)": out})


def injection_tran(path, step, drive):
    coarse = np.arange(0, 12e-6 + 1e-9, 50e-9)
    fine = np.arange(3.99e-6, 4.11e-6, 1e-9)
    t = np.unique(np.round(np.concatenate((coarse, fine)), 15))
    out = np.where(t > 2.01e-6, 0.4 + step, 0.4)
    carrier = 0.5 * drive * np.sin(2 * np.pi * CARRIER * t)
    write_table(path, "time", t, {"v(out)": out, "v(inp)": 0.6 + carrier, "v(inn)": 0.6 - carrier})


PROBE_ON = 20e-9
PROBE_OUTPUT = 60e-3  # settled out - vref under the probe


def probe_chain(t, share, tau_out):
    """A, B, out and vref of a linear chain for a current step at PROBE_ON, share of the probe's.

    Every node also carries the same slow common move, which A - B and out - vref must cancel.
    """
    late = np.clip(t - PROBE_ON, 0, None)
    common = 4e-3 * late / 1e-6
    a = 0.9 + 12e-3 * share * (1 - np.exp(-late / 150e-9)) + common
    out = 0.45 + PROBE_OUTPUT * share * (1 - np.exp(-late / tau_out)) + common
    return {"v(a)": a, "v(b)": 0.9 + common, "v(out)": out, "v(vref)": 0.45 + common}


def rf_run(path, share, drive):
    t = np.arange(0, 0.6e-6 + 1e-12, 1e-9)
    carrier = 0.5 * drive * np.sin(2 * np.pi * CARRIER * t)
    columns = probe_chain(t, share, 0.6e-6)
    columns.update({"v(inp)": 0.6 + carrier, "v(inn)": 0.6 - carrier})
    write_table(path, "time", t, columns)


def probe_run(path):
    t = np.arange(0, 8e-6 + 1e-12, 10e-9)
    write_table(path, "time", t, probe_chain(t, 1.0, 0.8e-6))


PROBE_TIMING = ["--on", "20e-9", "--read-from", "0.5e-6", "--read-to", "0.6e-6", "--settle-width", "0.2e-6", "--pin", "-42"]
PROBE_NODES = ["--a", "v(a)", "--b", "v(b)"]
PROBE_CASE_NODES = [f"--{node}-{case}" + "=v(" + node + ")" for case in ("with", "without") for node in ("a", "b")]


def offset_tran(path):
    t = np.linspace(0, 10e-6, 201)
    write_table(path, "time", t, {"v(out)": np.full_like(t, 0.403), "v(vbase)": np.full_like(t, 0.4)})


def flat_noise(path):
    freq = 100 * 10 ** (np.arange(51) / 10)
    write_table(path, "frequency", freq, {"onoise_spectrum": np.full_like(freq, NOISE_DENSITY)})


def two_pole_loop(path):
    """Probe quantities of a unilateral loop with T = 100 / ((1 + s/1 kHz)(1 + s/100 kHz))."""
    freq = 10 * 10 ** (np.arange(121) / 20)
    gain = 100 / ((1 + 1j * freq / 1e3) * (1 + 1j * freq / 1e5))
    y11, y22 = 1.0, 1.0
    y12 = gain * (y11 + y22)
    columns = {}
    for run, (source, current) in enumerate(((1, 0), (0, 1)), start=1):
        delta = y11 + y12 + y22
        vx = (current + (y12 + y22) * source) / delta
        columns[f"v{run}"] = vx
        columns[f"i{run}"] = y22 * (vx - source)
    write_table(path, "frequency", freq, columns)


TWO_POLE_CROSSOVER = 78610.5
TWO_POLE_MARGIN = 180 - math.degrees(math.atan(TWO_POLE_CROSSOVER / 1e3) + math.atan(TWO_POLE_CROSSOVER / 1e5))

BENCHES = {
    "burst": (["--on", "5e-6", "--off", "15e-6"], {"tran.txt": burst_tran}),
    "step": (["--on", "5e-6", "--off", "15e-6"], {"tran.txt": burst_tran}),
    "noise": ([], {"noise.txt": flat_noise}),
    "ook": (["--lead", "12e-6", "--bit", "10e-6"], {"tran.txt": ook_tran, "noise.txt": flat_noise}),
    "sensitivity": (
        ["--on", "2e-6", "--off", "12e-6", "--pin", "-42"],
        {"tran.txt": lambda path: injection_tran(path, 1e-3, 0.01), "noise.txt": flat_noise},
    ),
    "tail_injection": (
        ["--on", "2e-6", "--off", "12e-6", "--pin", "-42", "--fin", "100e6", "--drive-from", "4e-6", "--drive-to", "4.1e-6"],
        {
            "tran_with.txt": lambda path: injection_tran(path, 2e-3, 0.02),
            "tran_without.txt": lambda path: injection_tran(path, 1e-3, 0.01),
            "noise_with.txt": flat_noise,
            "noise_without.txt": flat_noise,
        },
    ),
    "probe_sensitivity": (
        PROBE_TIMING + PROBE_NODES,
        {"rf.txt": lambda path: rf_run(path, 1.5, 0.01), "probe.txt": probe_run, "noise.txt": flat_noise},
    ),
    "probe_tail_injection": (
        PROBE_TIMING + PROBE_CASE_NODES + ["--fin", "100e6", "--drive-from", "0.5e-6", "--drive-to", "0.6e-6"],
        {
            "rf_with.txt": lambda path: rf_run(path, 3.0, 0.02),
            "rf_without.txt": lambda path: rf_run(path, 1.5, 0.01),
            "probe_with.txt": probe_run,
            "probe_without.txt": probe_run,
            "noise_with.txt": flat_noise,
            "noise_without.txt": flat_noise,
        },
    ),
    "offset": ([], {"tran.txt": offset_tran}),
    "loop": ([], {"loop.txt": two_pole_loop}),
}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def post(folder, bench, options=None, capsys=None, make=True):
    argv, files = BENCHES[bench]
    for name, write in files.items():
        if make and not (folder / name).exists():
            write(folder / name)
    code = main([bench, *(argv if options is None else options)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured


# FIGURES
def test_burst(run_folder, capsys):
    code, figures, _ = post(run_folder, "burst", capsys=capsys)
    assert code == 0
    assert figures["rise_us"] == pytest.approx(1.0, rel=5e-3)
    assert figures["fall_us"] == pytest.approx(2.0, rel=5e-3)
    assert figures["step_mv"] == pytest.approx(100, rel=1e-4)


def test_step(run_folder, capsys):
    code, figures, _ = post(run_folder, "step", capsys=capsys)
    assert code == 0 and figures == {"step_mv": pytest.approx(100, rel=1e-4)}


def test_step_drift(run_folder, capsys):
    # 0.1 V in 1 us, then 1 mV/us to the end at 15 us: 0.3 us of that slope over the step read 0.5 us before the end
    t = np.linspace(0, 15e-6, 15001)
    out = np.where(t < 5e-6, 0.4, np.where(t < 6e-6, 0.4 + 1e5 * (t - 5e-6), 0.5 + 1e3 * (t - 6e-6)))
    write_table(run_folder / "tran.txt", "time", t, {"v(out)": out})
    code, figures, _ = post(run_folder, "step", ["--on", "5e-6", "--drift-span", "3e-7"], capsys=capsys)
    step = 0.1 + 1e3 * (15e-6 - 0.5e-6 - 6e-6)
    assert code == 0 and figures["drift_pct"] == pytest.approx(100 * 1e3 * 3e-7 / step, rel=1e-3)


def test_noise(run_folder, capsys):
    code, figures, _ = post(run_folder, "noise", capsys=capsys)
    assert code == 0 and figures["noise_uv"] == pytest.approx(NOISE_RMS * 1e6, rel=1e-5)


@pytest.mark.parametrize("levels", [(0.40, 0.43, 0.38, 0.44), (0.40, 0.46, 0.41, 0.44)])
def test_ook(run_folder, capsys, levels):
    ook_tran(run_folder / "tran.txt", levels)
    code, figures, _ = post(run_folder, "ook", capsys=capsys)
    assert code == 0
    assert figures["step_mv"] == pytest.approx(30, rel=1e-4)
    assert figures["noise_uv"] == pytest.approx(NOISE_RMS * 1e6, rel=1e-5)
    assert figures["snr_db"] == pytest.approx(20 * math.log10(30e-3 / NOISE_RMS), abs=1e-3)


def test_ook_falling_on_a_burst_fails(run_folder, capsys):
    ook_tran(run_folder / "tran.txt", (0.44, 0.40, 0.45, 0.41))
    code, figures, _ = post(run_folder, "ook", capsys=capsys)
    assert code != 0
    assert "snr_db" not in figures


def test_sensitivity(run_folder, capsys):
    code, figures, captured = post(run_folder, "sensitivity", capsys=capsys)
    assert code == 0
    assert figures["step_mv"] == pytest.approx(1.0, rel=1e-5)
    assert figures["sensitivity_dbm"] == pytest.approx(-42 + 10 * math.log10(math.sqrt(10) * NOISE_RMS / 1e-3), abs=1e-3)
    lines = captured.out.splitlines()
    before = lines[[line.startswith("sensitivity_dbm") for line in lines].index(True) - 1]
    assert "estimate" in before and " = " not in before


def test_tail_injection_helps(run_folder, capsys):
    code, figures, _ = post(run_folder, "tail_injection", capsys=capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert figures["drive_mv_with"] == pytest.approx(20, rel=1e-3)
    assert figures["drive_mv_without"] == pytest.approx(10, rel=1e-3)
    assert figures["detuning_db"] == pytest.approx(20 * math.log10(2), abs=1e-2)


def test_tail_injection_hurts(run_folder, capsys):
    argv = BENCHES["tail_injection"][0]
    swapped = ["--tran-with", "tran_without.txt", "--tran-without", "tran_with.txt"]
    post(run_folder, "tail_injection", capsys=capsys)
    code, figures, _ = post(run_folder, "tail_injection", argv + swapped, capsys=capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(-10 * math.log10(2), abs=1e-3)
    assert figures["detuning_db"] == pytest.approx(-20 * math.log10(2), abs=1e-2)


def test_probe_sensitivity(run_folder, capsys):
    code, figures, captured = post(run_folder, "probe_sensitivity", capsys=capsys)
    assert code == 0
    assert figures["rectified_mv"] / figures["probe_mv"] == pytest.approx(1.5, rel=1e-4)
    assert figures["probe_out_mv"] == pytest.approx(PROBE_OUTPUT * 1e3, rel=1e-4)
    assert figures["step_mv"] == pytest.approx(1.5 * PROBE_OUTPUT * 1e3, rel=1e-4)
    assert figures["sensitivity_dbm"] == pytest.approx(-42 + 10 * math.log10(math.sqrt(10) * NOISE_RMS / (1.5 * PROBE_OUTPUT)), abs=1e-3)
    lines = captured.out.splitlines()
    before = lines[[line.startswith("sensitivity_dbm") for line in lines].index(True) - 1]
    assert before.startswith("estimate: ") and " = " not in before


def test_probe_sensitivity_swapped_sign(run_folder, capsys):
    rf_run(run_folder / "rf.txt", -1.5, 0.01)
    code, figures, captured = post(run_folder, "probe_sensitivity", capsys=capsys)
    assert code == 1 and not figures and "against" in captured.err


def test_probe_sensitivity_reads_a_minus_b(run_folder, capsys):
    post(run_folder, "probe_sensitivity", capsys=capsys)
    swapped = ["--a", "v(b)", "--b", "v(a)"]
    code, figures, captured = post(run_folder, "probe_sensitivity", PROBE_TIMING + swapped, capsys=capsys)
    assert code == 0 and figures["step_mv"] == pytest.approx(1.5 * PROBE_OUTPUT * 1e3, rel=1e-4)
    code, figures, captured = post(run_folder, "probe_sensitivity", PROBE_TIMING + ["--a", "v(a)", "--b", "v(out)"], capsys=capsys)
    assert code == 0 and figures["step_mv"] != pytest.approx(1.5 * PROBE_OUTPUT * 1e3, rel=1e-2)


@pytest.mark.parametrize("shares, gain", [((3.0, 1.5), 10 * math.log10(2)), ((1.5, 3.0), -10 * math.log10(2))])
def test_probe_tail_injection(run_folder, capsys, shares, gain):
    drives = {3.0: 0.02, 1.5: 0.01}
    for case, share in zip(("with", "without"), shares):
        rf_run(run_folder / f"rf_{case}.txt", share, drives[share])
    code, figures, _ = post(run_folder, "probe_tail_injection", capsys=capsys)
    assert code == 0
    assert figures["step_mv_with"] == pytest.approx(shares[0] * PROBE_OUTPUT * 1e3, rel=1e-4)
    assert figures["step_mv_without"] == pytest.approx(shares[1] * PROBE_OUTPUT * 1e3, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["detuning_db"] == pytest.approx(2 * gain, abs=1e-2)


def test_offset(run_folder, capsys):
    code, figures, _ = post(run_folder, "offset", capsys=capsys)
    assert code == 0 and figures["offset_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("vdd", [None, "", "1.8V", "nan"])
def test_offset_needs_supply(run_folder, capsys, monkeypatch, vdd):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    code, figures, captured = post(run_folder, "offset", capsys=capsys)
    assert code == 1 and not figures and "SIGNOFF_VDD" in captured.err


def test_offset_near_rail(run_folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.44")
    code, figures, captured = post(run_folder, "offset", capsys=capsys)
    assert code == 1 and not figures and "rail" in captured.err


def test_loop(run_folder, capsys):
    code, figures, _ = post(run_folder, "loop", capsys=capsys)
    assert code == 0
    assert figures["phase_margin_deg"] == pytest.approx(TWO_POLE_MARGIN, abs=1.0)
    assert figures["crossover_hz"] == pytest.approx(TWO_POLE_CROSSOVER, rel=1e-2)


def test_no_run_folder(run_folder, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    code, _, captured = post(run_folder, "noise", capsys=capsys)
    assert code == 1 and "SIGNOFF_DIR" in captured.err


# FAULTY FILES
def change_field(text, value):
    lines = text.splitlines()
    fields = lines[5].split()
    fields[1] = value
    lines[5] = " ".join(fields)
    return "\n".join(lines) + "\n"


def drop_field(text):
    lines = text.splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    return "\n".join(lines) + "\n"


def swap_rows(text):
    lines = text.splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    return "\n".join(lines) + "\n"


def rename_first(text):
    lines = text.splitlines()
    names = lines[0].split()
    names[1] = "v(other)"
    lines[0] = " " + " ".join(names)
    return "\n".join(lines) + "\n"


def truncate(text):
    lines = text.splitlines()
    return "\n".join(lines[: int(len(lines) * 0.4)]) + "\n"


FAULTS = {
    "missing": None,
    "empty": lambda text: "",
    "header only": lambda text: text.splitlines()[0] + "\n",
    "garbled": lambda text: change_field(text, "4.1e-0l"),
    "nan": lambda text: change_field(text, "nan"),
    "short row": drop_field,
    "backwards": swap_rows,
    "missing column": rename_first,
    "short span": truncate,
}

CASES = [
    (bench, name, fault)
    for bench, (_, files) in BENCHES.items()
    for name in files
    for fault in FAULTS
    if not (bench == "offset" and fault == "short span")  # the offset window follows the end of the run
]


@pytest.mark.parametrize("bench, name, fault", CASES)
def test_faulty_file_fails(run_folder, capsys, bench, name, fault):
    for each, write in BENCHES[bench][1].items():
        write(run_folder / each)
    if FAULTS[fault] is None:
        (run_folder / name).unlink()
    else:
        (run_folder / name).write_text(FAULTS[fault]((run_folder / name).read_text()))
    code, figures, captured = post(run_folder, bench, capsys=capsys, make=False)
    assert code == 1 and not figures
    assert captured.err.startswith(f"post {bench}: ")
    if fault != "short span":
        assert name in captured.err


# COMMAND LINE
def test_module_entry(run_folder):
    burst_tran(run_folder / "tran.txt")
    command = [sys.executable, "-m", "measure.post", "burst", "--on", "5e-6", "--off", "15e-6"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "rise_us = " in done.stdout

    (run_folder / "tran.txt").unlink()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "file not found" in done.stderr and " = " not in done.stdout


# NAMED COLUMNS
def renamed(folder, name, old, new):
    path = folder / name
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def test_offset_named_vbase(run_folder, capsys):
    post(run_folder, "offset", capsys=capsys)
    renamed(run_folder, "tran.txt", "v(vbase)", "v(xdut.vbase)")
    code, figures, _ = post(run_folder, "offset", ["--vbase", "v(xdut.vbase)"], capsys=capsys)
    assert code == 0 and figures["offset_mv"] == pytest.approx(3.0, abs=1e-6)
    code, figures, captured = post(run_folder, "offset", capsys=capsys)
    assert code == 1 and not figures and "v(vbase)" in captured.err


def test_tail_injection_named_columns(run_folder, capsys):
    argv = BENCHES["tail_injection"][0]
    post(run_folder, "tail_injection", capsys=capsys)
    names = []
    for case in ("with", "without"):
        for node, column in (("out", f"v(out_{case})"), ("inp", f"v(x{case}.inp)"), ("inn", f"v(x{case}.inn)")):
            renamed(run_folder, f"tran_{case}.txt", f"v({node})", column)
            names += [f"--{node}-{case}", column]
    code, figures, _ = post(run_folder, "tail_injection", argv + names, capsys=capsys)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert figures["detuning_db"] == pytest.approx(20 * math.log10(2), abs=1e-2)

    # the two files' outputs read crosswise must reverse the sign
    swap = ["--tran-with", "tran_without.txt", "--tran-without", "tran_with.txt",
            "--out-with", "v(out_without)", "--inp-with", "v(xwithout.inp)", "--inn-with", "v(xwithout.inn)",
            "--out-without", "v(out_with)", "--inp-without", "v(xwith.inp)", "--inn-without", "v(xwith.inn)"]
    code, figures, _ = post(run_folder, "tail_injection", argv + swap, capsys=capsys)
    assert code == 0 and figures["gain_db"] == pytest.approx(-10 * math.log10(2), abs=1e-3)
