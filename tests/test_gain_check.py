# Calibration tone gain against a 1 ps run

from conftest import run_tool


def runs(folder, gain, code=32, trim_code=32, capped=19.30, fine=19.40):
    calibration = folder / "calibration"
    tone = folder / "tone"
    for path in (calibration, tone):
        path.mkdir()
    (calibration / "run.log").write_text(f"done = 1.0\ncode = {code:.12e}\nsearch_cycles = 7\n")
    (calibration / "post.log").write_text(f"reading calibration.dat\ngain_db = {gain}\n")
    (tone / "run.log").write_text(f"some line\ncode = {trim_code}\n")
    (tone / "post.log").write_text(f"gain_capped_db = {capped}\ngain_1ps_db = {fine}\n")
    return calibration, tone


def check(folder, calibration, tone):
    out = folder / "record.md"
    result = run_tool("gain_check.py", "--calibration", str(calibration), "--tone", str(tone),
                      "--commit", "abc1234", "--out", str(out))
    return result, out


def test_difference_inside_tolerance(tmp_path):
    result, out = check(tmp_path, *runs(tmp_path, gain=19.35))
    assert result.returncode == 0, result.stderr
    assert "difference -0.050 dB" in result.stdout
    text = out.read_text()
    assert "| calibration bench, search by cal_sar, 0.5 ns cap | 32 | 19.350 |" in text
    assert "| tone_1ps bench, 1 ps step | 32 | 19.400 |" in text
    assert "inside" in text


def test_difference_outside_tolerance_fails(tmp_path):
    result, out = check(tmp_path, *runs(tmp_path, gain=19.65))
    assert result.returncode != 0
    assert "+0.250 dB" in result.stdout
    assert "outside" in out.read_text()


def test_sign_of_difference(tmp_path):
    result, _ = check(tmp_path, *runs(tmp_path, gain=19.15, fine=19.30))
    assert result.returncode == 0, result.stderr
    assert "difference -0.150 dB" in result.stdout


def test_different_codes_are_named(tmp_path):
    result, out = check(tmp_path, *runs(tmp_path, gain=19.40, code=31))
    assert result.returncode == 0, result.stderr
    assert "different codes" in out.read_text()


def test_missing_figure_fails(tmp_path):
    calibration, tone = runs(tmp_path, gain=19.35)
    (tone / "post.log").write_text("gain_capped_db = 19.3\n")
    result, out = check(tmp_path, calibration, tone)
    assert result.returncode != 0
    assert "no gain_1ps_db" in result.stderr
    assert not out.exists()


def test_missing_log_fails(tmp_path):
    calibration, tone = runs(tmp_path, gain=19.35)
    (calibration / "post.log").unlink()
    result, _ = check(tmp_path, calibration, tone)
    assert result.returncode != 0
    assert "no such file" in result.stderr
