import math
from pathlib import Path

import pytest

from measure import MeasureError
from measure.offset_budget import Device, budget, check_signs, control, deck, devices, kit_constants, mismatch_sigma, parse_figures, shifts, subcircuits, unbudgeted

CASES = Path(__file__).resolve().parent / "cases"
CONSTANTS = {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3, "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3,
             "sw_mm_sky130_fd_pr__res_high_po": 2.06e-2}
CONFIG = {
    "paths": {"rectifier_core": "xdut.xbody.xcore", "opamp": "xdut.xbody.xamp"},
    "group": [{"name": "main pairs", "cell": "rectifier_core", "instances": ["XMA1", "XMA2*"]},
              {"name": "RL", "cell": "rectifier_core", "instances": ["XRLA"]},
              {"name": "op-amp input pair", "cell": "opamp", "instances": ["XM1", "XM2"]}],
}


def cells():
    return subcircuits((CASES / "budget_cells.spice").read_text())


def test_kit_constants_are_read():
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ; poly\n"
    assert kit_constants(text) == {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3, "sw_mm_sky130_fd_pr__res_high_po": 2.06e-2}


def test_pelgrom_sigma():
    assert mismatch_sigma("sky130_fd_pr__pfet_01v8", 8, 8, CONSTANTS) == pytest.approx(5.856e-3 / 8)
    assert mismatch_sigma("sky130_fd_pr__pfet_01v8", 2, 8, CONSTANTS) == pytest.approx(5.856e-3 / 4)
    assert mismatch_sigma("sky130_fd_pr__res_high_po", 0.35, 1210, CONSTANTS) == pytest.approx(2.06e-2 / math.sqrt(0.35 * 1210))
    # nfet_01v8 carries the kit's geometry factor, near 1.08 at 5/1
    factor = (0.008 * 8 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 5 + 0.999)
    assert mismatch_sigma("sky130_fd_pr__nfet_01v8", 5, 1, CONSTANTS) == pytest.approx(3.356e-3 / math.sqrt(5) * factor)


def test_unknown_device_fails():
    with pytest.raises(MeasureError, match="no matching constant"):
        mismatch_sigma("sky130_fd_pr__nfet_01v8_lvt", 5, 1, CONSTANTS)


def test_groups_take_their_instances_with_sizes_and_paths():
    found = devices(CONFIG, cells())
    assert [device.instance for device in found] == ["XMA1", "XMA2a", "XMA2b", "XRLA", "XM1", "XM2"]
    first = found[0]
    assert (first.width, first.length) == (5.0, 1.0)
    assert first.parameter == "@m.xdut.xbody.xcore.xma1.msky130_fd_pr__nfet_01v8[delvto]"
    assert found[3].parameter == "@r.xdut.xbody.xcore.xrla.rbody[resistance]"


def test_left_out_devices_are_listed():
    found = devices(CONFIG, cells())
    assert unbudgeted(CONFIG, cells(), found) == ["opamp.XM5", "rectifier_core.XMLA0"]


def test_empty_group_fails():
    config = {"paths": CONFIG["paths"], "group": [{"name": "tails", "cell": "rectifier_core", "instances": ["XMA5"]}]}
    with pytest.raises(MeasureError, match="no instance"):
        devices(config, cells())


def test_missing_cell_fails():
    config = {"paths": {"bias": "xdut.xbody.xbias"}, "group": [{"name": "bias", "cell": "bias", "instances": ["XMN0"]}]}
    with pytest.raises(MeasureError, match="no cell"):
        devices(config, cells())


def test_control_steps_and_restores_each_device():
    lines = control(devices(CONFIG, cells())[:1])
    text = "\n".join(lines)
    assert "let stepped = $value + 0.001" in text
    assert "let stepped = $value - 0.001" in text
    assert text.count("alter @m.xdut.xbody.xcore.xma1.msky130_fd_pr__nfet_01v8[delvto]") == 3
    assert lines[-1] == 'echo "restored_v = $&offset"'


def test_deck_needs_its_marker():
    with pytest.raises(MeasureError, match="STEPS"):
        deck("title\n.control\n.endc\n.end\n", Path("/r"), "h.spice", "n.spice", [])
    text = deck("title\n.include $ROOT/x.spice\n.control\n* STEPS\n.endc\n.end\n", Path("/r"), "h.spice", "n.spice", [])
    assert ".include /r/x.spice" in text and text.splitlines()[1] == ".include h.spice"


def figures(pairs, nominal=0.01, restored=0.01):
    result = {"nominal_v": nominal, "restored_v": restored}
    for index, (up, down) in enumerate(pairs):
        result[f"up_{index}"] = nominal + up
        result[f"down_{index}"] = nominal + down
    return result


def test_shift_per_step_is_half_the_swing():
    assert shifts(figures([(-9e-3, 9.2e-3), (3e-3, -3e-3)]), 2) == pytest.approx([-9.1e-3, 3e-3])


def test_same_sign_both_ways_fails():
    with pytest.raises(MeasureError, match="same way"):
        shifts(figures([(2e-3, 1e-3)]), 1)


def test_nonlinear_step_fails():
    with pytest.raises(MeasureError, match="not linear"):
        shifts(figures([(4e-3, -2e-3)]), 1)


def test_output_not_restored_fails():
    with pytest.raises(MeasureError, match="did not return"):
        shifts(figures([(1e-3, -1e-3)], restored=0.011), 1)


def test_missing_step_fails():
    data = figures([(1e-3, -1e-3)])
    del data["down_0"]
    with pytest.raises(MeasureError, match="no output"):
        shifts(data, 1)


def test_budget_sums_in_quadrature():
    pair = [Device("pairs", "rectifier_core", f"X{k}", "sky130_fd_pr__pfet_01v8", 2, 8, "m.x") for k in range(2)]
    resistor = [Device("R", "rectifier_core", "XR", "sky130_fd_pr__res_high_po", 1, 1, "r.x")]
    sigma = 5.856e-3 / 4
    rows, groups, total = budget(pair + resistor, [3e-3, -4e-3, 2e-3], CONSTANTS)
    assert groups["pairs"] == pytest.approx(sigma / 1e-3 * 5e-3)
    assert groups["R"] == pytest.approx(2e-3 / 0.01 * 2.06e-2)
    assert total == pytest.approx(math.hypot(groups["pairs"], groups["R"]))
    assert rows[1]["output_sigma"] == pytest.approx(4 * sigma)


def test_sign_check_in_both_directions():
    found = [Device("main pairs", "rectifier_core", "XMA1", "sky130_fd_pr__nfet_01v8", 5, 1, "m.x"),
             Device("replica pairs", "rectifier_core", "XMC1", "sky130_fd_pr__nfet_01v8", 5, 1, "m.y")]
    config = {"sign": [{"cell": "rectifier_core", "instance": "XMA1", "output": "falls"},
                       {"cell": "rectifier_core", "instance": "XMC1", "output": "rises"}]}
    check_signs(config, found, [-9e-3, 9e-3])
    with pytest.raises(MeasureError, match="should fall"):
        check_signs(config, found, [9e-3, 9e-3])
    with pytest.raises(MeasureError, match="should rise"):
        check_signs(config, found, [-9e-3, -9e-3])


def test_figures_are_read_from_name_equals_number_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nstep_mv = 290.86\n  noise_uv = 1.5e2\nvsupply#branch  -1e-5\n"
    assert parse_figures(text, "log") == {"step_mv": 290.86, "noise_uv": 150.0}


def test_non_finite_figure_fails():
    with pytest.raises(MeasureError, match="not a finite"):
        parse_figures("step_mv = nan\n", "log")
