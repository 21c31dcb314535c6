#!/usr/bin/env python3
# Model bench

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "tools"))

import compression  # noqa: E402
import schedule  # noqa: E402
import spectrum  # noqa: E402
import wrdata  # noqa: E402

F0 = 2.4e9
BOLTZMANN_OVER_Q = 8.617333e-5

# Driver AM-AM steps: a small-signal reference, then held steps past the P1dB drive of every corner
DRIVER_REFERENCE_DBM = -26.0
DRIVER_HELD_DBM = (-16.0, -12.0, -10.0, -8.0, -6.0, -4.0)
DRIVER_HELD_PERIODS = 60

# Output-stage steps: peak drive at IN against VSS, from small signal to well past P1dB
OUTPUT_REFERENCE_V = 0.02
OUTPUT_HELD_V = (0.13, 0.18, 0.23, 0.28)
OUTPUT_HELD_PERIODS = 40

# Transistor steps: a small-signal reference, then held steps either side of the model's P1dB drive
BRACKET_REFERENCE_DBM = -26.0
BRACKET_OFFSETS_DB = (-1.5, -0.5, 0.5, 1.5)
BRACKET_HELD_PERIODS = 60
REFERENCE_PERIODS = 20
STEP_EDGE_S = 5e-12

# Driver runs: IBIAS in uA, with the search's code at each
DRIVER_IBIAS_UA = (8.0, 10.0, 12.0)

# The knee is read at this multiple of Iq, near the current peak at P1dB drive
KNEE_CURRENT_RATIO = 2.5
KNEE_DROP = 0.9

# Comparator input overdrives (V): the comparator hold bench's, and a quarter of the Iq step across Rsense
DELAY_OVERDRIVE_LARGE_V = 1.5e-3
DELAY_OVERDRIVE_SMALL_V = 0.4e-3

# Calibration target: IREF x 100 at the model's IREF
IREF_UA = 100.0
TARGET_RATIO = 100.0


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"model: {text}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


# Decks

def run_deck(env, name, title, body, params=None, settings=None, before=()):
    """Write NAME.sp around model/decks/BODY.cir, run ngspice in the run folder and return its log."""
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    if settings:
        lines.append(".control")
        lines += [f"set {key} = {value}" for key, value in settings.items()]
        lines.append(".endc")
    lines += [f".include {path}" for path in before]
    lines.append(f".include {os.path.join(ROOT, 'model', 'decks', body + '.cir')}")
    lines.append(".end")

    deck = os.path.join(env["dir"], f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write("\n".join(lines) + "\n")

    # Keep ngspice's notes apart, because they would otherwise break into the echoed lines
    log_path = os.path.join(env["dir"], f"{name}.log")
    notes_path = os.path.join(env["dir"], f"{name}.err")
    start = time.monotonic()
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck], cwd=env["dir"], stdout=log, stderr=notes)
    seconds = time.monotonic() - start
    with open(log_path, errors="replace") as stream:
        text = stream.read()
    with open(notes_path, errors="replace") as stream:
        notes_text = stream.read()

    # Refuse a run that failed, even where ngspice kept going
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log_path} and {notes_path}")
    for line in (text + notes_text).splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "timestep too small" in line.lower():
            raise BenchError(f"{name}: {line.strip()} (see {log_path} and {notes_path})")
    progress(f"{name} ran in {seconds:.1f} s")
    return text


