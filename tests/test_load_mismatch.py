# Load-mismatch record on the synthetic amplifier of the compression tests

from conftest import run_tool
from test_compression import build_case


def make_runs(tmp_path, cascode_by_load, corner="tt"):
    """One run folder for each load, named as signoff names them; return the runs folder and the schedule."""
    runs = tmp_path / "runs"
    steps = None
    for load, cascode in cascode_by_load.items():
        folder = runs / f"{corner}_load_{load}.0_vdd_3.6"
        folder.mkdir(parents=True)
        _, steps, _, _ = build_case(folder, cascode=cascode)
    return runs, steps


def record(tmp_path, runs, steps, loads="3,4"):
    out = tmp_path / "load_mismatch.md"
    result = run_tool("load_mismatch.py", "--runs", str(runs), "--corners", "tt", "--loads", loads,
                      "--schedule", steps, "--commit", "abc1234", "--command", "make load-mismatch", "--out", str(out))
    return result, out


def test_peaks_at_the_matched_drive(tmp_path):
    runs, steps = make_runs(tmp_path, {0: (3.11, 2.95), 3: (4.31, 4.02), 4: (2.21, 3.02)})
    result, out = record(tmp_path, runs, steps)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    rows = [line for line in out.read_text().splitlines() if line.startswith("| tt")]
    assert rows[0].startswith("| tt | 50 ohm |") and "| 3.110 |" in rows[0] and rows[0].endswith("| yes |")
    assert rows[1].startswith("| tt | 30 + j40 ohm |") and "| 4.310 |" in rows[1] and rows[1].endswith("| no |")
    assert rows[2].startswith("| tt | 30 - j40 ohm |") and "| 3.020 |" in rows[2] and rows[2].endswith("| yes |")
    assert "abc1234" in out.read_text()


def test_missing_load_run_fails_after_writing(tmp_path):
    runs, steps = make_runs(tmp_path, {0: (3.11, 2.95), 3: (4.31, 4.02)})
    result, out = record(tmp_path, runs, steps)
    assert result.returncode != 0
    assert "30 - j40 ohm | failed run" in out.read_text()
    assert "0 run folders for tt with load = 4" in result.stderr


def test_garbled_data_fails(tmp_path):
    runs, steps = make_runs(tmp_path, {0: (3.11, 2.95), 3: (4.31, 4.02)})
    (runs / "tt_load_3.0_vdd_3.6" / "compression.dat").write_text(" time v_load\n 0 abc\n")
    result, out = record(tmp_path, runs, steps, loads="3")
    assert result.returncode != 0
    assert "30 + j40 ohm | failed run" in out.read_text()


def test_unknown_load_is_refused(tmp_path):
    runs, steps = make_runs(tmp_path, {0: (3.11, 2.95)})
    result, _ = record(tmp_path, runs, steps, loads="8")
    assert result.returncode != 0
    assert "loads must be among 1 to 7" in result.stderr
