# Model bench helpers and the real-number model

import math
import os
import subprocess
import sys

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
    degeneration, rms = model_bench.fit_degeneration(points, 10.0, math.inf)
    assert degeneration == pytest.approx(2.5, rel=1e-3)
    assert rms < 1e-3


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
    assert found["driver_compression_db"] + found["output_compression_db"] == pytest.approx(1.0, abs=0.02)
    assert 5.0 < found["op1db_dbm"] < 12.0
