#!/usr/bin/env python3
# Compression readings from the stepped drive

import argparse
import csv
import math
import os
import sys

import spectrum
import wrdata

READ_PERIODS = 10
SETTLED_SHARE = 0.005
LOAD_OHMS = 50.0


class ScheduleError(ValueError):
    pass


def read_schedule(path):
    if not os.path.isfile(path):
        raise ScheduleError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = [line for line in stream if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ScheduleError(f"{path}: no steps")

    steps = []
    for number, row in enumerate(rows, 1):
        try:
            steps.append({
                "step": int(row["step"]),
                "start": float(row["start_s"]),
                "stop": float(row["stop_s"]),
                "pin": float(row["pin_dbm"]),
                "held": bool(int(row["held"])),
            })
        except (KeyError, TypeError, ValueError):
            raise ScheduleError(f"{path}: row {number} is not step,start_s,stop_s,pin_dbm,held") from None
        if not all(math.isfinite(steps[-1][key]) for key in ("start", "stop", "pin")):
            raise ScheduleError(f"{path}: row {number} holds NaN")
    return steps


def check_fit(steps, time, f0):
    """The steps must follow one another in rising drive, whole periods long, inside the record."""
    slack = 1e-6 / f0
    for before, after in zip(steps, steps[1:]):
        if after["pin"] <= before["pin"]:
            raise ScheduleError(f"step {after['step']}: the drive does not rise")
        if abs(after["start"] - before["stop"]) > slack:
            raise ScheduleError(f"step {after['step']} does not start where step {before['step']} stops")
    for step in steps:
        periods = (step["stop"] - step["start"]) * f0
        needed = 2 * READ_PERIODS if step["held"] else READ_PERIODS
        if abs(periods - round(periods)) > 1e-6 or round(periods) < needed:
            raise ScheduleError(
                f"step {step['step']}: {periods:.3f} carrier periods, where a whole number of at least {needed} is needed")
    if steps[0]["start"] < time[0] - slack or steps[-1]["stop"] > time[-1] + slack:
        raise ScheduleError(
            f"the schedule runs from {steps[0]['start']:.6e} to {steps[-1]['stop']:.6e} s, "
            f"the data from {time[0]:.6e} to {time[-1]:.6e} s")


def read_step(step, time, table, f0):
    end = step["stop"]
    amplitude, _ = spectrum.harmonic(time, table["v_load"], f0, 1, READ_PERIODS, end)
    second, _ = spectrum.harmonic(time, table["v_load"], f0, 2, READ_PERIODS, end)
    step["pout"] = spectrum.dbm(amplitude, LOAD_OHMS)
    step["gain"] = step["pout"] - step["pin"]
    step["hd2"] = 20.0 * math.log10(max(second, 1e-30) / amplitude)
    drive, _ = spectrum.harmonic(time, table["v_drive"], f0, 1, READ_PERIODS, end)
    step["driver_gain"] = 20.0 * math.log10(max(drive, 1e-30)) - step["pin"]
    for name in ("p_supply", "i_output", "i_driver"):
        step[name] = spectrum.mean(time, table[name], f0, READ_PERIODS, end)

    step["moved"] = settled(step, time, table, f0, ("i_output", "i_driver")) if step["held"] else 0.0


def settled(step, time, table, f0, names, unit="dBm"):
    """Largest share by which a held step's mean currents moved from the ten periods before; refuse 0.5% or more."""
    moved = 0.0
    end = step["stop"]
    earlier = end - READ_PERIODS / f0
    for name in names:
        now = spectrum.mean(time, table[name], f0, READ_PERIODS, end)
        before = spectrum.mean(time, table[name], f0, READ_PERIODS, earlier)
        change = abs(now - before) / max(abs(now), 1e-15)
        moved = max(moved, change)
        if change >= SETTLED_SHARE:
            raise ScheduleError(
                f"held step {step['step']} ({step['pin']:g} {unit}) has not settled: mean {name} "
                f"moved {100 * change:.2f}% between its last two sets of {READ_PERIODS} periods")
    return moved


def crossing(steps, target):
    """Drive and output power where the gain first falls to target, interpolated in dB."""
    for before, after in zip(steps, steps[1:]):
        if after["gain"] <= target < before["gain"]:
            share = (before["gain"] - target) / (before["gain"] - after["gain"])
            pin = before["pin"] + share * (after["pin"] - before["pin"])
            pout = before["pout"] + share * (after["pout"] - before["pout"])
            return pin, pout
    raise ScheduleError(f"the gain never falls 1 dB below its small-signal value (lowest {min(s['gain'] for s in steps):.2f} dB)")


def interpolate(steps, name, pin):
    """A step figure at the drive pin, linear in dB between the steps around it."""
    for before, after in zip(steps, steps[1:]):
        if before["pin"] <= pin <= after["pin"]:
            share = (pin - before["pin"]) / (after["pin"] - before["pin"])
            return before[name] + share * (after[name] - before[name])
    raise ScheduleError(f"the drive {pin:g} dBm lies outside the steps")


def peaks_at(time, table, steps, pin):
    """Peak Vce and Vcb over the whole of the first step at or above the drive pin; return the step and the peaks."""
    step = next((step for step in steps if step["pin"] >= pin - 1e-9), None)
    if step is None:
        raise ScheduleError(f"no step reaches the drive {pin:g} dBm")
    window = (step["start"], step["stop"])
    peaks = {}
    for name, prefix in (("vce_peak_driver_v", "vce_driver"), ("vce_peak_output_v", "vce_output"),
                         ("vcb_peak_cascode_v", "vcb_cascode")):
        columns = [table[key] for key in table if key.startswith(prefix)]
        if not columns:
            raise ScheduleError(f"no {prefix} columns")
        peaks[name] = max(spectrum.peak(time, values, *window) for values in columns)
    return step, peaks


def analyse(time, table, steps, f0):
    check_fit(steps, time, f0)
    for step in steps:
        read_step(step, time, table, f0)
        print(f"step {step['step']}: pin {step['pin']:.1f} dBm, pout {step['pout']:.2f} dBm, "
              f"gain {step['gain']:.2f} dB, i_output {1e3 * step['i_output']:.3f} mA, "
              f"i_driver {1e3 * step['i_driver']:.3f} mA, p_supply {1e3 * step['p_supply']:.2f} mW"
              + (f", held, currents moved {100 * step['moved']:.3f}%" if step["held"] else ""))

    if len(steps) < 4:
        raise ScheduleError("at least four steps are needed")
    gain_ss = sum(step["gain"] for step in steps[:3]) / 3
    ip1db, op1db = crossing(steps, gain_ss - 1.0)

    # Read the driver's own gain drop at the P1dB drive
    driver_ss = sum(step["driver_gain"] for step in steps[:3]) / 3
    driver_at_p1db = interpolate(steps, "driver_gain", ip1db)

    # Read peaks over the whole of the first step at or above P1dB drive
    at_p1db, peaks = peaks_at(time, table, steps, ip1db)

    # Read the harmonic at the step nearest 3 dB below P1dB
    backed_off = min(steps, key=lambda step: abs(step["pin"] - (ip1db - 3.0)))

    # Refuse figures from steps too short for the bias to settle
    for step, use in ((at_p1db, "the P1dB drive"), (backed_off, "3 dB below P1dB")):
        if not step["held"]:
            raise ScheduleError(f"step {step['step']} ({step['pin']:g} dBm) at {use} is not held, so its bias has not settled")

    return {
        "op1db_dbm": op1db,
        "ip1db_dbm": ip1db,
        "gain_ss_db": gain_ss,
        **peaks,
        "power_mw": 1e3 * at_p1db["p_supply"],
        "hd2_dbc": backed_off["hd2"],
        "driver_compression_db": driver_ss - driver_at_p1db,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read P1dB, peaks, power and HD2 from the compression transient.")
    parser.add_argument("schedule", nargs="?", default="bench/compression_steps.csv")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/compression.dat)")
    parser.add_argument("--f0", type=float, default=2.4e9)
    args = parser.parse_args(argv)

    data = args.data
    if data is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("error: give --data or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        data = os.path.join(os.environ["SIGNOFF_DIR"], "compression.dat")

    try:
        print(f"reading {data} and {args.schedule}")
        table, names = wrdata.read_table(data)
        time = table[names[0]]
        for name in ("v_load", "p_supply", "i_output", "i_driver", "v_drive"):
            wrdata.column(table, data, name)
        for prefix in ("vce_driver", "vce_output", "vcb_cascode"):
            wrdata.group(table, data, prefix)
        steps = read_schedule(args.schedule)
        offset = wrdata.column(table, data, "drive_offset_db")
        if len(offset) == 0 or max(offset) - min(offset) > 1e-6:
            raise ScheduleError(f"{data}: drive_offset_db is not one constant")
        for step in steps:
            step["pin"] += float(offset[0])
        if offset[0] != 0:
            print(f"drive offset {float(offset[0]):g} dB above the schedule")
        figures = analyse(time, table, steps, args.f0)
    except (wrdata.DataError, spectrum.SpectrumError, ScheduleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
