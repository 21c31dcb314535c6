#!/usr/bin/env python3
# Datasheet plots
#
# Generates the PNG plots of doc/datasheet.md from the run folders of one signoff run of
# signoff/tiara.toml (make datasheet-plots). Each plot names that run in its footer.

import argparse
import contextlib
import csv
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import compression  # noqa: E402
import wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    pass


def folder(run, bench, name):
    path = os.path.join(run, bench, name)
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no such run folder")
    return path


def dress(axes, xlabel, ylabel, legend_size=7, which="major"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which=which, linewidth=0.3)
    axes.legend(fontsize=legend_size)


def finish(figure, path, label):
    figure.text(0.01, 0.01, f"tools/datasheet_plots.py, {label}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


# S21, S11 and mu against frequency at 27 C
def plot_sparam(run, out, label):
    figure, (gain_axes, mu_axes) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner in CORNERS:
        data = os.path.join(folder(run, "sparam", f"{corner}_temp_27"), "sparam.dat")
        table, names = wrdata.read_table(data)
        frequency = table[names[0]] / 1e9
        colour = COLOURS[corner]
        gain_axes.semilogx(frequency, wrdata.column(table, data, "s21_trace"), color=colour, label=f"S21 {corner}")
        gain_axes.semilogx(frequency, wrdata.column(table, data, "s11_trace"), color=colour, linestyle="--",
                           label=f"S11 {corner}")
        mu_axes.semilogx(frequency, wrdata.column(table, data, "mu_trace"), color=colour, label=corner)
    gain_axes.axvline(2.4, color="0.6", linewidth=0.8)
    gain_axes.set_ylim(-40, 30)
    dress(gain_axes, "frequency (GHz)", "dB", legend_size=6, which="both")
    gain_axes.legend(fontsize=6, ncol=2)
    mu_axes.axhline(1.0, color="0.3", linewidth=0.8)
    mu_axes.set_ylim(0.9, 2.5)
    dress(mu_axes, "frequency (GHz)", "mu", legend_size=6, which="both")
    finish(figure, os.path.join(out, "datasheet_sparam.png"), label)


# S21 and S11 in both gain modes at 27 C
def plot_modes(run, out, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = folder(run, "sparam", f"{corner}_temp_27")
        colour = COLOURS[corner]
        for name, mode, style in (("sparam.dat", "", "-"), ("sparam_low.dat", "_low", "--")):
            data = os.path.join(path, name)
            table, names = wrdata.read_table(data)
            frequency = table[names[0]] / 1e9
            gain = "GAIN low" if mode else "GAIN high"
            axes.semilogx(frequency, wrdata.column(table, data, f"s21{mode}_trace"), color=colour, linestyle=style,
                          label=f"S21 {corner}, {gain}")
    axes.axvline(2.4, color="0.6", linewidth=0.8)
    axes.set_ylim(-40, 30)
    dress(axes, "frequency (GHz)", "S21 (dB)", legend_size=6, which="both")
    axes.legend(fontsize=6, ncol=2)
    finish(figure, os.path.join(out, "datasheet_gain_modes.png"), label)


# Output power and gain against drive, with the P1dB mark
def plot_compression(run, out, schedule, label):
    figure, (power_axes, gain_axes) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner in CORNERS:
        data = os.path.join(folder(run, "compression", corner), "compression.dat")
        table, names = wrdata.read_table(data)
        steps = compression.read_schedule(schedule)
        with contextlib.redirect_stdout(io.StringIO()):
            figures = compression.analyse(table[names[0]], table, steps, 2.4e9)
        pin = [step["pin"] for step in steps]
        colour = COLOURS[corner]
        power_axes.plot(pin, [step["pout"] for step in steps], marker=".", color=colour, label=corner)
        power_axes.plot(figures["ip1db_dbm"], figures["op1db_dbm"], marker="o", markersize=8,
                        markerfacecolor="none", color=colour)
        gain_axes.plot(pin, [step["gain"] for step in steps], marker=".", color=colour,
                       label=f"{corner}, OP1dB {figures['op1db_dbm']:.2f} dBm")
        gain_axes.axvline(figures["ip1db_dbm"], color=colour, linewidth=0.6, linestyle=":")
    dress(power_axes, "available input power (dBm)", "output power into 50 ohm (dBm)")
    dress(gain_axes, "available input power (dBm)", "gain (dB)")
    finish(figure, os.path.join(out, "datasheet_compression.png"), label)


# Iq against code, from the model bench's block simulation
def plot_iq_code(run, out, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = os.path.join(folder(run, "model", corner), "iq_code.csv")
        if not os.path.isfile(data):
            raise PlotError(f"{data}: no such file")
        with open(data) as stream:
            rows = list(csv.reader(stream))
        if len(rows) < 3:
            raise PlotError(f"{data}: fewer than two rows of data")
        if rows[0][:2] != ["code", "iq_ma"]:
            raise PlotError(f"{data}: the first two columns are {rows[0][:2]}, not code and iq_ma")
        try:
            points = [(float(row[0]), float(row[1])) for row in rows[1:] if row]
        except (ValueError, IndexError) as error:
            raise PlotError(f"{data}: {error}") from error
        axes.plot([code for code, _ in points], [iq for _, iq in points], marker=".", color=COLOURS[corner],
                  label=corner)
    axes.axhline(10.0, color="0.3", linewidth=0.8, linestyle="--")
    dress(axes, "DAC code", "Iq (mA)")
    finish(figure, os.path.join(out, "datasheet_iq_code.png"), label)


# Code and Iq against time through the search at tt
def plot_calibration(run, out, label):
    data = os.path.join(folder(run, "calibration", "tt"), "calibration_trace.dat")
    table, names = wrdata.read_table(data)
    time = table[names[0]] * 1e6
    figure, code_axes = plt.subplots(figsize=SIZE)
    code_axes.step(time, wrdata.column(table, data, "code_value"), where="post", color="tab:blue")
    code_axes.set_xlabel("time (us)")
    code_axes.set_ylabel("code", color="tab:blue")
    code_axes.set_ylim(-2, 66)
    current_axes = code_axes.twinx()
    current_axes.plot(time, 1e3 * wrdata.column(table, data, "iq"), color="tab:red", linewidth=0.8)
    current_axes.axhline(10.0, color="tab:red", linewidth=0.6, linestyle="--")
    current_axes.set_ylabel("Iq (mA)", color="tab:red")
    current_axes.set_ylim(0, 16)
    done = wrdata.column(table, data, "done_value")
    rises = [index for index in range(1, len(done)) if done[index] > 0.5 >= done[index - 1]]
    if not rises:
        raise PlotError(f"{data}: DONE never rises")
    code_axes.axvline(time[rises[0]], color="0.3", linewidth=0.8, linestyle=":")
    code_axes.text(time[rises[0]], 62, " DONE", fontsize=7, color="0.3")
    code_axes.grid(True, linewidth=0.3)
    finish(figure, os.path.join(out, "datasheet_calibration.png"), label)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from one signoff run.")
    parser.add_argument("--run", default="build/signoff/tiara/spec", help="the run's spec folder")
    parser.add_argument("--label", required=True, help="the run, as the footer names it")
    parser.add_argument("--schedule", default="bench/compression_steps.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    try:
        print(f"plots: reading {args.run}")
        plot_sparam(args.run, args.out, args.label)
        plot_modes(args.run, args.out, args.label)
        plot_compression(args.run, args.out, args.schedule, args.label)
        plot_iq_code(args.run, args.out, args.label)
        plot_calibration(args.run, args.out, args.label)
    except (PlotError, wrdata.DataError, compression.ScheduleError, compression.spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
