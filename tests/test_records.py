from pathlib import Path

import pytest

from measure import MeasureError
from measure.records import CONVERGENCE_CASES, case_name, convergence_plan, convergence_table, crossings_table, srf_losses, srf_rows

CASES = Path(__file__).resolve().parent / "cases"
META = {"target": "convergence", "short": False, "commit": "abc1234", "subject": "Repairs", "changed": [], "started": "2026-01-01 00:00 UTC"}


def ok(name, figures, seconds=100.0):
    return {"name": name, "status": "ok", "message": "", "figures": figures, "seconds": seconds, "at": {}}


def convergence_results(ci_value, reference_value, candidate_value, trapezoidal_value=None, candidate_seconds=250.0):
    results = {}
    for pin, corner, fin in CONVERGENCE_CASES:
        results[case_name(pin, corner, fin, "ci")] = ok(case_name(pin, corner, fin, "ci"), {"step_mv": ci_value})
        results[case_name(pin, corner, fin, "reference")] = ok(case_name(pin, corner, fin, "reference"), {"step_mv": reference_value})
    name = case_name(-35, "tt", "3.3g", "candidate")
    results[name] = ok(name, {"step_mv": candidate_value}, seconds=candidate_seconds)
    name = case_name(-35, "tt", "3.3g", "trapezoidal")
    results[name] = ok(name, {"step_mv": reference_value if trapezoidal_value is None else trapezoidal_value})
    return results


def test_convergence_gives_error_and_correction():
    text = convergence_table(convergence_results(300.0, 322.5, 310.0), META)
    assert "-6.98" in text and "1.0750" in text
    assert "reads low (conservative) in 7 of the 7 cases" in text and "reads high" not in text
    assert "outside 3%" in text


def test_convergence_flags_a_setting_that_reads_high():
    text = convergence_table(convergence_results(330.0, 322.5, 320.0), META)
    assert "reads high" in text
    assert "within 3%, in 2.5 times CI's run time. It is not cheaper" in text


def test_convergence_takes_a_cheaper_candidate_within_3_percent():
    text = convergence_table(convergence_results(300.0, 322.5, 320.0, candidate_seconds=50.0), META)
    assert "within 3%, in 0.5 times CI's run time, so CI should take it" in text
    text = convergence_table(convergence_results(300.0, 322.5, 300.0, candidate_seconds=50.0), META)
    assert "outside 3%, in 0.5 times CI's run time. It is no closer than 3%, so CI keeps" in text
    assert "should take it" not in text and "not cheaper" not in text


def test_convergence_checks_the_reference_by_the_trapezoidal_run():
    assert "reads +0.00% from it, within 1%, so the reference is taken as converged" in convergence_table(convergence_results(300.0, 322.5, 310.0), META)
    text = convergence_table(convergence_results(300.0, 322.5, 310.0, trapezoidal_value=329.0), META)
    assert "reads +2.02% from it, outside 1%, so the reference is not shown converged" in text
    text = convergence_table(convergence_results(300.0, 322.5, 310.0, trapezoidal_value=316.0), META)
    assert "reads -2.02% from it, outside 1%" in text


def test_convergence_plan_sets_step_reltol_and_method():
    runs = {run.name: run for run in convergence_plan(False)}
    ci, reference = runs[case_name(-35, "ff_hot", "2.7g", "ci")], runs[case_name(-35, "ff_hot", "2.7g", "reference")]
    assert ci.at == {"fin": "2.7g", "pin": -35, "tmax": "15p"} and ci.corner == "ff_hot"
    assert reference.at == {"fin": "2.7g", "pin": -35, "tmax": "2p", "rtol": "1e-5"}
    assert runs[case_name(-35, "tt", "3.3g", "trapezoidal")].at["trap"] == 1
    assert case_name(-35, "ff_hot", "2.7g", "trapezoidal") not in runs
    assert len(runs) == 2 * len(CONVERGENCE_CASES) + 2


def test_convergence_lists_a_failed_run():
    results = convergence_results(300.0, 322.5, 315.0)
    name = case_name(-35, "ff_hot", "3.9g", "reference")
    results[name] = {"name": name, "status": "failed", "message": "ngspice: Error: timestep too small", "figures": {}, "at": {}}
    text = convergence_table(results, META)
    assert "failed" in text and "timestep too small" in text


def crossing_results(corner, sensitivity, step):
    figures = {
        f"{corner}_sensitivity_{fin}": {"sensitivity_dbm": sensitivity, "step_mv": 20.0, "noise_uv": 600.0} for fin in ("2.7g", "3.3g", "3.9g")
    }
    figures[f"{corner}_step"] = {"step_mv": step}
    figures[f"{corner}_burst"] = {"rise_us": 1.5, "fall_us": 1.6}
    figures[f"{corner}_loop"] = {"phase_margin_deg": 70.0}
    figures[f"{corner}_power"] = {"power_uw": 25.0}
    figures[f"{corner}_headroom"] = {"pair_margin_mv_m1": 150.0, "pair_margin_mv_m2": 90.0}
    return {name: ok(name, values) for name, values in figures.items()}


def test_crossings_list_misses_plainly():
    text = crossings_table(crossing_results("sf_cold", -41.5, 190.0), dict(META, target="crossings", short=True))
    assert "sensitivity, 2.7 GHz at sf_cold: -41.50 dBm, limit at most -42.0 dBm." in text
    assert "output_step, -35 dBm at sf_cold: 190.0 mV" in text
    assert "op-amp pair vds - vdsat, xm2 (plan's target) at sf_cold: 90.00 mV, limit at least 100 mV." in text
    assert "phase_margin at sf_cold" not in text


def test_crossings_all_met():
    results = crossing_results("sf_cold", -45.0, 240.0)
    results["sf_cold_headroom"]["figures"]["pair_margin_mv_m2"] = 120.0
    text = crossings_table(results, dict(META, target="crossings", short=True))
    assert "Every judged figure meets its limit." in text


def test_srf_sweep_rows_and_losses():
    rows = srf_rows_from_case()
    assert len(rows) == 3
    losses = srf_losses(rows)
    assert losses[0][0] == 20e9
    assert losses[1][3][2] == pytest.approx(20 * __import__("math").log10(3.09271 / 2.21464))
    assert losses[0][3][0] < 0


def srf_rows_from_case():
    return srf_rows(CASES / "balun_srf_run.log")


def test_srf_log_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no log"):
        srf_rows(tmp_path / "run.log")


def test_provenance_names_the_run_and_its_retries():
    from measure.records import provenance
    meta = dict(META, command="make records", retried=[{"started": "2026-01-01 01:00 UTC", "runs": ["a", "b"]}])
    text = provenance(meta)
    assert "``make records`` started 2026-01-01 00:00 UTC on commit abc1234" in text
    assert "2 runs that had failed ran again from 2026-01-01 01:00 UTC on the same state" in text
    assert "extracted layouts" in text
    assert "from the schematic" in provenance(dict(meta, target="offset-budget"))
    assert "uncommitted" not in text
    assert "uncommitted changes to cells/opamp.sch" in provenance(dict(META, changed=["cells/opamp.sch"]))
