import argparse
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError, exit_status, read_toml

ROOT = Path(__file__).resolve().parents[1]
KIT_CONSTANTS = "sky130A/libs.tech/combined/continuous/models_global.spice"
MOS_STEP = 1e-3      # V of delvto
RESISTOR_STEP = 0.01  # share of the resistance
LINEARITY = 0.2      # largest allowed mismatch between the two signs of a step, as a share
FLOOR = 1e-6         # V; smaller shifts are the operating point's own noise and are not checked
FIGURE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


@dataclass
class Device:
    group: str
    cell: str
    instance: str
    model: str
    width: float  # um
    length: float  # um
    path: str     # ngspice instance path of the primitive

    @property
    def is_resistor(self):
        return self.model.endswith("res_high_po")

    @property
    def parameter(self):
        return f"@{self.path}[resistance]" if self.is_resistor else f"@{self.path}[delvto]"


# STEP OUTPUT
def parse_figures(text, source):
    """Every "name = number" line of a log; a number that is not finite is refused."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise MeasureError(f"{source}: {name} = {value} is not a finite number")
        figures[name] = number
    return figures


# KIT MISMATCH
def kit_constants(text):
    """Matching constants of the kit's global model file, by name."""
    constants = {}
    for match in re.finditer(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text):
        constants[match[1]] = float(match[2])
    return constants


def read_kit_constants():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's matching constants cannot be read")
    path = Path(root) / KIT_CONSTANTS
    if not path.is_file():
        raise MeasureError(f"{path}: the kit's model file is missing")
    return kit_constants(path.read_text(errors="replace"))


def mismatch_sigma(model, width, length, constants):
    """One device's sigma: threshold in V for a transistor, relative sheet resistance for res_high_po.

    The kit scales nfet_01v8's threshold mismatch by a small geometry factor, which is kept here.
    """
    area = width * length
    if not area > 0:
        raise MeasureError(f"{model}: area {width} x {length} um is not positive")
    kind = model.removeprefix("sky130_fd_pr__")
    key = {"res_high_po": "sw_mm_sky130_fd_pr__res_high_po"}.get(kind, f"sw_mm_vth0_sky130_fd_pr__{kind}")
    if key not in constants:
        raise MeasureError(f"{model}: no matching constant {key} in the kit")
    sigma = constants[key] / math.sqrt(area)
    if kind == "nfet_01v8":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
    return sigma


# NETLIST
def subcircuits(text):
    """Instances of each subcircuit: name, model and parameters, from a SPICE netlist."""
    cells, current = {}, None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = {}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            model = next((word for word in words if word.lower().startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            parameters = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line.split(model, 1)[1]))
            cells[current][words[0]] = (model.lower(), {name.lower(): value for name, value in parameters.items()})
    return cells


def number(text, what):
    try:
        return float(text.strip("'"))
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is not a number") from None


def devices(config, cells):
    """The devices of every group, with their sizes, in the order of the configuration."""
    found = []
    for group in config["group"]:
        cell = group["cell"].lower()
        if cell not in cells:
            raise MeasureError(f"group {group['name']}: no cell {group['cell']} in the netlist")
        prefix = config["paths"][group["cell"]]
        members = [name for name in cells[cell] if any(fnmatch.fnmatchcase(name.lower(), pattern.lower()) for pattern in group["instances"])]
        if not members:
            raise MeasureError(f"group {group['name']}: no instance of {group['cell']} matches {group['instances']}")
        for name in members:
            model, parameters = cells[cell][name]
            for key in ("w", "l"):
                if key not in parameters:
                    raise MeasureError(f"{group['cell']}.{name}: no {key.upper()}")
            if number(parameters.get("mult", "1"), name) != 1 or number(parameters.get("m", "1"), name) != 1:
                raise MeasureError(f"{group['cell']}.{name}: m or mult is not 1")
            kind = model.removeprefix("sky130_fd_pr__")
            inner = "rbody" if kind == "res_high_po" else f"m{model}"
            path = f"{'r' if kind == 'res_high_po' else 'm'}.{prefix}.{name.lower()}.{inner}"
            found.append(Device(group["name"], group["cell"], name, model,
                                number(parameters["w"], name), number(parameters["l"], name), path))
    return found


def unbudgeted(config, cells, chosen):
    """Instances of the grouped cells that no group takes, so that a new device is seen."""
    taken = {(device.cell.lower(), device.instance) for device in chosen}
    left = []
    for cell in sorted({group["cell"] for group in config["group"]}):
        for name, (model, _) in cells[cell.lower()].items():
            kind = model.removeprefix("sky130_fd_pr__")
            if kind.startswith(("nfet", "pfet", "res")) and (cell.lower(), name) not in taken:
                left.append(f"{cell}.{name}")
    return left


# DECK
def control(devices_list):
    """Control lines: the nominal point, then each device stepped up and down and restored."""
    lines = ["op", "let offset = v(out) - v(vref)", 'echo "nominal_v = $&offset"']
    for index, device in enumerate(devices_list):
        parameter = device.parameter
        # spaces around the operators, because ngspice reads $value-0.001 as one variable name
        if device.is_resistor:
            up, down = f" * {1 + RESISTOR_STEP}", f" * {1 - RESISTOR_STEP}"
        else:
            up, down = f" + {MOS_STEP}", f" - {MOS_STEP}"
        lines += [
            f"let value = {parameter}",
            'set value = "$&value"',
            f"let stepped = $value{up}",
            f"alter {parameter} = $&stepped",
            "op",
            "let offset = v(out) - v(vref)",
            f'echo "up_{index} = $&offset"',
            f"let stepped = $value{down}",
            f"alter {parameter} = $&stepped",
            "op",
            "let offset = v(out) - v(vref)",
            f'echo "down_{index} = $&offset"',
            f"alter {parameter} = $value",
        ]
    lines += ["op", "let offset = v(out) - v(vref)", 'echo "restored_v = $&offset"']
    return lines


