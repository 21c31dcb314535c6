# Results table of a signoff run

from conftest import run_tool

LIMITS = '''
kind = "models"
[[spec]]
name = "gain"
figure = "sparam.s21_db"
min = 15
about = "S21 at 2.4 GHz"

[[spec]]
name = "agreement"
figure = "model.p1db_error_db"
min = -1
max = 1
about = "the model's P1dB less the transistors' P1dB"
'''

PROJECT = '''
include = "{limits}"
[[spec]]
name = "reset"
figure = "logic_reset.unknown_outputs"
max = 0
about = "outputs that are unknown after reset"
'''

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [
    "| S21 at 2.4 GHz | at least 15 | 16.1 | dB | ss_cold temp=105 | 16.1 | 21.9 | met on the schematic |",
    "| the model's P1dB less the transistors' P1dB | at least -1, at most 1 | 0.42 | dB | ff_hot | -0.1 | 0.42 | met on the schematic |",
    "| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |",
]


def project(folder, rows=ROWS):
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    config = folder / "project.toml"
    config.write_text(PROJECT.format(limits=limits))
    table = folder / "table.md"
    table.write_text(HEADER + "\n".join(rows) + "\n")
    return run_tool("results_table.py", "--config", str(config), "--table", str(table))


def test_rows_named_in_order_with_sources(tmp_path):
    result = project(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()[2:]
    assert lines[0].startswith("| gain | at least 15 | 16.1 | dB | ss_cold temp=105 | 16.1 to 21.9 | met | transistors")
    assert lines[1].startswith("| agreement |")
    assert "model against transistors" in lines[1]
    assert lines[2] == "| reset | at most 0 | 0 |  | tt | 0 | met | RTL in Icarus |"


def test_missing_row_fails(tmp_path):
    result = project(tmp_path, ROWS[:2])
    assert result.returncode != 0
    assert "2 rows where" in result.stderr


def test_swapped_rows_fail(tmp_path):
    result = project(tmp_path, [ROWS[1], ROWS[0], ROWS[2]])
    assert result.returncode != 0
    assert "row gain reads" in result.stderr


def test_garbled_line_fails(tmp_path):
    result = project(tmp_path, [ROWS[0], "| the model's P1dB | 0.42 |", ROWS[2]])
    assert result.returncode != 0
    assert "fields where 8 are expected" in result.stderr


def test_missing_table_fails(tmp_path):
    result = run_tool("results_table.py", "--table", str(tmp_path / "none.md"))
    assert result.returncode != 0
    assert "no such file" in result.stderr
