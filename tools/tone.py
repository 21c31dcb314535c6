#!/usr/bin/env python3
# Gain of the calibration tone

import argparse
import os
import sys

import spectrum
import wrdata


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the gain of the tone at the end of the calibration run.")
    parser.add_argument("data", nargs="?", help="wrdata file (default $SIGNOFF_DIR/calibration.dat)")
    parser.add_argument("--pin-dbm", type=float, default=-25.0, help="available input power")
    parser.add_argument("--f0", type=float, default=2.4e9)
    parser.add_argument("--periods", type=int, default=10)
    parser.add_argument("--file", default="calibration.dat", help="data file in $SIGNOFF_DIR when no path is given")
    parser.add_argument("--name", default="gain_db", help="name of the printed figure")
    args = parser.parse_args(argv)

    data = args.data
    if data is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("error: give the data file or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        data = os.path.join(os.environ["SIGNOFF_DIR"], args.file)

    try:
        print(f"reading {data}")
        table, names = wrdata.read_table(data)
        time = table[names[0]]
        load = wrdata.column(table, data, "v_load")

        # Read the last whole periods before the end of the run
        amplitude, _ = spectrum.harmonic(time, load, args.f0, 1, args.periods, time[-1])
        pout = spectrum.dbm(amplitude)
    except (wrdata.DataError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"tone of {args.periods} periods ending at {time[-1] * 1e6:.4f} us: pout {pout:.2f} dBm")
    print(f"{args.name} = {pout - args.pin_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
