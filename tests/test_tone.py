# Gain of the calibration tone

import math

import numpy as np
import pytest

from conftest import figures, run_tool, uneven_time, write_wrdata

F0 = 2.4e9
W = 2 * math.pi * F0


def tone(folder, name="calibration.dat", pout_dbm=-8.0, columns=None):
    """Twenty periods at half amplitude, then twenty at the amplitude of pout_dbm."""
    time = 1e-6 + uneven_time(40 / F0, 40 * 100, seed=21)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (pout_dbm / 10))
    load = np.where(time < 1e-6 + 20 / F0, 0.5, 1.0) * amplitude * np.cos(W * time + 0.4)
    table = {"time": time, "v_load": load, "i_output": np.full_like(time, 10e-3)}
    if columns is not None:
        table = {key: table[key] for key in columns}
    return write_wrdata(folder / name, table)


def test_gain_from_last_periods(tmp_path):
    tone(tmp_path)
    result = run_tool("tone.py", env={"SIGNOFF_DIR": str(tmp_path)})
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(17.0, abs=0.01)


def test_input_power_is_subtracted(tmp_path):
    path = tone(tmp_path, name="other.dat")
    result = run_tool("tone.py", str(path), "--pin-dbm", "-20")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_db"] == pytest.approx(12.0, abs=0.01)


def test_fails_on_window_longer_than_run(tmp_path):
    path = tone(tmp_path)
    result = run_tool("tone.py", str(path), "--periods", "41")
    assert result.returncode != 0
    assert "does not fit" in result.stderr
    assert "gain_db" not in result.stdout


def test_fails_on_missing_file(tmp_path):
    result = run_tool("tone.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_fails_on_missing_column(tmp_path):
    path = tone(tmp_path, columns=("time", "i_output"))
    result = run_tool("tone.py", str(path))
    assert result.returncode != 0
    assert "no column v_load" in result.stderr


def test_fails_on_garbled_header(tmp_path):
    path = tone(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    result = run_tool("tone.py", str(path))
    assert result.returncode != 0
    assert "vector names" in result.stderr


def test_named_file_and_figure(tmp_path):
    tone(tmp_path, name="tone_1ps.dat", pout_dbm=-6.0)
    result = run_tool("tone.py", "--file", "tone_1ps.dat", "--name", "gain_1ps_db",
                      env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["gain_1ps_db"] == pytest.approx(19.0, abs=0.01)
    assert "gain_db" not in found
