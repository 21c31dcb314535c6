# Compression post script on a synthetic amplifier

import csv
import math

import numpy as np
import pytest

import compression
import schedule
from conftest import figures, run_tool, uneven_time, write_wrdata

F0 = 2.4e9
W = 2 * math.pi * F0
GAIN = 10 ** (17 / 20)
SATURATION = 1.0
EVEN = 0.05
FIRST, LAST, HELD = -30, -4, (-13, -9)
POINTS = 64
DRIVER_GAIN = 10 ** (4 / 20)
DRIVER_SATURATION = 0.6


def amplifier(drive):
    """A tanh compressor with a square term, so it has a known P1dB and a second harmonic."""
    out = SATURATION * np.tanh(GAIN * drive / SATURATION)
    return out + EVEN * out ** 2 / SATURATION


def reference(pin_dbm):
    """Fundamental and second harmonic amplitudes from a dense single period."""
    swing = schedule.emf_peak(pin_dbm) / 2
    phase = 2 * math.pi * np.arange(8192) / 8192
    out = amplifier(swing * np.sin(phase))
    first = 2 * abs(np.mean(out * np.exp(-1j * phase)))
    second = 2 * abs(np.mean(out * np.exp(-2j * phase)))
    return swing, first, second


def driver(drive):
    """The interstage voltage, a softer tanh compressor than the output."""
    return DRIVER_SATURATION * np.tanh(DRIVER_GAIN * drive / DRIVER_SATURATION)


def driver_gain(pin_dbm):
    swing = schedule.emf_peak(pin_dbm) / 2
    phase = 2 * math.pi * np.arange(8192) / 8192
    first = 2 * abs(np.mean(driver(swing * np.sin(phase)) * np.exp(-1j * phase)))
    return 20 * math.log10(first) - pin_dbm


def reference_gain(pin_dbm):
    swing, first, _ = reference(pin_dbm)
    return 20 * math.log10(first / swing)


def expected_p1db(pins):
    """P1dB by the stepped rule, from the dense reference."""
    gains = [reference_gain(pin) for pin in pins]
    pouts = [gain + pin for gain, pin in zip(gains, pins)]
    target = sum(gains[:3]) / 3 - 1
    for index in range(1, len(pins)):
        if gains[index] <= target < gains[index - 1]:
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return (pins[index - 1] + share * (pins[index] - pins[index - 1]),
                    pouts[index - 1] + share * (pouts[index] - pouts[index - 1]))
    raise AssertionError("the reference never compresses")


def build_case(folder, saturation=SATURATION, settle=0.2e-9, drift=0.01, peaks=(1.21, 1.37), cascode=(3.11, 2.95),
               drop=(), held=HELD, offset=0.0):
    """Write a schedule and a compression.dat for the synthetic amplifier."""
    global SATURATION
    prefix = str(folder / "compression")
    schedule.main(["--f0", str(F0), "--first-dbm", str(FIRST), "--last-dbm", str(LAST),
                   "--periods", "20", "--hold-dbm=" + ",".join(str(level) for level in held), "--hold-periods", "40",
                   "--out", prefix])
    with open(prefix + "_steps.csv") as stream:
        steps = list(csv.DictReader(stream.read().splitlines()[1:]))
    stops = np.array([float(step["stop_s"]) for step in steps])
    pins = np.array([float(step["pin_dbm"]) for step in steps])

    # Sample unevenly and look up the step of every sample
    time = uneven_time(stops[-1], int(round(stops[-1] * F0)) * POINTS, seed=11)
    index = np.minimum(np.searchsorted(stops, time, side="right"), len(steps) - 1)
    starts = np.concatenate([[0.0], stops[:-1]])
    swing = np.array([schedule.emf_peak(pin) / 2 for pin in pins])[index]

    saved, SATURATION = SATURATION, saturation
    v_load = amplifier(swing * np.sin(W * time))
    SATURATION = saved

    # Give each step its own supply power and settling currents
    p_supply = 0.050 + 0.0005 * index + 0.01 * np.sin(2 * W * time)
    settling = np.exp(-(time - starts[index]) / settle)
    i_output = 10e-3 * (1 + 0.01 * index - drift * settling) + 2e-3 * np.sin(W * time)
    i_driver = 5e-3 * (1 + 0.02 * index - 2 * drift * settling) + 1e-3 * np.sin(W * time)

    # Place peaks early in the P1dB step and larger ones in its neighbours
    ip1db, _ = expected_p1db(list(pins))
    at_p1db = int(np.argmax(pins >= ip1db))
    ripple = np.sin(W * time)
    columns = {
        "time": time,
        "v_load": v_load,
        "drive_offset_db": np.full_like(time, offset),
        "p_supply": p_supply,
        "i_output": i_output,
        "i_driver": i_driver,
        "v_drive": driver(swing * np.sin(W * time)),
        "vce_driver": 0.8 + 0.1 * ripple,
        "vce_output1": 0.7 + 0.1 * ripple,
        "vce_output2": 0.7 + 0.1 * ripple,
        "vcb_cascode1": 2.5 + 0.2 * ripple,
        "vcb_cascode2": 2.5 + 0.2 * ripple,
    }

    def place(name, step, value, share=0.25):
        inside = np.flatnonzero(index == step)
        columns[name][inside[int(share * len(inside))]] = value

    place("vce_driver", at_p1db, 1.05)
    place("vce_driver", at_p1db, -3.0, share=0.3)
    place("vce_output1", at_p1db, peaks[0])
    place("vce_output2", at_p1db, peaks[1], share=0.4)
    place("vcb_cascode1", at_p1db, cascode[0])
    place("vcb_cascode2", at_p1db, cascode[1], share=0.1)
    for name, value in (("vce_driver", 1.4), ("vce_output1", 1.49), ("vcb_cascode2", 3.45)):
        place(name, at_p1db - 1, value)
        place(name, at_p1db + 1, value)
    for name in drop:
        del columns[name]

    data = write_wrdata(folder / "compression.dat", columns)
    return str(data), prefix + "_steps.csv", list(pins), at_p1db


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    data, steps, pins, at_p1db = build_case(folder)
    result = run_tool("compression.py", steps, env={"SIGNOFF_DIR": str(folder)})
    print(result.stdout)
    return result, pins, at_p1db


