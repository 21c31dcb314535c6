#!/usr/bin/env python3
# Model records: AM-AM over drive and calibration over IBIAS and temperature

import argparse
import glob
import os
import re
import subprocess
import sys

SOURCES = ("model/tiara_model.sv", "model/tiara_model_tb.sv", "rtl/cal_sar.sv")
IBIAS_UA = (8.0, 8.5, 9.0, 9.5, 10.0, 10.5, 11.0, 11.5, 12.0)
P1DB_IBIAS_UA = (8.0, 9.0, 10.0, 11.0, 12.0)
TARGET_MA = 10.0
CURVE = ("-30", "2", "0.5")


class RecordError(RuntimeError):
    pass


def figures(text):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", line.strip(), re.IGNORECASE)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_run(folder):
    """Corner, temperature and bench figures of one model bench run."""
    params = os.path.join(folder, "tiara_params.svh")
    log = os.path.join(folder, "command.log")
    for path in (params, log):
        if not os.path.isfile(path):
            raise RecordError(f"{path}: no such file")
    with open(params) as stream:
        title = stream.readline()
    match = re.search(r"at (\w+), (-?[0-9.]+) C", title)
    if not match:
        raise RecordError(f"{params}: no corner and temperature on its first line")
    with open(log) as stream:
        values = figures(stream.read())
    for name in ("p1db_error_db", "model_op1db_dbm", "transistor_op1db_dbm", "model_mean_ma", "transistor_mean_ma",
                 "degeneration_fit_rms_pct", "degeneration", "threshold_ma", "cmp_delay_ns", "iq_half_units", "driver_gain_8ua", "driver_gain_10ua",
                 "driver_gain_12ua", "model_gain_step_db", "transistor_gain_step_db", "gain_step_error_db"):
        if name not in values:
            raise RecordError(f"{log}: no {name}, so the bench did not finish")
    return {"folder": folder, "corner": match.group(1), "temp": float(match.group(2)), "values": values}