def tagged(text, tag, fields, name):
    """Rows of numbers from the lines that start with tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise BenchError(f"{name}: '{line.strip()}' does not hold {fields} numbers")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{name}: '{line.strip()}' holds something that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{name}: '{line.strip()}' holds NaN")
        rows.append(row)
    if not rows:
        raise BenchError(f"{name}: no '{tag}' line in the log")
    return rows


def code_params(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(6)}


def write_drive(env, name, steps, peak=schedule.emf_peak):
    """Envelope source and step table for a stepped drive, with steps as (level, periods, held).

    The level is the available power in dBm, or with peak=dbv_peak the peak drive in dBV.
    """
    rows, elapsed = [], 0
    for number, (level, periods, held) in enumerate(steps, 1):
        rows.append((number, elapsed / F0, (elapsed + periods) / F0, level, held))
        elapsed += periods
    points = schedule.pwl(rows, STEP_EDGE_S, peak)
    drive = os.path.join(env["dir"], f"{name}_drive.inc")
    with open(drive, "w") as stream:
        stream.write("Venv ENV 0 PWL(" + " ".join(f"{t:.12e} {v:.9g}" for t, v in points) + ")\n")
        stream.write(f".param t_stop={rows[-1][2]:.12e}\n")
    table = [{"step": r[0], "start": r[1], "stop": r[2], "pin": r[3], "held": r[4]} for r in rows]
    return drive, table


def dbv_peak(level):
    return 10 ** (level / 20)


def read_data(env, name, columns):
    path = os.path.join(env["dir"], name)
    table, names = wrdata.read_table(path)
    for column in columns:
        wrdata.column(table, path, column)
    return table[names[0]], table


# Output-stage clipping, the same equation as tiara_output in model/tiara_model.sv

def clipped_current(swing_ma, iq_ma, degeneration, top=math.inf, phases=128):
    """Fundamental and mean (mA) of the degenerated stage's current for a small-signal swing."""
    theta = 2 * np.pi * np.arange(phases) / phases
    drive = (1 + degeneration) * swing_ma / iq_ma * np.cos(theta)
    log_y = drive / (1 + degeneration)
    for _ in range(60):
        log_y = log_y - (log_y + degeneration * (np.exp(log_y) - 1) - drive) / (1 + degeneration * np.exp(log_y))
    y = np.minimum(np.exp(log_y), top)
    return iq_ma * 2 * np.mean(y * np.cos(theta)), iq_ma * np.mean(y)


def fit_degeneration(points, iq_ma, top):
    """Degeneration ratio whose clipping best matches (swing, fundamental) pairs, by golden section in log m.

    Returns the ratio and the rms and largest misfit of the fundamental in percent (as a log ratio).
    """
    def error(log_m):
        m = math.exp(log_m)
        return sum((math.log(clipped_current(x, iq_ma, m, top)[0]) - math.log(i1)) ** 2 for x, i1 in points)

    low, high = math.log(0.2), math.log(100.0)
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(60):
        if error(a) < error(b):
            high, b = b, a
            a = high - ratio * (high - low)
        else:
            low, a = a, b
            b = low + ratio * (high - low)
    best = (low + high) / 2
    if best < math.log(0.21) or best > math.log(99.0):
        raise BenchError(f"the degeneration fit ran to the end of its range (m {math.exp(best):.3g})")
    m = math.exp(best)
    misfits = [math.log(clipped_current(x, iq_ma, m, top)[0] / i1) for x, i1 in points]
    rms = 100 * math.sqrt(sum(e * e for e in misfits) / len(misfits))
    return m, rms, 100 * max(abs(e) for e in misfits)


# Block runs

def sense_threshold(env):
    text = run_deck(env, "sense_threshold", "Model bench: comparator threshold", "sense_threshold")
    rsense, rref = tagged(text, "sense_point", 2, "sense_threshold")[0]
    if not (rsense > 0 and rref > 0):
        raise BenchError(f"sense_threshold: resistances {rsense} and {rref} ohm")
    return {"rsense_ohm": rsense, "rref_ohm": rref, "threshold_ma": IREF_UA * 1e-3 * rref / rsense}


def read_delays(text):
    """Decision delays (ns) at each overdrive and direction from the delay deck's log."""
    rows = tagged(text, "delay_point", 2, "sense_delay")
    if len(rows) != 4:
        raise BenchError(f"sense_delay: {len(rows)} of 4 decisions timed")
    signs = [1 if input_mv > 0 else -1 for input_mv, _ in rows]
    if signs != [1, -1, 1, -1]:
        raise BenchError("sense_delay: the inputs of the timed strobes do not alternate from a rise")
    for input_mv, delay in rows:
        if not 0 < delay < 250:
            raise BenchError(f"sense_delay: a decision of {delay:g} ns at {input_mv:g} mV")
    return {
        "cmp_delay_ns": max(delay for _, delay in rows),
        "cmp_delay_large_ns": max(delay for _, delay in rows[:2]),
        "cmp_delay_small_ns": max(delay for _, delay in rows[2:]),
        "cmp_delay_rise_ns": max(rows[0][1], rows[2][1]),
        "cmp_delay_fall_ns": max(rows[1][1], rows[3][1]),
    }


