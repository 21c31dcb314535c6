# Ground-return tolerance record

import ground_margin
from conftest import run_tool

CORNERS = ["tt", "ff_hot"]
TEMPS = [-40.0, 105.0]
LGND = "0.3n,0.35n,0.4n"


def values_csv(path, points):
    """Write a values table with two lines for each row, as a sweep at the calibrated code and code 63 does."""
    lines = ["row,where,value,unit,netlist"]
    for (corner, temp, inductance), figures in points.items():
        where = f"{corner} lgnd={inductance}n temp={temp}"
        for row, value in figures.items():
            lines.append(f"{row},{where},{value},,schematic")
            other = value + 0.01 if row in ("s21", "mu") else value - 0.01
            lines.append(f"{row},{where},{other},,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def stable(mu=1.008, ratio=0.5, kick=1e-6, s21=18.0):
    return {"s21": s21, "mu": mu, "ground_loop": ratio, "ground_loop_crossing": 0.2, "kick_decay": kick}


def full_sweep():
    points = {}
    for corner in CORNERS:
        for temp in TEMPS:
            for inductance in (0.3, 0.35, 0.4):
                points[(corner, temp, inductance)] = stable()
    return points


def run(tmp_path, points, *extra):
    values = values_csv(tmp_path / "values.csv", points)
    out = tmp_path / "ground_margin.md"
    result = run_tool("ground_margin.py", "--values", str(values), "--corners", ",".join(CORNERS),
                      "--temps=-40,105", "--lgnd", LGND, "--aim", "0.35n", "--commit", "abc1234",
                      "--command", "make ground-margin", "--out", str(out), *extra)
    return result, out


def test_tolerated_inductance_per_point(tmp_path):
    points = full_sweep()
    points[("ff_hot", -40.0, 0.4)] = stable(mu=0.79)
    points[("ff_hot", 105.0, 0.35)] = stable(ratio=1.2)
    points[("tt", 105.0, 0.3)] = stable(kick=1.5)
    result, out = run(tmp_path, points)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "tt -40 C: largest lgnd that holds 0.4 nH" in result.stdout
    assert "ff_hot -40 C: largest lgnd that holds 0.35 nH" in result.stdout
    assert "ff_hot 105 C: largest lgnd that holds 0.3 nH" in result.stdout
    assert "tt 105 C: largest lgnd that holds none" in result.stdout
    text = out.read_text()
    assert "least tolerated ground return over every point is none" in text
    assert "abc1234" in text and "make ground-margin" in text


def test_worst_of_two_codes_in_both_orders(tmp_path):
    points = full_sweep()
    points[("tt", -40.0, 0.35)] = stable(mu=1.004)
    values = values_csv(tmp_path / "values.csv", points)
    read = ground_margin.read_values(str(values))
    assert read[("tt", -40.0, 0.35)]["mu"] == 1.004
    assert read[("tt", -40.0, 0.35)]["ground_loop"] == 0.5
    lines = values.read_text().splitlines()
    values.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    again = ground_margin.read_values(str(values))
    assert again == read


def test_a_later_failure_does_not_extend_the_range(tmp_path):
    points = full_sweep()
    points[("tt", 105.0, 0.35)] = stable(mu=0.95)
    read = ground_margin.read_values(str(values_csv(tmp_path / "values.csv", points)))
    assert ground_margin.tolerated(read, "tt", 105.0, [0.3, 0.35, 0.4]) == 0.3


def test_missing_point_fails_after_writing(tmp_path):
    points = full_sweep()
    del points[("ff_hot", 105.0, 0.4)]
    result, out = run(tmp_path, points)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "mu at ff_hot 105 C 0.4 nH" in out.read_text()


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nmu,tt lgnd=0.3n temp=27.0,abc,,schematic\n")
    result = run_tool("ground_margin.py", "--values", str(values), "--lgnd", LGND, "--commit", "x",
                      "--command", "y", "--out", str(tmp_path / "out.md"))
    assert result.returncode != 0
    assert "no number" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_tool("ground_margin.py", "--values", str(tmp_path / "absent.csv"), "--lgnd", LGND,
                      "--commit", "x", "--command", "y", "--out", str(tmp_path / "out.md"))
    assert result.returncode != 0
    assert "no such file" in result.stderr