def build_model(run, build):
    binary = os.path.join(build, f"tiara_model_{run['corner']}_{run['temp']:g}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-DTIARA_PARAMS", "-I", run["folder"], "-s", "tiara_model_tb",
                             "-o", binary, *SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError("iverilog failed: " + (result.stderr or result.stdout).strip())
    return binary


def simulate(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{binary} {' '.join(plusargs)} failed: " + (result.stdout + result.stderr).strip())
    return result.stdout


def calibration(binary):
    rows = []
    for ibias in IBIAS_UA:
        values = figures(simulate(binary, "+calibration", f"+ibias_ua={ibias}"))
        for name in ("code", "iq_ma", "fault"):
            if name not in values:
                raise RecordError(f"the calibration at {ibias} uA printed no {name}")
        rows.append((ibias, int(values["code"]), values["iq_ma"], 100 * (values["iq_ma"] / TARGET_MA - 1),
                     int(values["fault"])))
    return rows


def p1db_over_ibias(binary):
    rows = []
    for ibias in P1DB_IBIAS_UA:
        values = figures(simulate(binary, f"+ibias_ua={ibias}"))
        for name in ("op1db_dbm", "ip1db_dbm", "driver_compression_db", "code"):
            if name not in values:
                raise RecordError(f"the model at {ibias} uA printed no {name}")
        rows.append((ibias, values))
    return rows


def am_am(binary):
    text = simulate(binary, "+curve", f"+first_dbm={CURVE[0]}", f"+last_dbm={CURVE[1]}", f"+step_db={CURVE[2]}")
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("amam ") and not line.startswith("amam pin")]
    if not rows:
        raise RecordError("the model printed no AM-AM curve")
    return [[float(word) for word in row] for row in rows], figures(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/model.md from model bench runs.")
    parser.add_argument("--runs", required=True, help="folder of the model bench runs (OUT/spec/model)")
    parser.add_argument("--build", required=True, help="folder for the compiled models")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True, help="the signoff command that made the runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        folders = sorted(os.path.dirname(path) for path in glob.glob(os.path.join(args.runs, "*", "tiara_params.svh")))
        if not folders:
            raise RecordError(f"{args.runs}: no model bench run")
        runs = sorted((read_run(folder) for folder in folders), key=lambda run: run["temp"])
        typical = [run for run in runs if run["temp"] == 27.0]
        if len(typical) != 1:
            raise RecordError("exactly one run at 27 C is needed for the AM-AM curve")
        os.makedirs(args.build, exist_ok=True)
        for run in runs:
            print(f"model records: {run['corner']} {run['temp']:g} C from {run['folder']}")
            run["binary"] = build_model(run, args.build)
            run["calibration"] = calibration(run["binary"])
            run["p1db"] = p1db_over_ibias(run["binary"])
        curve, summary = am_am(typical[0]["binary"])
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    corner = typical[0]["corner"]
    with open(os.path.join(typical[0]["folder"], "tiara_params.svh")) as stream:
        steps = re.search(r"TIARA_DRIVER_PIN_DBM '\{([^}]*)\}", stream.read())
    if not steps:
        print("error: the 27 C run's tiara_params.svh holds no driver steps", file=sys.stderr)
        return 1
    last_step = float(steps.group(1).split(",")[-1])
    temps = ", ".join(f"{run['temp']:g}" for run in runs)
    lines = [
        "# Real-number model",
        "",
        "model/tiara_model.sv is a real-valued SystemVerilog model of Tiara-bias for Icarus Verilog 13. It holds the calibration "
        "plant that the logic bench drives (tiara_plant: Iq against code and IBIAS in tiara_iq, the sense comparator in "
        "tiara_sense) and the RF chain from the available source power to the power into 50 ohm (tiara_chain). Every "
        "parameter is a macro, and the model bench (`signoff sim signoff/tiara.toml model --corner CORNER`, "
        "model/model_bench.py) takes each of them from a block simulation at that corner. It writes them into "
        "tiara_params.svh in its run folder, runs the model and compares its P1dB with a transistor run of the whole "
        "circuit. The defaults in the file are the set of its run at tt and 27 C, and they serve the logic testbenches, "
        "which compile the model without a run folder.",
        "",
        "## Calibration plant",
        "",
        "tiara_iq gives Iq as a quadratic in the DAC's mirror units above its base cell. IBIAS scales every unit, the base "
        "cell's too, and the half-step cell adds its own units while EN is low. The base-cell count and the half-step "
        "weight are fitted with the quadratic to a DC run of bias_dac feeding pa_output at every code, three codes with "
        "EN high, and three codes at 8 and 12 uA of IBIAS.",
        "",
        "tiara_sense decides at the falling CLK edge while EN is high and holds its decision until the next one, as the "
        "comparator's SR latch does. Its threshold is IREF x Rref / Rsense from a DC run of sense_comparator, so a wrong "
        "Rref moves the model's calibration as it moves the circuit's. CMP changes a delay after the falling edge, taken "
        "from a transient of sense_comparator alone at 2 MHz. Iq is stepped on each rising edge to 1.5 mV (the comparator "
        "hold bench's overdrive) and then 0.4 mV (a quarter of the Iq step across Rsense) either side of the threshold, and "
        "the delay runs from the falling CLK edge at half of VDD_LOGIC to CMP at 90% (rising) or 10% (falling) of "
        "VDD_LOGIC. The model takes the longest of the four decisions.",
        "",
        "## RF chain",
        "",
        "The driver multiplies the EMF of the 50 ohm source by its small-signal gain (DRIVE against VSS over the EMF at "
        "2.4 GHz) and by its own AM-AM, a table of the gain drop at each step of a stepped-drive run of pa_driver loaded by "
        "pa_output's input. The table is interpolated in drive power, because the drop grows with the square of the "
        "amplitude. IBIAS sets the driver's current through PBIAS, so the gain and the table are taken at 8, 10 and 12 uA, "
        "each at the code that the search reaches on the fitted Iq at that IBIAS, and interpolated linearly between them. "
        "The model testbench stops with an error at an IBIAS outside 8 to 12 uA, because no block run covers it.",
        "",
        "The output stage is a degenerated class-A stage driven at its base, whose current follows "
        "ln(y) + m (y - 1) = (1 + m) (x / Iq) cos(theta), with y the current over Iq, x the small-signal current swing "
        "(transconductance times drive) and m the degeneration over Vt / Iq. Its current therefore clips softly at zero. "
        "It also stops where the collector, swinging across the collector load, reaches the knee. The fundamental of that "
        "current, through the load's transfer to the 50 ohm load, gives the output power.",
        "",
        "Note that m is fitted to a stepped-drive run of pa_output alone, driven at IN against VSS, because the stage's "
        "2.4 GHz current clips more gently than its DC transfer (see the note on the model P1dB low with the DC "
        "degeneration). The bench prints the fit's rms misfit over the four held steps (degeneration_fit_rms_pct), which "
        "the project row model_degeneration_fit holds, and the model's mean output-stage current at its P1dB beside the "
        "transistor run's at its own (model_mean_ma, transistor_mean_ma, mean_error_pct).",
        "",
        "| Macro | Quantity | Block simulation |",
        "|---|---|---|",
        "| TIARA_IQ0_MA, TIARA_IQ_LSB_MA, TIARA_IQ_CURVE_MA, TIARA_IQ_BASE_UNITS, TIARA_IQ_HALF_UNITS | Iq against DAC units | bias_dac with pa_output at DC, every code, three codes with EN high and three codes at 8 and 12 uA |",
        "| TIARA_CMP_TH_MA, TIARA_RSENSE_OHM | comparator threshold IREF x Rref / Rsense, and Rsense | sense_comparator at DC |",
        "| TIARA_CMP_DELAY_NS | falling CLK edge to a valid CMP | sense_comparator alone, transient at 2 MHz |",
        "| TIARA_DRIVER_IBIAS_UA, TIARA_DRIVER_GAIN, TIARA_DRIVER_PIN_DBM, TIARA_DRIVER_COMPRESSION_DB | driver gain and AM-AM at each IBIAS | pa_driver with pa_output and bias_dac, AC and stepped drive, at 8, 10 and 12 uA |",
        "| TIARA_DRIVER_GAIN_LOW | driver gain at GAIN low at each IBIAS | the same, AC with GAIN low |",
        "| TIARA_OUT_GM_MS, TIARA_OUT_IQ_MA | output-stage transconductance at Iq | pa_output with bias_dac at the calibrated code, AC |",
        "| TIARA_OUT_DEGENERATION | degeneration at 2.4 GHz | the same, stepped drive |",
        "| TIARA_LOAD_OHM, TIARA_TRANSFER_OHM, TIARA_COLLECTOR_V | collector load and its transfer to 50 ohm, collector voltage | the same, AC current into OUT and operating point |",
        "| TIARA_KNEE_V | collector voltage where the stage current falls by 10% at 2.5 Iq | pa_output with VBIAS set for that current and its collector swept at DC |",
        "",
        "The model testbench (model/tiara_model_tb.sv) calibrates the plant with cal_sar, prints the calibrated Iq and its "
        "error against IREF x 100, sweeps the drive and prints P1dB and each stage's compression at the P1dB drive. To run "
        "it with the parameters of a bench run, compile it with that run folder on the include path:",
        "",
        "```",
        "iverilog -g2012 -DTIARA_PARAMS -I RUN_FOLDER -s tiara_model_tb -o model.vvp "
        "model/tiara_model.sv model/tiara_model_tb.sv rtl/cal_sar.sv",
        "vvp -n model.vvp +ibias_ua=10 +curve",
        "```",
        "",
        "The bench model_calibration (`python3 model/model_bench.py --calibration`) makes only the block runs of the "
        "calibration plant (the comparator's threshold and delay, and Iq against code) and the model's calibration, and "
        "prints iq_error_pct for the project row model_iq_error. It is short, so the Rref fault can rerun it at every corner.",
        "",
        "## Records",
        "",
        f"This page is written by tools/model_records.py from `make model-records` on commit {args.commit}. Its figures "
        f"come from the model, with parameters from the block runs of `{args.command}` at {corner} and {temps} C, in which "
        "pa_driver and pa_output are simulated from their extraction (capacitance only) and bias_dac and sense_comparator "
        "as schematics. The transistor figures come from the model bench's own whole-circuit run at the same temperature.",
        "",
        "### Block figures against temperature",
        "",
        "| Temperature | Threshold (mA) | CMP delay (ns) | Half step (units) | Driver gain at 8 / 10 / 12 uA | Degeneration m | Fit misfit, rms (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        v = run["values"]
        lines.append(f"| {run['temp']:g} C | {v['threshold_ma']:.3f} | {v['cmp_delay_ns']:.2f} | {v['iq_half_units']:.3f} | "
                     f"{v['driver_gain_8ua']:.4f} / {v['driver_gain_10ua']:.4f} / {v['driver_gain_12ua']:.4f} | "
                     f"{v['degeneration']:.3f} | {v['degeneration_fit_rms_pct']:.2f} |")

    lines += [
        "",
        "### P1dB against temperature",
        "",
        "| Temperature | Model P1dB | Transistor P1dB | Error | Driver compression, model / transistors | Output-stage compression, model / transistors | Mean Iq at P1dB, model / transistors |",
        "|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        v = run["values"]
        lines.append(f"| {run['temp']:g} C | {v['model_op1db_dbm']:.2f} dBm | {v['transistor_op1db_dbm']:.2f} dBm | "
                     f"{v['p1db_error_db']:+.2f} dB | {v['model_driver_compression_db']:.2f} / "
                     f"{v['transistor_driver_compression_db']:.2f} dB | {v['model_output_compression_db']:.2f} / "
                     f"{v['transistor_output_compression_db']:.2f} dB | {v['model_mean_ma']:.2f} / "
                     f"{v['transistor_mean_ma']:.2f} mA |")

    lines += [
        "",
        "### Gain step against temperature",
        "",
        "Only the driver switches its gain, so the model's small-signal step is the driver's gain at GAIN high over its gain "
        "at GAIN low. The transistor step is the whole circuit's, from AC runs in both modes at the calibrated code.",
        "",
        "| Temperature | Model step | Transistor step | Error |",
        "|---|---|---|---|",
    ]
    for run in runs:
        v = run["values"]
        lines.append(f"| {run['temp']:g} C | {v['model_gain_step_db']:.2f} dB | {v['transistor_gain_step_db']:.2f} dB | "
                     f"{v['gain_step_error_db']:+.2f} dB |")

    lines += [
        "",
        "### P1dB against IBIAS",
        "",
        "The model calibrates itself at each IBIAS and then finds its P1dB. The driver's gain and AM-AM are interpolated "
        "between its runs at 8, 10 and 12 uA, and the transistors were run at 10 uA alone.",
        "",
        "| IBIAS (uA) | " + " | ".join(f"{run['temp']:g} C: P1dB, driver compression" for run in runs) + " |",
        "|---|" + "---|" * len(runs),
    ]
    for index, ibias in enumerate(P1DB_IBIAS_UA):
        cells = []
        for run in runs:
            _, values = run["p1db"][index]
            cells.append(f"{values['op1db_dbm']:.2f} dBm, {values['driver_compression_db']:.2f} dB")
        lines.append(f"| {ibias:g} | " + " | ".join(cells) + " |")

    lines += [
        "",
        f"### AM-AM at {corner} and 27 C",
        "",
        f"The model's P1dB is {summary['op1db_dbm']:.2f} dBm at {summary['ip1db_dbm']:.2f} dBm of drive, with a small-signal "
        f"gain of {summary['gain_db']:.2f} dB. Above {last_step:g} dBm, the last step of the driver run, the driver's "
        "compression is extrapolated from its last two steps.",
        "",
        "| Drive (dBm) | Output (dBm) | Gain (dB) | Driver compression (dB) | Output-stage compression (dB) | Mean Iq (mA) |",
        "|---|---|---|---|---|---|",
    ]
    for pin, pout, gain, driver, output, mean in curve:
        if abs(pin - round(pin)) < 1e-6 and (pin >= -20 or round(pin) % 5 == 0):
            lines.append(f"| {pin:.1f} | {pout:.2f} | {gain:.2f} | {driver:.3f} | {output:.3f} | {mean:.3f} |")

    lines += [
        "",
        "### Calibration over IBIAS and temperature",
        "",
        "cal_sar searches the model's plant with IREF at 100 uA and no comparator offset. The error is the calibrated Iq "
        f"against the {TARGET_MA:g} mA target.",
        "",
        "| IBIAS (uA) | " + " | ".join(f"{run['temp']:g} C: code, Iq error" for run in runs) + " |",
        "|---|" + "---|" * len(runs),
    ]
    for index, ibias in enumerate(IBIAS_UA):
        cells = []
        for run in runs:
            _, code, _, error, fault = run["calibration"][index]
            cells.append(f"{code}, {error:+.2f}%" + (" (FAULT)" if fault else ""))
        lines.append(f"| {ibias:g} | " + " | ".join(cells) + " |")
    worst = max((abs(row[3]), row[0], run["temp"]) for run in runs for row in run["calibration"])
    lines += [
        "",
        f"The largest error is {worst[0]:.2f}% (IBIAS {worst[1]:g} uA, {worst[2]:g} C).",
        "",
    ]
    with open(args.out, "w") as stream:
        stream.write("\n".join(lines))
    print(f"model records: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
