#!/usr/bin/env python3
# Ground-return tolerance record

import argparse
import csv
import math
import os
import sys

# row of the sweep, whether its worst is the least value, and its bound for a tolerated point
ROWS = {
    "s21": (True, None),
    "mu": (True, 1.0),
    "ground_loop": (False, 1.0),
    "ground_loop_crossing": (False, None),
    "kick_decay": (False, 1.0),
}


class RecordError(ValueError):
    pass


def nanohenry(text):
    text = text.strip()
    if not text.endswith("n"):
        raise RecordError(f"lgnd {text!r} is not in nH (for example 0.45n)")
    try:
        value = float(text[:-1])
    except ValueError:
        raise RecordError(f"lgnd {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"lgnd {text!r} is not a positive inductance")
    return round(value, 6)


def parse_where(where):
    """'ff_hot lgnd=0.45n temp=-40.0' -> ('ff_hot', -40.0, 0.45)."""
    parts = where.split()
    if not parts:
        raise RecordError("empty 'where'")
    settings = dict(part.split("=", 1) for part in parts[1:] if "=" in part)
    if "lgnd" not in settings or "temp" not in settings:
        raise RecordError(f"'{where}' names no lgnd or temp")
    try:
        temp = float(settings["temp"])
    except ValueError:
        raise RecordError(f"'{where}' has no numeric temp") from None
    return parts[0], temp, nanohenry(settings["lgnd"])


def read_values(path):
    """Worst figure of each row at each corner, temperature and ground return."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    points = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not a values table (row, where, value)")
        for number, line in enumerate(reader, 2):
            if line["row"] not in ROWS:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: line {number} has no number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: line {number} holds {line['value']}")
            key = parse_where(line["where"])
            lowest, _ = ROWS[line["row"]]
            figures = points.setdefault(key, {})
            old = figures.get(line["row"])
            if old is None:
                figures[line["row"]] = value
            else:
                figures[line["row"]] = min(old, value) if lowest else max(old, value)
    if not points:
        raise RecordError(f"{path}: no figures of the ground-return sweep")
    return points


def holds(figures):
    """A point is tolerated when mu >= 1, the return ratio < 1 and the kick decays."""
    if any(name not in figures for name in ("mu", "ground_loop", "kick_decay")):
        return False
    return figures["mu"] >= 1.0 and figures["ground_loop"] < 1.0 and figures["kick_decay"] < 1.0


def tolerated(points, corner, temp, inductances):
    """Largest ground return up to which every swept point holds, or None when the first fails."""
    best = None
    for inductance in sorted(inductances):
        figures = points.get((corner, temp, inductance))
        if figures is None or not holds(figures):
            break
        best = inductance
    return best


def missing(points, corners, temps, inductances):
    gaps = []
    for corner in corners:
        for temp in temps:
            for inductance in inductances:
                figures = points.get((corner, temp, inductance), {})
                for name in ROWS:
                    if name not in figures:
                        gaps.append(f"{name} at {corner} {temp:g} C {inductance:g} nH")
    return gaps


def number(value, digits=3, form="f"):
    return "failed run" if value is None else f"{value:.{digits}{form}}"


def write_record(path, points, corners, temps, inductances, aim, commit, command):
    lines = [
        "# Ground-return tolerance",
        "",
        "The specification fixes the board's ground return at 0.3 nH. This record sweeps it (the board parameter "
        f"`lgnd`) from {min(inductances):g} to {max(inductances):g} nH at the three sign-off corners and three "
        "temperatures, with pa_driver and pa_output extracted (capacitance only) and bias_dac and sense_comparator "
        "as schematics. A point holds when mu is at least 1 from 0.1 to 10 GHz at the calibrated code and code 63, "
        "the return ratio of the ground-return loop stays below 1 and the kick decays.",
        "",
        f"It was written by tools/ground_margin.py from `{command}` on commit {commit}.",
        "",
        "## Tolerated ground return",
        "",
        f"| Corner | Temperature (C) | Largest lgnd that holds (nH) | mu at {aim:g} nH | Return ratio at {aim:g} nH "
        f"| Kick decay at {aim:g} nH | S21 at {aim:g} nH (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    bests = []
    for corner in corners:
        for temp in temps:
            best = tolerated(points, corner, temp, inductances)
            bests.append(best)
            figures = points.get((corner, temp, aim), {})
            lines.append(
                f"| {corner} | {temp:g} | {'none' if best is None else f'{best:g}'} | {number(figures.get('mu'), 4)} "
                f"| {number(figures.get('ground_loop'))} | {number(figures.get('kick_decay'), 1, 'e')} "
                f"| {number(figures.get('s21'), 2)} |")
    least = None if None in bests else min(bests)
    lines += ["", f"The least tolerated ground return over every point is {'none' if least is None else f'{least:g} nH'}.", ""]

    # Grid of every swept point
    lines += ["## Every point", "", "Each cell gives mu / return ratio / kick decay.", ""]
    lines.append("| Corner | Temperature (C) | " + " | ".join(f"{value:g} nH" for value in sorted(inductances)) + " |")
    lines.append("|---|---|" + "---|" * len(inductances))
    for corner in corners:
        for temp in temps:
            cells = []
            for inductance in sorted(inductances):
                figures = points.get((corner, temp, inductance), {})
                cells.append(f"{number(figures.get('mu'))} / {number(figures.get('ground_loop'), 2)} / "
                             f"{number(figures.get('kick_decay'), 1, 'e')}")
            lines.append(f"| {corner} | {temp:g} | " + " | ".join(cells) + " |")

    # Gain spread at the nominal and aimed ground return
    lines += ["", "## S21 spread", ""]
    for inductance in sorted({min(inductances), aim}):
        values = [points.get((corner, temp, inductance), {}).get("s21") for corner in corners for temp in temps]
        known = [value for value in values if value is not None]
        if known:
            lines.append(f"With {inductance:g} nH, S21 runs from {min(known):.2f} dB to {max(known):.2f} dB "
                         f"({max(known) - min(known):.2f} dB) over the nine points.")
    gaps = missing(points, corners, temps, inductances)
    if gaps:
        lines += ["", "## Failed runs", "", "These figures are missing, so their runs failed:", ""]
        lines += [f"- {gap}" for gap in gaps]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return gaps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the ground-return tolerance record from a sweep's values.")
    parser.add_argument("--values", required=True, help="spec/values.csv of the sweep")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--temps", default="-40,27,105")
    parser.add_argument("--lgnd", required=True, help="swept ground returns, e.g. 0.3n,0.35n")
    parser.add_argument("--aim", default="0.45n")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        corners = [corner for corner in args.corners.split(",") if corner]
        temps = [float(temp) for temp in args.temps.split(",")]
        inductances = [nanohenry(value) for value in args.lgnd.split(",")]
        aim = nanohenry(args.aim)
        print(f"reading {args.values}")
        points = read_values(args.values)
        gaps = write_record(args.out, points, corners, temps, inductances, aim, args.commit, args.command)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    for corner in corners:
        for temp in temps:
            best = tolerated(points, corner, temp, inductances)
            print(f"{corner} {temp:g} C: largest lgnd that holds {'none' if best is None else f'{best:g} nH'}")
    if gaps:
        print(f"error: {len(gaps)} figures missing, first {gaps[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
