# Transition post script on a synthetic gain step

import math

import numpy as np
import pytest

from conftest import figures, run_tool, uneven_time, write_wrdata

F0 = 2.4e9
W = 2 * math.pi * F0
FALL, RISE, STOP = 150e-9, 550e-9, 950e-9
STEP = 10 ** (-10 / 20)
TAU = 30e-9


def record(folder, tau=TAU, glitch=0.0, rises=True, name="transition.dat"):
    """A 10 dB step at each GAIN edge that settles with tau, and Iq with a carrier ripple and a glitch after each edge."""
    time = uneven_time(STOP, int(STOP * F0) * 40, seed=5)
    gain = np.where((time >= FALL) & (time < RISE), 0.0, 1.2) if rises else np.where(time >= FALL, 0.0, 1.2)
    target = np.where((time >= FALL) & (time < RISE), STEP, 1.0) if rises else np.where(time >= FALL, STEP, 1.0)
    amplitude = np.ones_like(time)
    for edge, before, after in ((FALL, 1.0, STEP), (RISE, STEP, 1.0)):
        late = time >= edge
        amplitude[late] = after + (before - after) * np.exp(-(time[late] - edge) / tau)
    amplitude = np.where(rises, amplitude, target)
    iq = 10e-3 + 1e-3 * np.sin(W * time)
    for edge in (FALL, RISE):
        iq += glitch * 10e-3 * np.exp(-np.clip(time - edge, 0, None) / 5e-9) * (time >= edge)
    columns = {"time": time, "v_load": 0.1 * amplitude * np.sin(W * time), "iq": iq, "v_gain": gain}
    return write_wrdata(folder / name, columns)


def test_settled_step(tmp_path):
    record(tmp_path)
    result = run_tool("transition.py", env={"SIGNOFF_DIR": str(tmp_path)})
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # Window of 4 periods from 200 ns on, so the largest error is at its first window
    expected = max(abs(20 * math.log10((STEP + (1 - STEP) * math.exp(-200e-9 / TAU)) / STEP)),
                   abs(20 * math.log10(1 + (STEP - 1) * math.exp(-200e-9 / TAU))))
    assert found["envelope_error_db"] == pytest.approx(expected, abs=2e-3)
    assert found["gain_step_tone_db"] == pytest.approx(10.0, abs=0.01)
    assert found["iq_peak_shift_pct"] < 0.01


def test_slow_envelope_and_iq_glitch(tmp_path):
    record(tmp_path, tau=80e-9, glitch=0.03)
    result = run_tool("transition.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["envelope_error_db"] > 0.2
    assert 2.5 < found["iq_peak_shift_pct"] < 3.0


def test_fails_without_both_edges(tmp_path):
    path = record(tmp_path, rises=False)
    result = run_tool("transition.py", str(path))
    assert result.returncode != 0
    assert "expected GAIN to fall and then rise" in result.stderr
    assert "envelope_error_db" not in result.stdout


def test_fails_on_missing_file(tmp_path):
    result = run_tool("transition.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "no such file" in result.stderr
