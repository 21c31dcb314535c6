#!/usr/bin/env python3
# Mismatch summary of the calibration

import argparse
import csv
import math
import os
import re
import sys

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
SIGMA = re.compile(r"^([^,\s]+), sigma of (\d+) samples$")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class ValuesError(ValueError):
    pass


def read_values(path):
    """Rows of a signoff values.csv as dictionaries."""
    if not os.path.isfile(path):
        raise ValuesError(f"{path}: no such file")
    with open(path, newline="", errors="replace") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            raise ValuesError(f"{path}: the header is not {','.join(COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                row["value"] = float(row["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}:{number}: value {row['value']!r} is not a number") from None
            rows.append(row)
    if not rows:
        raise ValuesError(f"{path}: no values")
    return rows


def by_sample(rows, name):
    """Values of one row by corner and sample number."""
    found = {}
    for row in rows:
        match = SAMPLE.match(row["where"].strip())
        if row["row"] == name and match:
            found[(match.group(1), int(match.group(2)))] = row["value"]
    return found


def statistics(values):
    """Count, mean, sigma (n - 1), and the least and greatest value with their sample."""
    if not values:
        return None
    samples = sorted(values)
    numbers = [values[sample] for sample in samples]
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (count - 1)) if count > 1 else 0.0
    least = min(samples, key=lambda sample: values[sample])
    greatest = max(samples, key=lambda sample: values[sample])
    return {"count": count, "mean": mean, "sigma": sigma,
            "min": values[least], "min_sample": least[1], "max": values[greatest], "max_sample": greatest[1]}


def histogram(numbers, width):
    """Counts in bins of the given width, aligned to multiples of it."""
    if not numbers:
        return []
    first = math.floor(min(numbers) / width)
    last = math.floor(max(numbers) / width)
    bins = []
    for index in range(first, last + 1):
        low = index * width
        count = sum(1 for x in numbers if math.floor(x / width) == index)
        bins.append((low, low + width, count))
    return bins


def distribution(title, unit, values, width):
    """A statistics table and a histogram in markdown."""
    stats = statistics(values)
    if stats is None:
        return [f"### {title}", "", "No sample gave this figure.", ""]
    lines = [f"### {title}", "",
             "| Samples | Mean | Sigma | Least | Greatest |", "|---|---|---|---|---|",
             f"| {stats['count']} | {stats['mean']:.3f} {unit} | {stats['sigma']:.3f} {unit} "
             f"| {stats['min']:.3f} {unit} (sample {stats['min_sample']}) "
             f"| {stats['max']:.3f} {unit} (sample {stats['max_sample']}) |", "",
             "| From | To | Samples | |", "|---|---|---|---|"]
    for low, high, count in histogram(list(values.values()), width):
        lines.append(f"| {low:g} | {high:g} | {count} | {'#' * count} |")
    lines.append("")
    return lines


def cycle_counts(values):
    lines = ["### search_cycles", "", "| Cycles | Samples |", "|---|---|"]
    for cycles in sorted(set(values.values())):
        count = sum(1 for value in values.values() if value == cycles)
        lines.append(f"| {cycles:g} | {count} |")
    if not values:
        lines = ["### search_cycles", "", "No sample gave this figure."]
    lines.append("")
    return lines


def offset_sigmas(rows):
    """signoff's sigma of the comparator offset at each corner, with its sample count."""
    result = {}
    for row in rows:
        match = SIGMA.match(row["where"].strip())
        if row["row"] == "comparator_offset_sigma" and match:
            result[match.group(1)] = {"sigma": row["value"], "count": int(match.group(2))}
    return result