def sense_delay(env, threshold_ma, rsense_ohm):
    params = {
        "threshold": f"{threshold_ma * 1e-3:.9e}",
        "rsense": f"{rsense_ohm:.9g}",
        "large": f"{DELAY_OVERDRIVE_LARGE_V:g}",
        "small": f"{DELAY_OVERDRIVE_SMALL_V:g}",
    }
    text = run_deck(env, "sense_delay", "Model bench: comparator decision delay", "sense_delay", params=params)
    return read_delays(text)


def iq_units(ratio, code, en, base, half):
    """Mirror units above the base cell, scaled by IBIAS over 10 uA, as tiara_iq takes them."""
    n = code + np.where(en, 0.0, half)
    return ratio * (base + n) - base


def fit_iq(points):
    """Iq = iq0 + lsb s + curve s^2 fitted to (IBIAS uA, EN, code, Iq mA) points.

    The base-cell count and the half-step weight are searched on a grid, coarse and then fine around the
    best point; the rest is linear least squares.
    """
    ibias, en, code, iq = (np.array(column, dtype=float) for column in zip(*points))
    ratio = ibias / 10.0
    enabled = en > 0.5
    if not (np.any(enabled) and np.any(~enabled) and len(set(ibias)) > 1):
        raise BenchError("iq_code: the points need both EN levels and more than one IBIAS")

    def residual(base, half):
        s = iq_units(ratio, code, enabled, base, half)
        matrix = np.column_stack([np.ones_like(s), s, s * s])
        coefficients, *_ = np.linalg.lstsq(matrix, iq, rcond=None)
        error = (matrix @ coefficients - iq) / iq
        return math.sqrt(np.mean(error ** 2)), coefficients, np.max(np.abs(error))

    best = None
    grids = [(np.arange(20.0, 100.0, 0.5), np.arange(0.2, 0.8001, 0.02))]
    for stage in range(2):
        bases, halves = grids[stage]
        for base in bases:
            for half in halves:
                rms, coefficients, worst = residual(base, half)
                if best is None or rms < best[0]:
                    best = (rms, base, half, coefficients, worst)
        if stage == 0:
            grids.append((np.arange(best[1] - 0.5, best[1] + 0.5001, 0.05),
                          np.arange(best[2] - 0.02, best[2] + 0.02001, 0.001)))
    rms, base, half, (iq0, lsb, curve), worst = best
    if base <= 20.0 or base >= 99.5 or half <= 0.2 or half >= 0.8:
        raise BenchError(f"iq_code: the fit ran to the end of its grid (base {base:.2f}, half step {half:.3f})")
    return {
        "iq0_ma": iq0,
        "iq_lsb_ma": lsb,
        "iq_curve_ma": curve,
        "iq_base_units": base,
        "iq_half_units": half,
        "iq_fit_rms_pct": 100 * rms,
        "iq_fit_worst_pct": 100 * worst,
    }


def fitted_iq(fit, ibias_ua, code, en):
    s = float(iq_units(ibias_ua / 10.0, code, en, fit["iq_base_units"], fit["iq_half_units"]))
    return fit["iq0_ma"] + fit["iq_lsb_ma"] * s + fit["iq_curve_ma"] * s * s


