# Mismatch summary of the calibration

import pytest

from conftest import run_tool

HEADER = "row,where,value,unit,netlist\n"


def calibration_csv(folder, iq_errors, cycles=None, name="values.csv"):
    """A calibration values.csv with one iq_error and search_cycles value for each sample."""
    cycles = cycles or [7] * len(iq_errors)
    lines = [HEADER, "iq_error,tt,-0.12,%,schematic\n"]
    lines += [f"iq_error_mismatch,tt sample {n},{value},%,schematic\n" for n, value in enumerate(iq_errors, 1)
              if value is not None]
    lines += [f"search_cycles_mismatch,tt sample {n},{value},cycles,schematic\n" for n, value in enumerate(cycles, 1)
              if value is not None]
    lines += [f"iq_error_before_mismatch,tt sample {n},{4 * n - 6},%,schematic\n" for n in range(1, len(iq_errors) + 1)]
    path = folder / name
    path.write_text("".join(lines))
    (folder / "table.md").write_text("| Row | Status |\n|---|---|\n| the same, over fixed-seed mismatch samples | met |\n")
    return path


def offset_csv(folder, sigmas, samples=4):
    path = folder / "offset.csv"
    path.write_text(HEADER + "".join(f'comparator_offset_sigma,"{corner}, sigma of {samples} samples",{value},mV,schematic\n'
                                     for corner, value in sigmas.items()))
    return path


def run(folder, calibration, offset, samples, offset_samples=4, extra=()):
    out = folder / "mismatch.md"
    result = run_tool("mismatch.py", "--calibration", str(calibration), "--offset", str(offset),
                      "--samples", str(samples), "--offset-samples", str(offset_samples), "--commit", "abc1234",
                      *extra, "--out", str(out))
    print(result.stdout, result.stderr)
    return result, (out.read_text() if out.exists() else "")


def statistics_row(text, title):
    block = text.split(f"### {title}\n")[1]
    row = [line for line in block.splitlines() if line.startswith("| ")][1]
    return [cell.strip() for cell in row.strip("|").split("|")]


SIGMAS = {"tt": 0.48, "ss_cold": 0.61, "ff_hot": 0.35}


def test_distribution_of_known_samples(tmp_path):
    calibration = calibration_csv(tmp_path, [-1.0, 1.0, 2.0, 2.0], cycles=[7, 7, 8, 7])
    result, text = run(tmp_path, calibration, offset_csv(tmp_path, SIGMAS), 4)
    assert result.returncode == 0, result.stderr

    # Mean 1, sigma sqrt(6/3) with n - 1
    count, mean, sigma, least, greatest = statistics_row(text, "iq_error_pct")
    assert count == "4"
    assert mean == "1.000 %"
    assert float(sigma.split()[0]) == pytest.approx(2 ** 0.5, abs=1e-3)
    assert least == "-1.000 % (sample 1)"
    assert greatest.startswith("2.000 % (sample 3)")

    # 1% bins from -1 to 3
    assert "| -1 | 0 | 1 | # |" in text
    assert "| 0 | 1 | 0 |  |" in text
    assert "| 2 | 3 | 2 | ## |" in text
    assert "| 7 | 3 |" in text and "| 8 | 1 |" in text
    assert "None. Every one of the 4 samples" in text
    assert "| the same, over fixed-seed mismatch samples | met |" in text
    assert "commit abc1234 (schematic netlists)" in text


def test_extracted_cores_are_named(tmp_path):
    calibration = calibration_csv(tmp_path, [0.5, -3.0, 4.0])
    result, text = run(tmp_path, calibration, offset_csv(tmp_path, SIGMAS), 3, extra=("--extracted", "core_a core_b"))
    assert result.returncode == 0, result.stderr
    assert "drawn cores (core_a, core_b) are simulated from their extraction" in text

    _, plain = run(tmp_path, calibration, offset_csv(tmp_path, SIGMAS), 3)
    assert "drawn cores" not in plain


@pytest.mark.parametrize("values, low, high", [([0.5, -3.0, 4.0], 2, 3), ([4.0, -3.0, 0.5], 2, 1)])
def test_extremes_name_their_samples_in_either_order(tmp_path, values, low, high):
    calibration = calibration_csv(tmp_path, values)
    result, text = run(tmp_path, calibration, offset_csv(tmp_path, SIGMAS), 3)
    assert result.returncode == 0, result.stderr
    _, _, _, least, greatest = statistics_row(text, "iq_error_pct")
    assert least == f"-3.000 % (sample {low})"
    assert greatest == f"4.000 % (sample {high})"


def test_offset_sigma_at_each_corner(tmp_path):
    calibration = calibration_csv(tmp_path, [0.1, 0.2])
    result, text = run(tmp_path, calibration, offset_csv(tmp_path, SIGMAS), 2)
    assert result.returncode == 0, result.stderr
    assert "| tt | 4 | 0.480 mV |" in text
    assert "| ss_cold | 4 | 0.610 mV |" in text
    assert "| ff_hot | 4 | 0.350 mV |" in text


def test_missing_sample_is_listed_and_fails(tmp_path):
    calibration = calibration_csv(tmp_path, [0.1, None, 0.3, 0.4])
    result, text = run(tmp_path, calibration, offset_csv(tmp_path, SIGMAS), 4)
    assert result.returncode != 0
    assert "so their runs failed: 2." in text
    assert statistics_row(text, "iq_error_pct")[0] == "3"


def test_sample_count_short_of_request_fails(tmp_path):
    calibration = calibration_csv(tmp_path, [0.1, 0.2, 0.3])
    result, _ = run(tmp_path, calibration, offset_csv(tmp_path, SIGMAS), 5)
    assert result.returncode != 0
    assert "2 calibration samples failed" in result.stderr


def test_offset_corner_missing_fails(tmp_path):
    calibration = calibration_csv(tmp_path, [0.1, 0.2])
    result, _ = run(tmp_path, calibration, offset_csv(tmp_path, {"tt": 0.48, "ff_hot": 0.35}), 2)
    assert result.returncode != 0
    assert "offset corners found: 2" in result.stderr


def test_fails_on_missing_file(tmp_path):
    result, text = run(tmp_path, tmp_path / "absent.csv", offset_csv(tmp_path, SIGMAS), 4)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert text == ""


def test_fails_on_garbled_values(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(HEADER + "iq_error_mismatch,tt sample 1,nan-ish,%,schematic\n")
    result, _ = run(tmp_path, garbled, offset_csv(tmp_path, SIGMAS), 1)
    assert result.returncode != 0
    assert "is not a number" in result.stderr

    headless = tmp_path / "headless.csv"
    headless.write_text("iq_error_mismatch,tt sample 1,0.1,%,schematic\n")
    result, _ = run(tmp_path, headless, offset_csv(tmp_path, SIGMAS), 1)
    assert result.returncode != 0
    assert "the header is not" in result.stderr
