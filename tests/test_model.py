# Model bench helpers and the real-number model

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, figures

sys.path.insert(0, os.path.join(ROOT, "model"))

import model_bench  # noqa: E402


def test_clipping_is_linear_at_small_swing():
    fundamental, mean = model_bench.clipped_current(0.01, 10.0, 2.0)
    assert fundamental == pytest.approx(0.01, rel=1e-4)
    assert mean == pytest.approx(10.0, rel=1e-6)


def test_clipping_approaches_a_hard_clip_with_strong_degeneration():
    # A stage clipped hard at zero reaches 1 dB of compression at a swing of 1.50 Iq.
    fundamental, _ = model_bench.clipped_current(15.0, 10.0, 2000.0)
    assert 20 * math.log10(15.0 / fundamental) == pytest.approx(1.0, abs=0.02)


def test_knee_limits_the_current():
    free, _ = model_bench.clipped_current(30.0, 10.0, 3.0)
    limited, _ = model_bench.clipped_current(30.0, 10.0, 3.0, top=2.0)
    assert limited < free


def test_degeneration_fit_recovers_its_ratio():
    points = [(swing, model_bench.clipped_current(swing, 10.0, 2.5)[0]) for swing in (10.0, 14.0, 18.0, 22.0)]
    degeneration, rms, worst = model_bench.fit_degeneration(points, 10.0, math.inf)
    assert degeneration == pytest.approx(2.5, rel=1e-3)
    assert rms < 1e-3
    assert worst < 1e-3


def test_degeneration_fit_reports_its_misfit():
    # Raise one step by 2%: the misfit shows in the residual and in the worst step
    points = [(swing, model_bench.clipped_current(swing, 10.0, 2.5)[0]) for swing in (10.0, 14.0, 18.0, 22.0)]
    points[0] = (points[0][0], points[0][1] * 1.02)
    _, rms, worst = model_bench.fit_degeneration(points, 10.0, math.inf)
    assert 0.5 < rms < 2.0
    assert rms < worst < 2.0


def test_tagged_refuses_a_broken_line():
    with pytest.raises(model_bench.BenchError):
        model_bench.tagged("iq_point 10 0 3 0.0061\niq_point 10 0 4\n", "iq_point", 4, "iq_code")
    with pytest.raises(model_bench.BenchError):
        model_bench.tagged("nothing here\n", "iq_point", 4, "iq_code")