def search_code(fit, ibias_ua, threshold_ma):
    """The code that the search reaches on the fitted Iq, keeping a bit while Iq stays below the threshold."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if fitted_iq(fit, ibias_ua, trial, True) < threshold_ma:
            code = trial
    return code


def iq_against_code(env, threshold_ma):
    text = run_deck(env, "iq_code", "Model bench: Iq against code and IBIAS", "iq_code",
                    settings={"threshold": f"{threshold_ma * 1e-3:.9e}"})
    searched = re.findall(r"^search_code (\d+)\s*$", text, re.MULTILINE)
    if len(searched) != 1:
        raise BenchError("iq_code: no search_code line")
    code = int(searched[0])
    points = [(ib, en, c, 1e3 * iq) for ib, en, c, iq in tagged(text, "iq_point", 4, "iq_code")]
    operating = {int(c): iq for ib, en, c, iq in points if ib == 10 and en == 0}
    if sorted(operating) != list(range(64)):
        raise BenchError(f"iq_code: {len(operating)} of 64 codes in operation")
    if code in (0, 63):
        raise BenchError(f"iq_code: the search ended at code {code}")
    fit = fit_iq(points)

    # Write Iq against code for the datasheet
    csv_path = os.path.join(env["dir"], "iq_code.csv")
    with open(csv_path, "w") as stream:
        stream.write("code,iq_ma,iq_model_ma\n")
        for c in range(64):
            stream.write(f"{c},{operating[c]:.6f},{fitted_iq(fit, 10.0, c, False):.6f}\n")
    progress(f"wrote {csv_path}")

    return dict(fit, code=code, iq_ma=operating[code])


def output_stage(env, code):
    steps = [(20 * math.log10(OUTPUT_REFERENCE_V), REFERENCE_PERIODS, False)]
    steps += [(20 * math.log10(volts), OUTPUT_HELD_PERIODS, True) for volts in OUTPUT_HELD_V]
    drive, table = write_drive(env, "output_stage", steps, peak=dbv_peak)
    text = run_deck(env, "output_stage", "Model bench: output stage at the calibrated code", "output_stage",
                    params=code_params(code), before=[drive])
    iq, collector, _ = tagged(text, "output_op", 3, "output_stage")[0]
    gm_dc = abs(tagged(text, "output_gm_dc", 1, "output_stage")[0][0])
    drive_re, drive_im, load_re, load_im = tagged(text, "output_drive", 4, "output_stage")[0]
    out_re, out_im, transfer_re, transfer_im = tagged(text, "output_injection", 4, "output_stage")[0]

    # Refer the load voltage to a collector current through the transfer of the current injected at OUT
    transfer = complex(transfer_re, transfer_im)
    collector_current = complex(load_re, load_im) / transfer
    gm = abs(collector_current) / abs(complex(drive_re, drive_im))
    thermal = BOLTZMANN_OVER_Q * (env["temp"] + 273.15)
    figures = {
        "output_iq_ma": 1e3 * iq,
        "collector_v": collector,
        "output_gm_ms": 1e3 * gm,
        "output_gm_dc_ms": 1e3 * gm_dc,
        "degeneration_dc": iq / (gm_dc * thermal) - 1,
        "collector_load_ohm": abs(complex(out_re, out_im)),
        "transfer_ohm": abs(transfer),
    }

    # Read the collector current's fundamental at every step through the load's transfer
    time_s, data = read_data(env, "output_amam.dat", ("v_drive", "v_load", "i_output"))
    compression.check_fit(table, time_s, F0)
    rows = []
    for step in table:
        if step["held"]:
            compression.settled(step, time_s, data, F0, ("i_output",), unit="dBV")
        drive_v, _ = spectrum.harmonic(time_s, data["v_drive"], F0, 1, compression.READ_PERIODS, step["stop"])
        load_v, _ = spectrum.harmonic(time_s, data["v_load"], F0, 1, compression.READ_PERIODS, step["stop"])
        mean = spectrum.mean(time_s, data["i_output"], F0, compression.READ_PERIODS, step["stop"])
        rows.append((drive_v, 1e3 * load_v / abs(transfer), 1e3 * mean))

    # Fit the degeneration at 2.4 GHz to the clipping steps, with the knee of the collector load
    reference = rows[0]
    step_gm = reference[1] / reference[0]
    pairs = [(step_gm * drive_v, current) for drive_v, current, _ in rows[1:]]
    return figures, pairs, rows


def output_knee(env, iq_ma, collector_v):
    current = KNEE_CURRENT_RATIO * iq_ma * 1e-3
    text = run_deck(env, "output_knee", "Model bench: output stage knee", "output_knee",
                    settings={"knee_current": f"{current:.9e}"})
    points = np.array(tagged(text, "knee_point", 2, "output_knee"))
    volts, amps = points[:, 0], points[:, 1]
    if np.any(np.diff(volts) >= 0):
        raise BenchError("output_knee: the sweep does not fall")
    if collector_v > volts[0] or collector_v < volts[-1]:
        raise BenchError(f"output_knee: the collector voltage {collector_v:.3f} V is outside the sweep")
    reference = np.interp(collector_v, volts[::-1], amps[::-1])

    # Walk down from the collector voltage to the first point below the drop
    below = np.nonzero((volts < collector_v) & (amps < KNEE_DROP * reference))[0]
    if below.size == 0:
        raise BenchError("output_knee: the current never falls to the knee")
    k = below[0]
    target = KNEE_DROP * reference
    knee = volts[k] + (target - amps[k]) * (volts[k - 1] - volts[k]) / (amps[k - 1] - amps[k])
    return {"knee_v": knee, "knee_current_ma": 1e3 * reference}


def drive_settled(step, time_s, drive, name):
    """Refuse a held step whose drive fundamental moved by SETTLED_SHARE or more over its last ten periods.

    The output stage's mean current is read through the board's choke, which rings with the 1 nF on VCCPA
    for longer than a held step at the deepest compression, so the driver's table is judged on its drive.
    """
    window = compression.READ_PERIODS / F0
    now, _ = spectrum.harmonic(time_s, drive, F0, 1, compression.READ_PERIODS, step["stop"])
    before, _ = spectrum.harmonic(time_s, drive, F0, 1, compression.READ_PERIODS, step["stop"] - window)
    change = abs(now - before) / max(abs(now), 1e-15)
    if change >= compression.SETTLED_SHARE:
        raise BenchError(f"{name}: held step {step['step']} ({step['pin']:g} dBm) has not settled: its drive moved "
                         f"{100 * change:.2f}% between its last two sets of {compression.READ_PERIODS} periods")
    return change


def driver_amam(env, code, ibias_ua, levels=None):
    """Driver gain and AM-AM at one IBIAS; levels holds further deck parameters of the case."""
    name = f"driver_amam_{ibias_ua:g}ua"
    steps = [(DRIVER_REFERENCE_DBM, REFERENCE_PERIODS, False)]
    steps += [(pin, DRIVER_HELD_PERIODS, True) for pin in DRIVER_HELD_DBM]
    drive, table = write_drive(env, name, steps)
    params = dict(code_params(code), ibias_current=f"{ibias_ua * 1e-6:.6g}")
    params.update(levels or {})
    text = run_deck(env, name, f"Model bench: driver AM-AM into the output stage's input at IBIAS {ibias_ua:g} uA",
                    "driver_amam", params=params, settings={"datafile": f"{name}.dat"}, before=[drive])
    gain_re, gain_im = tagged(text, "driver_ac", 2, name)[0]
    low_re, low_im = tagged(text, "driver_ac_low", 2, name)[0]
    driver_ic, _ = tagged(text, "driver_op", 2, name)[0]

    time_s, data = read_data(env, f"{name}.dat", ("v_drive", "i_driver", "i_output"))
    compression.check_fit(table, time_s, F0)
    rows = []
    for step in table:
        if step["held"]:
            compression.settled(step, time_s, data, F0, ("i_driver",))
            drive_settled(step, time_s, data["v_drive"], name)
            try:
                compression.settled(step, time_s, data, F0, ("i_output",))
            except compression.ScheduleError as error:
                progress(f"note: {name}: {error}; the table takes the drive, which settled")
        drive_v, _ = spectrum.harmonic(time_s, data["v_drive"], F0, 1, compression.READ_PERIODS, step["stop"])
        mean = spectrum.mean(time_s, data["i_output"], F0, compression.READ_PERIODS, step["stop"])
        gain = 20 * math.log10(drive_v / schedule.emf_peak(step["pin"]))
        rows.append({"pin": step["pin"], "drive_v": drive_v, "gain": gain, "output_mean_ma": 1e3 * mean})

    reference = rows[0]
    for row in rows:
        row["compression"] = reference["gain"] - row["gain"]
        progress(f"driver at {ibias_ua:g} uA, step {row['pin']:g} dBm: drive {row['drive_v']:.4f} V, "
                 f"compression {row['compression']:.3f} dB, output stage mean {row['output_mean_ma']:.3f} mA")

    return {
        "ibias_ua": ibias_ua,
        "code": code,
        "gain": abs(complex(gain_re, gain_im)),
        "gain_low": abs(complex(low_re, low_im)),
        "gain_reference_step": 10 ** (reference["gain"] / 20),
        "ic_ma": 1e3 * driver_ic,
        "table": [(row["pin"], row["compression"]) for row in rows],
    }


def driver_cases(env, fit, threshold_ma, code):
    """Driver runs at every IBIAS of DRIVER_IBIAS_UA, at the code that the search reaches there."""
    cases = []
    for ibias_ua in DRIVER_IBIAS_UA:
        case_code = code if ibias_ua == 10.0 else search_code(fit, ibias_ua, threshold_ma)
        if case_code in (0, 63):
            raise BenchError(f"the search on the fitted Iq ends at code {case_code} at IBIAS {ibias_ua:g} uA")
        cases.append(driver_amam(env, case_code, ibias_ua))
    figures = {}
    for case in cases:
        suffix = f"{case['ibias_ua']:g}ua"
        figures[f"driver_gain_{suffix}"] = case["gain"]
        figures[f"driver_gain_reference_step_{suffix}"] = case["gain_reference_step"]
        figures[f"driver_gain_low_{suffix}"] = case["gain_low"]
        figures[f"driver_ic_ma_{suffix}"] = case["ic_ma"]
        figures[f"driver_code_{suffix}"] = case["code"]
    return figures, cases


# Model

def sv_list(values, digits):
    return "'{" + ", ".join(f"{value:.{digits}f}" for value in values) + "}"


def params_lines(corner, temp, figures, cases=None):
    """Macro lines of tiara_params.svh; without driver cases only the calibration plant's."""
    lines = [
        f"// Block figures of the model bench at {corner}, {temp:g} C",
        f"`define TIARA_IQ0_MA {figures['iq0_ma']:.6g}",
        f"`define TIARA_IQ_LSB_MA {figures['iq_lsb_ma']:.6g}",
        f"`define TIARA_IQ_CURVE_MA {figures['iq_curve_ma']:.6g}",
        f"`define TIARA_IQ_BASE_UNITS {figures['iq_base_units']:.4f}",
        f"`define TIARA_IQ_HALF_UNITS {figures['iq_half_units']:.4f}",
        f"`define TIARA_CMP_TH_MA {figures['threshold_ma']:.6g}",
        f"`define TIARA_RSENSE_OHM {figures['rsense_ohm']:.6g}",
        f"`define TIARA_CMP_DELAY_NS {figures['cmp_delay_ns']:.4g}",
    ]
    if cases is None:
        return lines

    # Every case has the same drive steps, so one axis serves all tables
    axis = [pin for pin, _ in cases[0]["table"]]
    if any([pin for pin, _ in case["table"]] != axis for case in cases):
        raise BenchError("the driver cases have different drive steps")
    lines += [
        f"`define TIARA_DRIVER_CASES {len(cases)}",
        f"`define TIARA_DRIVER_IBIAS_UA {sv_list([case['ibias_ua'] for case in cases], 3)}",
        f"`define TIARA_DRIVER_GAIN {sv_list([case['gain'] for case in cases], 6)}",
        f"`define TIARA_DRIVER_GAIN_LOW {sv_list([case['gain_low'] for case in cases], 6)}",
        f"`define TIARA_DRIVER_POINTS {len(axis)}",
        f"`define TIARA_DRIVER_PIN_DBM {sv_list(axis, 3)}",
        "`define TIARA_DRIVER_COMPRESSION_DB '{"
        + ", ".join(sv_list([db for _, db in case["table"]], 5) for case in cases) + "}",
        f"`define TIARA_OUT_GM_MS {figures['output_gm_ms']:.6g}",
        f"`define TIARA_OUT_IQ_MA {figures['output_iq_ma']:.6g}",
        f"`define TIARA_OUT_DEGENERATION {figures['degeneration']:.6g}",
        f"`define TIARA_LOAD_OHM {figures['collector_load_ohm']:.6g}",
        f"`define TIARA_TRANSFER_OHM {figures['transfer_ohm']:.6g}",
        f"`define TIARA_COLLECTOR_V {figures['collector_v']:.6g}",
        f"`define TIARA_KNEE_V {figures['knee_v']:.6g}",
    ]
    return lines