def netlists(rows):
    return sorted({row["netlist"] for row in rows})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the calibration and comparator offset over mismatch samples.")
    parser.add_argument("--calibration", required=True, help="values.csv of the calibration run")
    parser.add_argument("--offset", required=True, help="values.csv of the comparator_offset run")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples asked of the calibration run")
    parser.add_argument("--offset-samples", type=int, required=True, help="mismatch samples asked of each offset corner")
    parser.add_argument("--commit", default="unknown", help="commit that was simulated")
    parser.add_argument("--extracted", default="", help="drawn cores simulated from their extraction, space separated")
    parser.add_argument("--out", required=True, help="markdown file to write")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.calibration}")
        calibration = read_values(args.calibration)
        print(f"reading {args.offset}")
        offset = read_values(args.offset)
    except ValuesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    iq_error = by_sample(calibration, "iq_error_mismatch")
    cycles = by_sample(calibration, "search_cycles_mismatch")
    before = by_sample(calibration, "iq_error_before_mismatch")
    print(f"  {len(iq_error)} calibration samples with iq_error_pct, {len(cycles)} with search_cycles")

    # A sample that gave no figure failed its run
    failed = [number for number in range(1, args.samples + 1)
              if not any(key[1] == number for key in iq_error) or not any(key[1] == number for key in cycles)]
    extra = sorted({key[1] for key in iq_error} - set(range(1, args.samples + 1)))
    sigmas = offset_sigmas(offset)
    short = {corner: stats["count"] for corner, stats in sigmas.items() if stats["count"] < args.offset_samples}
    if not sigmas:
        print("error: the offset run has no comparator_offset_sigma figure", file=sys.stderr)
        return 1

    # Calibration
    sources = ", ".join(netlists(calibration + offset))
    lines = ["# Calibration under mismatch", "",
             f"This file is written by tools/mismatch.py from `make mismatch` on commit {args.commit} "
             f"({sources} netlists). The calibration bench ran at tt over {args.samples} fixed-seed mismatch samples "
             f"(`signoff sim signoff/tiara.toml calibration --corner tt --samples {args.samples}`), and the comparator "
             f"offset bench over {args.offset_samples} samples at each of tt, ss_cold and ff_hot "
             f"(`signoff sim signoff/tiara.toml comparator_offset --corner tt,ss_cold,ff_hot "
             f"--samples {args.offset_samples}`). The limits are the specification's and are judged by signoff, "
             "whose own table of the run follows the distributions. Run `make mismatch` to write it again "
             "(MISMATCH_SAMPLES and OFFSET_SAMPLES set the sample counts)."]
    cores = args.extracted.split()
    if cores:
        lines[-1] += (" signoff calls the netlists schematic while any block is one. "
                      f"The drawn cores ({', '.join(cores)}) are simulated from their extraction (capacitance only), "
                      "the other blocks as schematics.")
    lines.append("")
    lines += ["## Calibration at tt", ""]
    lines += distribution("iq_error_pct", "%", iq_error, 1.0)
    lines += cycle_counts(cycles)
    lines += distribution("iq_error_before_pct", "%", before, 2.0)
    lines += ["### Failed samples", ""]
    if failed:
        lines.append("These samples gave no iq_error_pct or search_cycles, so their runs failed: "
                     + ", ".join(str(number) for number in failed) + ".")
    else:
        lines.append(f"None. Every one of the {args.samples} samples gave both figures.")
    if extra:
        lines.append("These samples were not asked for: " + ", ".join(str(number) for number in extra) + ".")
    lines.append("")

    # Signoff's own table
    table = os.path.join(os.path.dirname(args.calibration), "table.md")
    lines += ["### Rows as signoff judged them", ""]
    if os.path.isfile(table):
        with open(table) as stream:
            lines += stream.read().rstrip("\n").splitlines()
    else:
        lines.append(f"signoff wrote no table ({table} is missing).")
    lines.append("")

    # Comparator offset
    lines += ["## Comparator offset", "",
              "The sigma is signoff's figure for the comparator_offset_sigma row at each corner.", "",
              "| Corner | Samples | Offset sigma |", "|---|---|---|"]
    for corner, stats in sigmas.items():
        lines.append(f"| {corner} | {stats['count']} | {stats['sigma']:.3f} mV |")
    lines.append("")
    if short:
        lines += ["Some offset samples gave no figure: "
                  + ", ".join(f"{corner} has {count}" for corner, count in short.items()) + ".", ""]

    with open(args.out, "w") as stream:
        stream.write("\n".join(lines))
    print(f"wrote {args.out}")
    stats = statistics(iq_error)
    if stats:
        print(f"iq_error_pct: mean {stats['mean']:.3f}, sigma {stats['sigma']:.3f}, "
              f"from {stats['min']:.3f} to {stats['max']:.3f}")
    for corner, corner_stats in sigmas.items():
        print(f"offset sigma at {corner}: {corner_stats['sigma']:.3f} mV over {corner_stats['count']} samples")
    if failed or short or len(sigmas) < 3:
        print(f"error: {len(failed)} calibration samples failed, offset corners short: {short or 'none'}, "
              f"offset corners found: {len(sigmas)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