def test_model_calibrates_and_finds_p1db(tmp_path):
    binary = tmp_path / "model.vvp"
    sources = [os.path.join(ROOT, path) for path in ("model/tiara_model.sv", "model/tiara_model_tb.sv", "rtl/cal_sar.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tiara_model_tb", "-o", str(binary), *sources],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures(run.stdout)
    assert found["fault"] == 0
    assert abs(found["iq_ma"] - 10.0) < 0.2
    assert found["iq_error_pct"] == pytest.approx(100 * (found["iq_ma"] / 10.0 - 1), abs=1e-3)
    assert found["driver_compression_db"] + found["output_compression_db"] == pytest.approx(1.0, abs=0.02)
    assert 5.0 < found["op1db_dbm"] < 12.0


DELAY_LOG = """edge = 7.505e-07
delay_point 1.49992 3.962
delay_point -1.50004 4.485
delay_point 0.399932 4.106
delay_point -0.400057 4.632
"""


def test_delays_take_the_slowest_decision():
    delays = model_bench.read_delays(DELAY_LOG)
    assert delays["cmp_delay_ns"] == pytest.approx(4.632)
    assert delays["cmp_delay_large_ns"] == pytest.approx(4.485)
    assert delays["cmp_delay_small_ns"] == pytest.approx(4.632)
    assert delays["cmp_delay_rise_ns"] == pytest.approx(4.106)
    assert delays["cmp_delay_fall_ns"] == pytest.approx(4.632)


def test_delays_refuse_a_missing_or_misordered_decision():
    lines = DELAY_LOG.splitlines()
    with pytest.raises(model_bench.BenchError):
        model_bench.read_delays("\n".join(lines[:-1]))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_delays("\n".join([lines[0], lines[2], lines[1], lines[3], lines[4]]))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_delays(DELAY_LOG.replace("4.632", "-1"))


def synthetic_iq_points(base, half):
    """Iq points as the iq_code deck takes them, from a known quadratic in DAC units."""
    points = [(10.0, 0, code) for code in range(64)]
    points += [(10.0, 1, code) for code in (0, 32, 63)]
    points += [(ibias, 0, code) for ibias in (8.0, 12.0) for code in (0, 32, 63)]
    rows = []
    for ibias, en, code in points:
        s = ibias / 10.0 * (base + code + (0.0 if en else half)) - base
        rows.append((ibias, en, code, 5.4 + 0.14 * s + 3e-5 * s * s))
    return rows


def test_iq_fit_recovers_the_base_cell_and_the_half_step():
    fit = model_bench.fit_iq(synthetic_iq_points(46.7, 0.47))
    assert fit["iq_base_units"] == pytest.approx(46.7, abs=0.06)
    assert fit["iq_half_units"] == pytest.approx(0.47, abs=0.002)
    assert fit["iq_lsb_ma"] == pytest.approx(0.14, rel=1e-3)
    assert fit["iq_fit_rms_pct"] < 0.01


def test_iq_fit_needs_both_enable_levels():
    points = [row for row in synthetic_iq_points(46.7, 0.5) if row[1] == 0]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_iq(points)


def test_search_code_keeps_iq_at_or_below_the_threshold():
    fit = model_bench.fit_iq(synthetic_iq_points(46.7, 0.5))
    for ibias in (8.0, 10.0, 12.0):
        code = model_bench.search_code(fit, ibias, 10.0)
        assert model_bench.fitted_iq(fit, ibias, code, True) < 10.0
        assert model_bench.fitted_iq(fit, ibias, code + 1, True) >= 10.0
    assert model_bench.search_code(fit, 8.0, 10.0) > model_bench.search_code(fit, 12.0, 10.0)


def driver_case(ibias, gain, scale, step_db=10.0):
    table = [(pin, scale * db) for pin, db in ((-26.0, 0.0), (-16.0, 0.05), (-12.0, 0.15), (-10.0, 0.27),
                                               (-8.0, 0.46), (-6.0, 0.8), (-4.0, 1.5))]
    return {"ibias_ua": ibias, "gain": gain, "gain_low": gain * 10 ** (-step_db / 20), "table": table}


def model_params(tmp_path, cases):
    figures = {
        "iq0_ma": 5.36, "iq_lsb_ma": 0.141, "iq_curve_ma": 3.3e-5, "iq_base_units": 46.7, "iq_half_units": 0.49,
        "threshold_ma": 10.0, "rsense_ohm": 11.98, "cmp_delay_ns": 4.6, "output_gm_ms": 65.6, "output_iq_ma": 9.97,
        "degeneration": 1.96, "collector_load_ohm": 96.2, "transfer_ohm": 63.6, "collector_v": 3.13, "knee_v": 0.84,
    }
    lines = model_bench.params_lines("tt", 27, figures, cases)
    (tmp_path / "tiara_params.svh").write_text("\n".join(lines) + "\n")
    binary = tmp_path / "model.vvp"
    sources = [os.path.join(ROOT, path) for path in ("model/tiara_model.sv", "model/tiara_model_tb.sv", "rtl/cal_sar.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-DTIARA_PARAMS", "-I", str(tmp_path), "-s", "tiara_model_tb",
                    "-o", str(binary), *sources], check=True, capture_output=True, text=True)
    return binary


def run_model(binary, *plusargs):
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


def test_model_interpolates_the_driver_between_ibias_runs(tmp_path):
    cases = [driver_case(8.0, 0.9, 2.0), driver_case(10.0, 1.0, 1.0), driver_case(12.0, 1.1, 0.5)]
    binary = model_params(tmp_path, cases)
    gains = {}
    for ibias in (8, 9, 10, 12):
        status, text = run_model(binary, f"+ibias_ua={ibias}")
        assert status == 0, text
        gains[ibias] = figures(text)["gain_db"]
    assert gains[10] - gains[8] == pytest.approx(20 * math.log10(1.0 / 0.9), abs=0.01)
    assert gains[12] - gains[10] == pytest.approx(20 * math.log10(1.1 / 1.0), abs=0.01)
    assert gains[8] < gains[9] < gains[10]


def test_model_gain_step_is_the_drivers(tmp_path):
    cases = [driver_case(8.0, 0.9, 2.0, 9.0), driver_case(10.0, 1.0, 1.0, 9.5), driver_case(12.0, 1.1, 0.5, 10.5)]
    binary = model_params(tmp_path, cases)
    status, text = run_model(binary, "+ibias_ua=10")
    assert status == 0, text
    assert figures(text)["gain_step_db"] == pytest.approx(9.5, abs=1e-3)
    status, text = run_model(binary, "+ibias_ua=11")
    assert status == 0, text
    low = 0.5 * (1.0 * 10 ** (-9.5 / 20) + 1.1 * 10 ** (-10.5 / 20))
    assert figures(text)["gain_step_db"] == pytest.approx(20 * math.log10(1.05 / low), abs=1e-3)


def test_model_refuses_an_ibias_without_block_runs(tmp_path):
    cases = [driver_case(8.0, 0.9, 2.0), driver_case(10.0, 1.0, 1.0), driver_case(12.0, 1.1, 0.5)]
    binary = model_params(tmp_path, cases)
    for ibias in ("7.5", "12.5"):
        status, text = run_model(binary, f"+ibias_ua={ibias}")
        assert status != 0
        assert "block runs from 8 to 12 uA" in text
        assert "op1db_dbm" not in text


def test_params_refuse_driver_cases_on_different_steps():
    cases = [driver_case(8.0, 0.9, 2.0), driver_case(10.0, 1.0, 1.0)]
    cases[1]["table"] = cases[1]["table"][:-1]
    figures_in = {"iq0_ma": 5.36, "iq_lsb_ma": 0.141, "iq_curve_ma": 3.3e-5, "iq_base_units": 46.7,
                  "iq_half_units": 0.49, "threshold_ma": 10.0, "rsense_ohm": 11.98, "cmp_delay_ns": 4.6}
    with pytest.raises(model_bench.BenchError):
        model_bench.params_lines("tt", 27, figures_in, cases)


def held_drive(growth):
    """A 60-period held step of the carrier whose amplitude grows by growth over its last ten periods."""
    f0 = model_bench.F0
    time = np.linspace(0.0, 60 / f0, 60 * 200 + 1)
    amplitude = 0.2 * (1 + growth * np.clip((time - 50 / f0) / (10 / f0), 0.0, 1.0))
    return time, amplitude * np.sin(2 * np.pi * f0 * time), {"step": 2, "pin": -4.0, "stop": 60 / f0}


def test_drive_settled_passes_a_steady_drive():
    time, drive, step = held_drive(0.0)
    assert model_bench.drive_settled(step, time, drive, "driver") < 1e-4


def test_drive_settled_refuses_a_drive_still_moving():
    time, drive, step = held_drive(0.02)
    with pytest.raises(model_bench.BenchError):
        model_bench.drive_settled(step, time, drive, "driver")