def test_runs_from_signoff_dir(clean):
    result, _, _ = clean
    assert result.returncode == 0, result.stderr
    assert "step 1: pin -30.0 dBm" in result.stdout


def test_p1db_of_tanh_compressor(clean):
    result, pins, _ = clean
    found = figures(result.stdout)
    ip1db, op1db = expected_p1db(pins)
    assert found["ip1db_dbm"] == pytest.approx(ip1db, abs=0.02)
    assert found["op1db_dbm"] == pytest.approx(op1db, abs=0.02)
    assert found["gain_ss_db"] == pytest.approx(np.mean([reference_gain(pin) for pin in pins[:3]]), abs=0.01)
    assert found["gain_ss_db"] == pytest.approx(17.0, abs=0.05)

    # Check the stepped rule against the continuous curve
    low, high = -20.0, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if reference_gain(middle) > 16.0 else (low, middle)
    assert found["ip1db_dbm"] == pytest.approx(low, abs=0.1)


def test_drive_offset_moves_input_only(tmp_path, clean):
    plain, pins, _ = clean
    build_case(tmp_path, offset=10.0)
    result = run_tool("compression.py", str(tmp_path / "compression_steps.csv"), env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert "drive offset 10 dB above the schedule" in result.stdout
    shifted, found = figures(result.stdout), figures(plain.stdout)
    assert shifted["ip1db_dbm"] == pytest.approx(found["ip1db_dbm"] + 10.0, abs=1e-3)
    assert shifted["op1db_dbm"] == pytest.approx(found["op1db_dbm"], abs=1e-3)
    assert shifted["gain_ss_db"] == pytest.approx(found["gain_ss_db"] - 10.0, abs=1e-3)


def test_missing_drive_offset_fails(tmp_path):
    build_case(tmp_path, drop=("drive_offset_db",))
    result = run_tool("compression.py", str(tmp_path / "compression_steps.csv"), env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "no column drive_offset_db" in result.stderr


def test_hd2_at_step_three_db_below(clean):
    result, pins, _ = clean
    ip1db, _ = expected_p1db(pins)
    nearest = min(pins, key=lambda pin: abs(pin - (ip1db - 3)))
    assert nearest in HELD
    _, first, second = reference(nearest)
    assert figures(result.stdout)["hd2_dbc"] == pytest.approx(20 * math.log10(second / first), abs=0.05)


def test_peaks_and_power_of_p1db_step(clean):
    result, _, at_p1db = clean
    found = figures(result.stdout)
    assert found["vce_peak_driver_v"] == pytest.approx(1.05)
    assert found["vce_peak_output_v"] == pytest.approx(1.37)
    assert found["vcb_peak_cascode_v"] == pytest.approx(3.11)
    assert found["power_mw"] == pytest.approx(50.0 + 0.5 * at_p1db, abs=1e-3)


@pytest.mark.parametrize("peaks, cascode", [((1.37, 1.21), (2.95, 3.11)), ((1.21, 1.37), (3.11, 2.95))])
def test_worst_column_in_either_order(tmp_path, peaks, cascode):
    data, steps, _, _ = build_case(tmp_path, peaks=peaks, cascode=cascode)
    assert compression.main([steps, "--data", data]) == 0


def test_worst_column_values(tmp_path, capsys):
    data, steps, _, _ = build_case(tmp_path, peaks=(1.37, 1.21), cascode=(2.95, 3.11))
    assert compression.main([steps, "--data", data]) == 0
    found = figures(capsys.readouterr().out)
    assert found["vce_peak_output_v"] == pytest.approx(1.37)
    assert found["vcb_peak_cascode_v"] == pytest.approx(3.11)


def test_driver_compression_at_p1db(clean):
    result, pins, _ = clean
    ip1db, _ = expected_p1db(pins)
    below = max(pin for pin in pins if pin <= ip1db)
    above = min(pin for pin in pins if pin >= ip1db)
    share = (ip1db - below) / (above - below)
    at_p1db = driver_gain(below) + share * (driver_gain(above) - driver_gain(below))
    expected = np.mean([driver_gain(pin) for pin in pins[:3]]) - at_p1db
    assert 0.1 < expected < 0.9
    assert figures(result.stdout)["driver_compression_db"] == pytest.approx(expected, abs=0.01)


def test_fails_on_missing_driver_column(capsys, tmp_path):
    data, steps, _, _ = build_case(tmp_path, drop=("v_drive",))
    fails(capsys, [steps, "--data", data], "v_drive")


def test_step_currents_are_printed(clean):
    result, _, _ = clean
    lines = [line for line in result.stdout.splitlines() if line.startswith("step ")]
    assert len(lines) == LAST - FIRST + 1
    assert "i_output 10.000 mA" in lines[0] and "i_driver 5.000 mA" in lines[0]


def fails(capsys, args, message):
    assert compression.main(args) != 0
    error = capsys.readouterr().err
    assert message in error, error


@pytest.fixture
def case(tmp_path):
    data, steps, _, _ = build_case(tmp_path)
    return tmp_path, data, steps


def test_fails_on_missing_file(capsys, case):
    folder, _, steps = case
    fails(capsys, [steps, "--data", str(folder / "absent.dat")], "no such file")


def test_fails_on_empty_file(capsys, case):
    folder, _, steps = case
    (folder / "empty.dat").write_text("")
    fails(capsys, [steps, "--data", str(folder / "empty.dat")], "empty")


def test_fails_on_missing_column(capsys, tmp_path):
    data, steps, _, _ = build_case(tmp_path, drop=("vcb_cascode1", "vcb_cascode2"))
    fails(capsys, [steps, "--data", data], "vcb_cascode")


@pytest.mark.parametrize("damage, message", [
    (lambda words: words[:-1], "fields"),
    (lambda words: words[:3] + ["0.5e-3x"] + words[4:], "not a number"),
    (lambda words: words[:3] + ["nan"] + words[4:], "NaN"),
])
def test_fails_on_garbled_line(capsys, case, damage, message):
    _, data, steps = case
    with open(data) as stream:
        lines = stream.read().splitlines()
    lines[5000] = "  ".join(damage(lines[5000].split()))
    with open(data, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    fails(capsys, [steps, "--data", data], message)


def test_fails_when_schedule_outruns_data(capsys, case):
    _, data, steps = case
    with open(data) as stream:
        lines = stream.read().splitlines()
    with open(data, "w") as stream:
        stream.write("\n".join(lines[:-3000]) + "\n")
    fails(capsys, [steps, "--data", data], "the schedule runs")


def test_fails_when_gain_never_falls(capsys, tmp_path):
    data, steps, _, _ = build_case(tmp_path, saturation=100.0)
    fails(capsys, [steps, "--data", data], "never falls")


def test_fails_when_held_step_has_not_settled(capsys, tmp_path):
    data, steps, _, _ = build_case(tmp_path, settle=30e-9, drift=0.2)
    fails(capsys, [steps, "--data", data], "has not settled")


@pytest.mark.parametrize("held, message", [((-13, -10), "at the P1dB drive is not held"),
                                           ((-12, -9), "at 3 dB below P1dB is not held")])
def test_fails_when_read_step_is_not_held(capsys, tmp_path, held, message):
    data, steps, _, _ = build_case(tmp_path, held=held)
    fails(capsys, [steps, "--data", data], message)
