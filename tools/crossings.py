#!/usr/bin/env python3
# Summary of the crossing runs

import argparse
import re
import sys

# Figures shown for each bench, in order; a bench not listed shows every figure it printed
KEY_FIGURES = {
    "sparam": ["code", "iq_ma", "s21_db", "s11_db", "mu_min", "mu_min_freq_ghz", "mu_band_min"],
    "compression": ["op1db_dbm", "vce_peak_driver_v", "vce_peak_output_v", "vcb_peak_cascode_v", "power_mw",
                    "hd2_dbc", "driver_compression_db"],
    "calibration": ["done", "fault", "code", "search_cycles", "iq_error_pct", "iq_error_before_pct", "gain_db"],
    "groundloop": ["return_ratio_max", "return_ratio_at_phase_cross"],
    "kick": ["kick_decay_ratio"],
    "comparator_offset": ["offset_mv", "decision_ns"],
    "comparator_hold": ["hold_failures", "decision_ns"],
    "settling": ["iq_settle_error_pct"],
}
CALIBRATION_CASE = ["done", "fault", "code", "search_cycles", "iq_target_ma", "iq_error_pct", "iq_error_before_pct"]

RUN_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) ([^:]+): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class LogError(ValueError):
    pass


def parse_log(path):
    """Runs of a signoff sim log as (bench, where, figures or None, message)."""
    try:
        with open(path, errors="replace") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror.lower()}") from error

    runs = []
    for line in lines:
        match = RUN_LINE.match(line.strip())
        if not match:
            continue
        bench, where, rest = match.groups()
        if bench == "row":
            continue
        items = [item.strip() for item in rest.split(", ")]
        pairs = [FIGURE.match(item) for item in items]
        if all(pairs):
            runs.append((bench, where.strip(), {pair.group(1): pair.group(2) for pair in pairs}, ""))
        elif rest.startswith("ngspice:") or "; see " in rest:
            runs.append((bench, where.strip(), None, rest))
    if not runs:
        raise LogError(f"{path}: no bench runs found")
    return runs


def show(value):
    """One value, or a range whose ends differ."""
    low, dots, high = value.partition("..")
    if dots and low == high:
        return low
    return value


def columns_for(bench, runs):
    if bench in KEY_FIGURES:
        return KEY_FIGURES[bench]
    if bench.startswith("calibration_"):
        return CALIBRATION_CASE
    names = []
    for _, _, figures, _ in runs:
        for name in figures or {}:
            if name not in names:
                names.append(name)
    return names


def summarise(runs):
    """Markdown tables, one for each bench, and the list of failed runs."""
    benches = []
    for bench, _, _, _ in runs:
        if bench not in benches:
            benches.append(bench)

    text = []
    failed = []
    for bench in benches:
        mine = [run for run in runs if run[0] == bench]
        names = columns_for(bench, mine)
        text.append(f"### {bench}\n")
        text.append("| Where | " + " | ".join(names) + " |")
        text.append("|---" * (len(names) + 1) + "|")
        for _, where, figures, message in mine:
            if figures is None:
                failed.append(f"{bench} {where}: {message}")
                cells = ["failed"] + [""] * (len(names) - 1)
            else:
                cells = [show(figures[name]) if name in figures else "" for name in names]
            text.append(f"| {where} | " + " | ".join(cells) + " |")
        text.append("")

    text.append("### Failed runs\n")
    if failed:
        text.extend(f"- {line}" for line in failed)
    else:
        text.append("None.")
    return "\n".join(text) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the figures of signoff sim logs by bench and corner.")
    parser.add_argument("logs", nargs="+", help="stdout of signoff sim")
    parser.add_argument("--out", help="markdown file to write (default: print only)")
    args = parser.parse_args(argv)

    runs = []
    try:
        for path in args.logs:
            print(f"reading {path}")
            found = parse_log(path)
            print(f"  {len(found)} runs")
            runs.extend(found)
    except LogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text, failed = summarise(runs)
    if args.out:
        with open(args.out, "w") as stream:
            stream.write(text)
        print(f"wrote {args.out}")
    else:
        print(text)
    print(f"{len(runs)} runs, {len(failed)} failed")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
