#!/usr/bin/env python3
# Load-mismatch record: peak voltages at the matched-load P1dB drive

import argparse
import os
import re
import sys

import compression
import spectrum
import wrdata

LOADS = {0: "50 ohm", 1: "16.7 ohm", 2: "150 ohm", 3: "30 + j40 ohm", 4: "30 - j40 ohm",
         5: "40 + j30 ohm (2:1)", 6: "34.5 + j36.2 ohm (2.5:1)", 7: "46.2 + j19.2 ohm (1.5:1)"}
VCB_LIMIT = 3.5
VCE_LIMIT = 1.5


class RecordError(ValueError):
    pass


def run_folder(runs, corner, load):
    """The run folder of one corner and load, named by signoff from the corner and its settings."""
    if not os.path.isdir(runs):
        raise RecordError(f"{runs}: no such folder")
    pattern = re.compile(rf"^{re.escape(corner)}_(.*_)?load_{load}(\.0)?(_.*)?$")
    found = sorted(name for name in os.listdir(runs) if pattern.match(name))
    if len(found) != 1:
        raise RecordError(f"{runs}: {len(found)} run folders for {corner} with load = {load}")
    return os.path.join(runs, found[0])


def read_run(folder, steps):
    data = os.path.join(folder, "compression.dat")
    table, names = wrdata.read_table(data)
    for name in ("v_load", "p_supply", "i_output", "i_driver", "v_drive"):
        wrdata.column(table, data, name)
    for prefix in ("vce_driver", "vce_output", "vcb_cascode"):
        wrdata.group(table, data, prefix)
    time = table[names[0]]
    compression.check_fit(steps, time, 2.4e9)
    return time, table


def corner_record(runs, corner, loads, schedule):
    """Matched-load P1dB drive of the corner, then every load's peaks at that drive."""
    steps = compression.read_schedule(schedule)
    time, table = read_run(run_folder(runs, corner, 0), steps)
    matched = compression.analyse(time, table, [dict(step) for step in steps], 2.4e9)
    drive = matched["ip1db_dbm"]
    rows = []
    for load in loads:
        try:
            time, table = read_run(run_folder(runs, corner, load), steps)
            _, peaks = compression.peaks_at(time, table, steps, drive)
        except (RecordError, wrdata.DataError, spectrum.SpectrumError, compression.ScheduleError) as error:
            rows.append((load, None, str(error)))
            continue
        rows.append((load, peaks, None))
    return drive, matched, rows


def meets(peaks):
    return (peaks["vcb_peak_cascode_v"] <= VCB_LIMIT and peaks["vce_peak_output_v"] <= VCE_LIMIT
            and peaks["vce_peak_driver_v"] <= VCE_LIMIT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the load-mismatch record from the compression runs.")
    parser.add_argument("--runs", required=True, help="the compression_load run folders (spec/compression_load)")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--loads", default="1,2,3,4")
    parser.add_argument("--schedule", default="bench/compression_steps.csv")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    failures = []
    lines = []
    try:
        loads = [int(load) for load in args.loads.split(",")]
        if any(load not in LOADS or load == 0 for load in loads):
            raise RecordError(f"loads must be among 1 to 7, not {args.loads}")
        for corner in [corner for corner in args.corners.split(",") if corner]:
            print(f"reading {corner}")
            try:
                drive, matched, rows = corner_record(args.runs, corner, loads, args.schedule)
            except (RecordError, wrdata.DataError, spectrum.SpectrumError, compression.ScheduleError) as error:
                failures.append(f"{corner}: {error}")
                lines.append(f"| {corner} | 50 ohm | failed run | | | | |")
                continue
            lines.append(f"| {corner} | 50 ohm | {drive:.2f} | {matched['vcb_peak_cascode_v']:.3f} "
                         f"| {matched['vce_peak_output_v']:.3f} | {matched['vce_peak_driver_v']:.3f} "
                         f"| {'yes' if meets(matched) else 'no'} |")
            for load, peaks, error in rows:
                if peaks is None:
                    failures.append(f"{corner} {LOADS[load]}: {error}")
                    lines.append(f"| {corner} | {LOADS[load]} | failed run | | | | |")
                    continue
                lines.append(f"| {corner} | {LOADS[load]} | {drive:.2f} | {peaks['vcb_peak_cascode_v']:.3f} "
                             f"| {peaks['vce_peak_output_v']:.3f} | {peaks['vce_peak_driver_v']:.3f} "
                             f"| {'yes' if meets(peaks) else 'no'} |")
                print(f"{corner} {LOADS[load]}: Vcb {peaks['vcb_peak_cascode_v']:.3f} V, "
                      f"Vce {peaks['vce_peak_output_v']:.3f} / {peaks['vce_peak_driver_v']:.3f} V")
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = [
        "# Load mismatch",
        "",
        "A driver's load is a filter or a switch whose impedance moves with the antenna. This record replaces the "
        "board's 50 ohm load by a 3:1 mismatch at four phases, and by the inductive phase at 1.5:1, 2:1 and 2.5:1, behind "
        "the board's output match, at 3.6 V. Each "
        "corner is driven at its own matched-load P1dB drive, read from the 50 ohm run of the same corner, and the "
        "peaks are read over the whole held step at that drive. pa_driver and pa_output are extracted "
        "(capacitance only), bias_dac and sense_comparator are schematics.",
        "",
        f"It was written by tools/load_mismatch.py from `{args.command}` on commit {args.commit}. "
        f"The budgets are {VCB_LIMIT} V for the cascode's Vcb and {VCE_LIMIT} V for the Vce of every "
        "common-emitter HBT.",
        "",
        "| Corner | Load at the board port | Drive (dBm) | Cascode Vcb peak (V) | Output CE Vce peak (V) "
        "| Driver Vce peak (V) | Within budget |",
        "|---|---|---|---|---|---|---|",
        *lines,
    ]
    if failures:
        text += ["", "## Failed runs", ""] + [f"- {failure}" for failure in failures]
    with open(args.out, "w") as stream:
        stream.write("\n".join(text) + "\n")
    print(f"wrote {args.out}")
    if failures:
        print(f"error: {len(failures)} runs failed, first {failures[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
