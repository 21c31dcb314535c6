#!/usr/bin/env python3
# Envelope and Iq after the GAIN edges

import argparse
import os
import sys

import numpy as np

import spectrum
import wrdata


class TransitionError(RuntimeError):
    pass


def edges(time, level):
    """Times where GAIN crosses half of its swing, with the direction of each crossing."""
    high, low = float(np.max(level)), float(np.min(level))
    if high - low < 0.5:
        raise TransitionError(f"GAIN swings only {high - low:.3f} V")
    half = (high + low) / 2
    above = level > half
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        share = (half - level[index]) / (level[index + 1] - level[index])
        found.append((float(time[index] + share * (time[index + 1] - time[index])), bool(above[index + 1])))
    if len(found) != 2 or found[0][1] or not found[1][1]:
        raise TransitionError(f"expected GAIN to fall and then rise, found {len(found)} crossings")
    return found


def envelope(time, load, f0, start, end, periods):
    """Carrier amplitude over windows of whole periods, one window ending at each period from start to end."""
    ends = np.arange(start + periods / f0, end + 1e-15, 1 / f0)
    if ends.size == 0:
        raise TransitionError(f"no whole window from {start:.4e} to {end:.4e} s")
    return ends, np.array([spectrum.harmonic(time, load, f0, 1, periods, stop)[0] for stop in ends])


def period_means(time, values, f0, start, end):
    """Mean of each whole carrier period from start to end."""
    ends = np.arange(start + 1 / f0, end + 1e-15, 1 / f0)
    if ends.size == 0:
        raise TransitionError(f"no whole period from {start:.4e} to {end:.4e} s")
    return np.array([spectrum.mean(time, values, f0, 1, stop) for stop in ends])


def analyse(time, load, iq, level, f0, settle, window_periods, final_periods, before):
    crossings = edges(time, level)
    bounds = [crossing for crossing, _ in crossings] + [float(time[-1])]
    figures = {"envelope_error_db": 0.0, "iq_peak_shift_pct": 0.0}
    finals = []
    for number, (edge, rising) in enumerate(crossings):
        following = bounds[number + 1]
        name = "rise" if rising else "fall"
        if following - edge < settle + (final_periods + window_periods) / f0:
            raise TransitionError(f"the {name} at {edge:.4e} s leaves too little time before {following:.4e} s")

        # Envelope from the settling time on, against the last periods before the next edge
        final = spectrum.harmonic(time, load, f0, 1, final_periods, following)[0]
        _, amplitudes = envelope(time, load, f0, edge + settle, following, window_periods)
        error = float(np.max(np.abs(20 * np.log10(amplitudes / final))))
        finals.append(final)

        # Iq of each carrier period after the edge, against its mean before the edge
        reference = float(np.mean(period_means(time, iq, f0, edge - before, edge)))
        means = period_means(time, iq, f0, edge, following)
        shift = float(np.max(np.abs(means / reference - 1)) * 100)
        print(f"{name} at {edge * 1e9:.2f} ns: envelope within {error:.4f} dB of its final value from "
              f"{settle * 1e9:.0f} ns on, Iq {reference * 1e3:.4f} mA before, largest period mean "
              f"{shift:.4f}% away")
        figures[f"envelope_error_{name}_db"] = error
        figures[f"iq_peak_shift_{name}_pct"] = shift
        figures["envelope_error_db"] = max(figures["envelope_error_db"], error)
        figures["iq_peak_shift_pct"] = max(figures["iq_peak_shift_pct"], shift)
    figures["gain_step_tone_db"] = float(20 * np.log10(finals[1] / finals[0]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the envelope and Iq after each GAIN edge of the transition run.")
    parser.add_argument("data", nargs="?", help="wrdata file (default $SIGNOFF_DIR/transition.dat)")
    parser.add_argument("--f0", type=float, default=2.4e9)
    parser.add_argument("--settle", type=float, default=200e-9, help="time after each edge where the envelope is read")
    parser.add_argument("--window-periods", type=int, default=4)
    parser.add_argument("--final-periods", type=int, default=40)
    parser.add_argument("--before", type=float, default=100e-9, help="time before each edge that sets Iq's reference")
    args = parser.parse_args(argv)

    data = args.data
    if data is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("error: give the data file or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        data = os.path.join(os.environ["SIGNOFF_DIR"], "transition.dat")

    try:
        print(f"reading {data}")
        table, names = wrdata.read_table(data)
        time = table[names[0]]
        columns = [wrdata.column(table, data, name) for name in ("v_load", "iq", "v_gain")]
        figures = analyse(time, *columns, args.f0, args.settle, args.window_periods, args.final_periods, args.before)
    except (wrdata.DataError, spectrum.SpectrumError, TransitionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
