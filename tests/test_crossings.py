# Summary of the crossing runs

from conftest import run_tool

LOG = """sparam ss_cold_hv: code=41, driver_ic_ma=6.41, iq_ma=9.9405, s21_db=17.077..17.077, s11_db=-15.79, mu_cal=1.0078, mu_min=1.0078, mu_min_freq_ghz=10, mu_band_min=1.07
sparam ff_hot_lv: code=20, iq_ma=10.01, s21_db=15.2..15.4, s11_db=-12.5, mu_min=1.0091, mu_min_freq_ghz=10, mu_band_min=1.2
kick ss_cold_hv: kick_early_pp_mv=40, kick_late_pp_mv=0.0001, kick_decay_ratio=2.5e-06
calibration_iref_low tt: iq_before=0.0099878, done=1, fault=0, code=24, search_cycles=7, iq_error_pct=-1.3504, iq_error_before_pct=10.976, iq_target_ma=9
row mu, met on the schematic: 1.0078 (at least 1) at ss_cold_hv; 2 values from 1.0078 to 1.0091
Not a sign-off. Schematic of pa_driver, pa_output, bias_dac, sense_comparator; runs in /tmp/out/spec
"""

FAILED = "kick ff_hot_lv: ngspice: error: kick measurement failed; see /tmp/out/spec/kick/ff_hot_lv/run.log\n"


def table_rows(text, bench):
    """The data rows of one bench's table, as lists of cells."""
    block = text.split(f"### {bench}\n")[1].split("###")[0]
    rows = [line for line in block.splitlines() if line.startswith("| ")]
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in rows]


def test_tables_by_bench_and_corner(tmp_path):
    log = tmp_path / "corners.log"
    log.write_text(LOG)
    out = tmp_path / "summary.md"
    result = run_tool("crossings.py", str(log), "--out", str(out))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    text = out.read_text()

    # Key figures in their fixed order, a range with equal ends shown once
    sparam = table_rows(text, "sparam")
    assert sparam[0] == ["Where", "code", "iq_ma", "s21_db", "s11_db", "mu_min", "mu_min_freq_ghz", "mu_band_min"]
    assert sparam[1] == ["ss_cold_hv", "41", "9.9405", "17.077", "-15.79", "1.0078", "10", "1.07"]
    assert sparam[2] == ["ff_hot_lv", "20", "10.01", "15.2..15.4", "-12.5", "1.0091", "10", "1.2"]

    # A start-up case shows its target beside its error
    case = table_rows(text, "calibration_iref_low")
    assert case[1][case[0].index("iq_target_ma")] == "9"
    assert case[1][case[0].index("iq_error_pct")] == "-1.3504"

    # The judged rows and the closing line are no runs
    assert "### row" not in text and "### Not" not in text
    assert "4 runs, 0 failed" in result.stdout
    assert "None." in text.split("### Failed runs")[1]


def test_failed_run_is_listed_and_fails(tmp_path):
    log = tmp_path / "corners.log"
    log.write_text(LOG + FAILED)
    out = tmp_path / "summary.md"
    result = run_tool("crossings.py", str(log), "--out", str(out))
    assert result.returncode != 0
    text = out.read_text()
    kick = table_rows(text, "kick")
    assert kick[2][:2] == ["ff_hot_lv", "failed"]
    assert "kick ff_hot_lv: ngspice: error: kick measurement failed" in text.split("### Failed runs")[1]
    assert "5 runs, 1 failed" in result.stdout


def test_logs_are_joined_in_order(tmp_path):
    first = tmp_path / "first.log"
    second = tmp_path / "second.log"
    first.write_text(FAILED)
    second.write_text(LOG)
    result = run_tool("crossings.py", str(first), str(second))
    assert result.returncode != 0
    assert result.stdout.index("### kick") < result.stdout.index("### sparam")
    kick = table_rows(result.stdout, "kick")
    assert [row[0] for row in kick[1:]] == ["ff_hot_lv", "ss_cold_hv"]


def test_fails_on_missing_log(tmp_path):
    result = run_tool("crossings.py", str(tmp_path / "absent.log"))
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_fails_on_log_without_runs(tmp_path):
    log = tmp_path / "garbled.log"
    log.write_text("SIGNOFF ERROR: the configuration can't be read\n")
    result = run_tool("crossings.py", str(log))
    assert result.returncode != 0
    assert "no bench runs found" in result.stderr