def write_params(env, figures, cases=None):
    path = os.path.join(env["dir"], "tiara_params.svh")
    with open(path, "w") as stream:
        stream.write("\n".join(params_lines(env["corner"], env["temp"], figures, cases)) + "\n")
    progress(f"wrote {path}")


def model_figures(text):
    """Every 'name = number' line that the model testbench printed."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"the model printed '{line.strip()}'") from None
    return values


def run_model(env, calibration=False):
    binary = os.path.join(env["dir"], "tiara_model.vvp")
    sources = [os.path.join(ROOT, path) for path in ("model/tiara_model.sv", "model/tiara_model_tb.sv", "rtl/cal_sar.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-DTIARA_PARAMS", "-I", env["dir"], "-s", "tiara_model_tb",
                            "-o", binary, *sources], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed: " + (build.stderr or build.stdout).strip())

    plusargs = ["+calibration"] if calibration else []
    run = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=env["dir"], capture_output=True, text=True)
    with open(os.path.join(env["dir"], "tiara_model.log"), "w") as stream:
        stream.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("the model failed: " + (run.stdout + run.stderr).strip().splitlines()[-1])
    for line in run.stdout.splitlines():
        if line.startswith("model:"):
            print(line, flush=True)
    values = model_figures(run.stdout)
    wanted = ["code", "iq_ma", "iq_error_pct", "fault"]
    if not calibration:
        wanted += ["gain_db", "gain_step_db", "ip1db_dbm", "op1db_dbm", "driver_compression_db", "output_compression_db", "mean_ma"]
    missing = [name for name in wanted if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError("the model printed no " + ", ".join(missing))
    if values["fault"] != 0:
        raise BenchError(f"the model's calibration ended at a rail (code {values['code']:g})")
    return values


# Transistors

def transistor_p1db(env, centre_dbm):
    steps = [(BRACKET_REFERENCE_DBM, REFERENCE_PERIODS, False)]
    steps += [(round(centre_dbm + offset, 2), BRACKET_HELD_PERIODS, True) for offset in BRACKET_OFFSETS_DB]
    if steps[1][0] - 3 < BRACKET_REFERENCE_DBM:
        raise BenchError(f"the model's P1dB drive {centre_dbm:.2f} dBm lies too close to the reference step")
    drive, table = write_drive(env, "compression_bracket", steps)
    text = run_deck(env, "compression_bracket", "Model bench: whole-circuit compression around the model's P1dB",
                    "compression_bracket", before=[drive])
    step_db = tagged(text, "chain_gain_step", 1, "compression_bracket")[0][0]
    codes = re.findall(r"^code = (\d+)\s*$", text, re.MULTILINE)
    if len(codes) != 1:
        raise BenchError("compression_bracket: no trim search code in the log")

    time_s, data = read_data(env, "compression_bracket.dat", ("v_load", "p_supply", "i_output", "i_driver", "v_drive"))
    compression.check_fit(table, time_s, F0)
    for step in table:
        try:
            compression.read_step(step, time_s, data, F0)
        except compression.ScheduleError as error:
            raise BenchError(f"compression_bracket: {error}") from None
        progress(f"transistor step {step['pin']:g} dBm: pout {step['pout']:.3f} dBm, gain {step['gain']:.3f} dB, "
                 f"output stage mean {1e3 * step['i_output']:.3f} mA")

    # Interpolate P1dB between the held steps, which must bracket it
    reference, held = table[0], table[1:]
    target = reference["gain"] - 1.0
    if not held[0]["gain"] > target >= held[-1]["gain"]:
        raise BenchError(f"the transistors' gain at {held[0]['pin']:g} to {held[-1]['pin']:g} dBm "
                         f"({held[0]['gain']:.3f} to {held[-1]['gain']:.3f} dB) does not bracket "
                         f"{target:.3f} dB, so the model's P1dB is more than 1.5 dB of drive off")
    ip1db, op1db = compression.crossing(held, target)
    driver = reference["driver_gain"] - compression.interpolate(held, "driver_gain", ip1db)
    return {
        "code": int(codes[0]),
        "mean_ma": 1e3 * compression.interpolate(held, "i_output", ip1db),
        "gain_db": reference["gain"],
        "gain_step_db": step_db,
        "ip1db_dbm": ip1db,
        "op1db_dbm": op1db,
        "driver_compression_db": driver,
        "output_compression_db": 1.0 - driver,
    }


def calibration_figures(env):
    """Block runs that the model's calibration takes: the comparator's threshold and delay, and Iq against code."""
    figures = sense_threshold(env)
    progress(f"comparator threshold {figures['threshold_ma']:.4f} mA")
    figures.update(sense_delay(env, figures["threshold_ma"], figures["rsense_ohm"]))
    progress(f"comparator decision {figures['cmp_delay_ns']:.2f} ns after the falling CLK edge")
    figures.update(iq_against_code(env, figures["threshold_ma"]))
    progress(f"calibrated code {figures['code']}, Iq {figures['iq_ma']:.4f} mA, half step {figures['iq_half_units']:.3f} units")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block runs, the model and the transistors' P1dB.")
    parser.add_argument("--calibration", action="store_true",
                        help="run only the blocks of the calibration plant and the model's calibration")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        env = environment()
        progress(f"corner {env['corner']}, {env['temp']:g} C, in {env['dir']}")
        figures = calibration_figures(env)
        if args.calibration:
            write_params(env, figures)
            model = run_model(env, calibration=True)
        else:
            output, pairs, rows = output_stage(env, figures["code"])
            figures.update(output)
            figures.update(output_knee(env, figures["iq_ma"], figures["collector_v"]))
            top = 1 + (figures["collector_v"] - figures["knee_v"]) / (figures["collector_load_ohm"] * figures["output_iq_ma"] * 1e-3)
            fit = fit_degeneration(pairs, figures["output_iq_ma"], top)
            figures["degeneration"], figures["degeneration_fit_rms_pct"], figures["degeneration_fit_worst_pct"] = fit
            for (drive_v, current, mean), (swing, _) in zip(rows[1:], pairs):
                fitted, _ = clipped_current(swing, figures["output_iq_ma"], figures["degeneration"], top)
                progress(f"output step {drive_v:.3f} V: collector current {current:.3f} mA peak ({fitted:.3f} mA fitted), "
                         f"{mean:.3f} mA mean")
            driver, cases = driver_cases(env, figures, figures["threshold_ma"], figures["code"])
            figures.update(driver)
            write_params(env, figures, cases)
            model = run_model(env)
            progress(f"model P1dB {model['op1db_dbm']:.3f} dBm at {model['ip1db_dbm']:.3f} dBm drive")
            transistors = transistor_p1db(env, model["ip1db_dbm"])
    except (BenchError, wrdata.DataError, spectrum.SpectrumError, compression.ScheduleError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in model.items():
        if name != "fault":
            print(f"model_{name} = {value:.6g}")
    if args.calibration:
        print(f"iq_error_pct = {model['iq_error_pct']:.4f}")
    else:
        for name, value in transistors.items():
            print(f"transistor_{name} = {value:.6g}")
        print(f"mean_error_pct = {100 * (model['mean_ma'] / transistors['mean_ma'] - 1):.4f}")
        print(f"p1db_error_db = {model['op1db_dbm'] - transistors['op1db_dbm']:.4f}")
        print(f"gain_step_error_db = {model['gain_step_db'] - transistors['gain_step_db']:.4f}")
    progress(f"finished in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