def deck(bench_text, root, header, netlist, devices_list):
    """The bench deck with the header and cells of this corner and the generated control section."""
    body = bench_text.replace("$ROOT", str(root))
    lines = body.splitlines()
    if not lines or "* STEPS" not in body:
        raise MeasureError("offset budget deck: no '* STEPS' line to take the control section")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.strip() == "* STEPS":
            out += control(devices_list)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# FIGURES
def shifts(figures, count):
    """Output shift per unit step of each device, from the up and down runs, and the check of each."""
    for name in ("nominal_v", "restored_v"):
        if name not in figures:
            raise MeasureError(f"{name} was not printed")
    if abs(figures["restored_v"] - figures["nominal_v"]) > 1e-6:
        raise MeasureError(
            f"the output did not return after the steps ({figures['nominal_v']:.6g} V, then {figures['restored_v']:.6g} V)"
        )
    result = []
    for index in range(count):
        try:
            up = figures[f"up_{index}"] - figures["nominal_v"]
            down = figures[f"down_{index}"] - figures["nominal_v"]
        except KeyError:
            raise MeasureError(f"device {index} has no output for one of its steps") from None
        result.append((up - down) / 2)
        if max(abs(up), abs(down)) < FLOOR:
            continue
        if up * down >= 0:
            raise MeasureError(f"device {index} moves the output the same way for both signs ({up:.3g}, {down:.3g} V)")
        if abs(abs(up) - abs(down)) > LINEARITY * max(abs(up), abs(down)):
            raise MeasureError(f"device {index} is not linear over the step ({up:.3g}, {down:.3g} V)")
    return result


def budget(devices_list, per_step, constants):
    """Each device's output sigma, and each group's and the total, summed in quadrature, in volts."""
    rows, groups = [], {}
    for device, shift in zip(devices_list, per_step):
        sigma = mismatch_sigma(device.model, device.width, device.length, constants)
        unit = RESISTOR_STEP if device.is_resistor else MOS_STEP
        contribution = shift / unit * sigma
        rows.append({"group": device.group, "cell": device.cell, "instance": device.instance, "model": device.model,
                     "w": device.width, "l": device.length, "sigma": sigma, "shift_per_step": shift,
                     "step": unit, "output_sigma": abs(contribution)})
        groups[device.group] = groups.get(device.group, 0.0) + contribution ** 2
    group_sigma = {name: math.sqrt(total) for name, total in groups.items()}
    return rows, group_sigma, math.sqrt(sum(groups.values()))


def check_signs(config, devices_list, per_step):
    """The configured devices must move the output the stated way, or the step is not reaching them."""
    for check in config.get("sign", []):
        matches = [shift for device, shift in zip(devices_list, per_step)
                   if device.cell == check["cell"] and device.instance.lower() == check["instance"].lower()]
        if len(matches) != 1:
            raise MeasureError(f"sign check: {check['cell']}.{check['instance']} is not a budgeted device")
        shift = matches[0]
        wanted = {"rises": 1, "falls": -1}[check["output"]]
        if not shift * wanted > 0:
            raise MeasureError(
                f"sign check: out - vref should {check['output'][:-1]} when {check['instance']} steps up, it moved {shift * 1e3:+.4g} mV"
            )


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def read_config(path):
    path = Path(path)
    config = read_toml(path, "no offset budget configuration")
    for key in ("deck", "paths", "group"):
        if key not in config:
            raise MeasureError(f"{path}: no '{key}'")
    return config


def simulate(args):
    config = read_config(args.config)
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    for name, value in environment.items():
        if not value:
            raise MeasureError(f"SIGNOFF_{name} is not set; run this through signoff sim")
    folder = Path(environment["DIR"])
    cells = subcircuits(Path(environment["NETLIST"]).read_text(errors="replace"))
    chosen = devices(config, cells)
    constants = read_kit_constants()

    bench = ROOT / config["deck"]
    if not bench.is_file():
        raise MeasureError(f"{bench}: no deck")
    text = deck(bench.read_text(), ROOT, environment["HEADER"], environment["NETLIST"], chosen)
    (folder / "run.sp").write_text(text)
    try:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=args.timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice did not finish within {args.timeout} s") from None
    output = process.stdout + process.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
    if process.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed: {'; '.join(errors[:3]) or f'exit status {process.returncode}'}")

    per_step = shifts(parse_figures(output, folder / "run.log"), len(chosen))
    check_signs(config, chosen, per_step)
    rows, group_sigma, total = budget(chosen, per_step, constants)
    (folder / "budget.json").write_text(json.dumps(
        {"devices": rows, "groups": group_sigma, "total": total, "unbudgeted": unbudgeted(config, cells, chosen)}, indent=1) + "\n")
    for name, sigma in group_sigma.items():
        print(f"group_{slug(name)}_mv = {sigma * 1e3:.6g}")
    print(f"budget_total_mv = {total * 1e3:.6g}")


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m measure.offset_budget", description="Output offset budget from delvto and resistor steps.")
    actions = command.add_subparsers(dest="action", required=True)
    run = actions.add_parser("simulate", help="run the steps in SIGNOFF_DIR (a command bench of signoff)")
    run.add_argument("config")
    run.add_argument("--timeout", type=float, default=1200)
    args = command.parse_args(argv)
    return exit_status("offset budget", lambda: simulate(args))


if __name__ == "__main__":
    sys.exit(main())
