#!/usr/bin/env python3
# Loop gain of the bias loops

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

import wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CODES = (0, 63)
SWEEP = "dec 50 10 100g"

# The sweep must end this far below unity when the phase never reaches -180 deg
DECIDE_DB = 20.0


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    name: str
    cell: str
    instance: str
    model: str
    nets: tuple
    break_net: str
    input_side: str
    method: str
    ground: str = "VSS"


# The break is found by the model and the nets on the device's terminals, so it holds in an extracted
# netlist, where devices are renumbered. input_side is the side of the break that drives the loop's
# forward path. A follower carries its whole loop in its own Vbe, so no wire breaks it, and its
# loop gain is the impedance ratio at its emitter lead (load over follower).
LOOPS = (
    Loop("dac_mirror", "bias_dac", "xdut.xdac", "npn13g2", ("VCC", "ref", "VBIAS"), "ref", "device", "tian"),
    Loop("dac_gate", "bias_dac", "xdut.xdac", "sg13_hv_nmos", ("VCC", "IBIAS", "ngate"), "IBIAS", "device", "tian"),
    Loop("vcasc", "pa_output", "xdut.xoutput", "npn13g2", ("VCC", "divtop", "vcasc"), "vcasc", "device", "impedance"),
    Loop("driver_bias", "pa_driver", "xdut.xdriver", "rppd", ("OUT", "base"), "base", "net", "tian"),
)


def progress(text):
    print(f"loopgain: {text}", flush=True)


# Probe insertion

def logical_lines(text):
    """Netlist lines with '+' continuations joined, as (first physical line index, last index, text)."""
    physical = text.split("\n")
    joined = []
    for index, line in enumerate(physical):
        if line.startswith("+") and joined:
            first, _, body = joined[-1]
            joined[-1] = (first, index, body + " " + line[1:].strip())
        else:
            joined.append((index, index, line))
    return physical, joined


def instance_nets(line):
    """Nets and model of a subcircuit instance line, or None for any other line."""
    words = line.split(";")[0].split()
    if not words or words[0][0].lower() != "x":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        return None
    return positional[:-1], positional[-1]


def probe_names(loop):
    base = f"loop_{loop.name}"
    return {
        "device": f"{base}_device",
        "net": f"{base}_net",
        "ground": f"{base}_ground",
        "source": f"vloop_{loop.name}",
        "inject": f"iloop_{loop.name}",
    }


def insert_probe(text, loop):
    """Netlist text with a 0 V probe source and a 0 A injection source at the loop's break."""
    physical, joined = logical_lines(text)
    start = end = None
    for first, last, line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == loop.cell.lower():
            start = last
        elif start is not None and words and words[0].lower() == ".ends":
            end = first
            break
    if start is None or end is None:
        raise LoopError(f"{loop.name}: no subcircuit {loop.cell} in the netlist")

    # Find every instance of the model whose terminals hold all the nets
    wanted = {net.lower() for net in loop.nets}
    found = []
    for first, last, line in joined:
        if not start < first < end:
            continue
        parsed = instance_nets(line)
        if parsed is None:
            continue
        nets, model = parsed
        if model.lower() != loop.model.lower() or not wanted <= {net.lower() for net in nets}:
            continue
        found.append((first, last, line, sorted(net.lower() for net in nets)))
    if not found:
        raise LoopError(f"{loop.name}: no {loop.model} on nets {' '.join(loop.nets)} in {loop.cell}")

    # Fingers of one device share their nets, in any order; anything else is ambiguous
    if any(nets != found[0][3] for *_, nets in found):
        names = ", ".join(line.split()[0] for _, _, line, _ in found)
        raise LoopError(f"{loop.name}: {len(found)} different {loop.model} devices on nets {' '.join(loop.nets)} ({names})")
    if found[0][3].count(loop.break_net.lower()) != 1:
        raise LoopError(f"{loop.name}: the device has {found[0][3].count(loop.break_net.lower())} terminals on {loop.break_net}")

    names = probe_names(loop)
    used = set(re.findall(r"[\w.]+", text.lower()))
    clash = [name for name in names.values() if name in used]
    if clash:
        raise LoopError(f"{loop.name}: the netlist already uses {', '.join(clash)}")

    # Move the device's terminal onto the probe and tie the probe's other nodes to the break and ground nets
    net_name = None
    for first, last, line, _ in found:
        code, mark, comment = line.partition(";")
        words = code.split()
        positional = [i for i, word in enumerate(words[1:], 1) if "=" not in word][:-1]
        for i in positional:
            if words[i].lower() == loop.break_net.lower():
                net_name = words[i]
                words[i] = names["device"]
        physical[first] = " ".join(words) + (f" {mark}{comment}" if mark else "")
        for index in range(first + 1, last + 1):
            physical[index] = "*"
    probe = [
        f"* loop gain probe of {loop.name}",
        f"{names['source']} {names['device']} {names['net']} dc 0 ac 0",
        f"v{names['net']} {names['net']} {net_name} dc 0",
        f"v{names['ground']} {names['ground']} {loop.ground} dc 0",
        f"{names['inject']} {names['ground']} {names['device']} dc 0 ac 0",
    ]
    progress(f"{loop.name}: probe at {found[0][2].split()[0]}'s terminal on {net_name} in {loop.cell}"
             + (f" ({len(found)} fingers)" if len(found) > 1 else ""))
    return "\n".join(physical[:end] + probe + physical[end:])


# Return ratio

def read_run(path):
    """Frequency and the complex device, net and probe readings of one injection."""
    try:
        table, names = wrdata.read_table(path)
        frequency = table[names[0]]
        values = {}
        for part in ("device", "net", "probe"):
            real = wrdata.column(table, path, f"{part}_re")
            imag = wrdata.column(table, path, f"{part}_im")
            values[part] = real + 1j * imag
    except wrdata.DataError as error:
        raise LoopError(str(error)) from None
    if len(frequency) < 10 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequencies do not rise from above zero over at least 10 points")
    return frequency, values


def return_ratio(voltage_run, current_run, input_side, method):
    """Loop gain from a voltage injection (1 V in the probe) and a current injection (1 A into the device side).

    T is positive at low frequency for negative feedback.
    """
    if input_side not in ("device", "net"):
        raise LoopError(f"input side {input_side!r} is neither device nor net")
    if method not in ("tian", "impedance"):
        raise LoopError(f"method {method!r} is neither tian nor impedance")
    frequency, voltage = voltage_run
    other, current = current_run
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > 1e-6):
        raise LoopError("the two injections were swept over different frequencies")

    # Currents into the circuit on each side of the probe during the current injection
    into_device = 1 - current["probe"]
    into_net = current["probe"]
    if input_side == "device":
        v_in, v_out, i_in, i_out = voltage["device"], voltage["net"], into_device, into_net
    else:
        v_in, v_out, i_in, i_out = voltage["net"], voltage["device"], into_net, into_device
    if np.any(v_in == 0) or np.any(i_in == 0):
        raise LoopError("a probe reading is zero: the injection did not reach the break")
    t_voltage = -v_out / v_in
    t_current = i_out / i_in
    if method == "impedance":
        return frequency, t_voltage
    return frequency, (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


# Margins

def margins(frequency, ratio, decide_db=DECIDE_DB):
    """Phase margin, gain margin and notes of a loop gain swept over frequency.

    The phase margin is the least over every unity crossing of the phase's distance from -180 deg. The
    gain margin is the least factor by which the loop gain may rise or fall before the Nyquist curve
    meets -1, read where the curve crosses the negative real axis. Where it never crosses with |T| below
    unity, the rise is bounded by |T| at the sweep's end, which must then lie decide_db below unity.
    """
    frequency = np.asarray(frequency, float)
    ratio = np.asarray(ratio, complex)
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise LoopError("the loop gain holds zero, NaN or infinity")
    gain_db = 20 * np.log10(np.abs(ratio))
    wrapped = np.degrees(np.angle(ratio))
    log_f = np.log10(frequency)
    notes = []

    # Demand loop gain at the sweep's start, in phase or in antiphase
    if gain_db[0] <= 0:
        raise LoopError(f"|T| is {gain_db[0]:.1f} dB at {frequency[0]:.3g} Hz: no loop gain at the sweep's start, "
                        "or the probe's sides are swapped")
    if abs(wrapped[0]) < 30:
        poles = 0
    elif abs(wrapped[0]) > 150:
        poles = 1
        notes.append("T is negative at low frequency, so the open loop has a right-half-plane pole (an HBT's "
                     "self-heating does this); the closed loop needs 1 + T to circle zero once")
    else:
        raise LoopError(f"T starts at {wrapped[0]:.0f} deg, neither in phase nor in antiphase")
    if gain_db[-1] >= 0:
        raise LoopError(f"|T| is still {gain_db[-1]:.1f} dB at {frequency[-1]:.3g} Hz: the sweep ends too low to decide")

    # Count the turns of 1 + T about zero over positive frequency (Nyquist)
    angle = np.unwrap(np.angle(1 + ratio))
    turns = (angle[-1] - angle[0]) / (2 * math.pi)
    if abs(turns - poles / 2) > 0.25:
        raise LoopError(f"1 + T turns {turns:+.2f} times about zero where a stable loop turns {poles / 2:+.1f}: "
                        "the loop is unstable")

    # Read each unity crossing
    unity = []
    for k in np.nonzero((gain_db[:-1] > 0) != (gain_db[1:] > 0))[0]:
        a = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        point = ratio[k] + a * (ratio[k + 1] - ratio[k])
        unity.append((10 ** (log_f[k] + a * (log_f[k + 1] - log_f[k])), 180 - abs(math.degrees(np.angle(point)))))
    worst_unity = min(unity, key=lambda item: item[1])
    if len(unity) > 1:
        notes.append(f"|T| crosses unity {len(unity)} times; the least phase margin is taken")

    # Read each crossing of the negative real axis, as a rise (|T| < 1) or a fall (|T| > 1) of the gain
    rises, falls = [], []
    if poles:
        falls.append((frequency[0], gain_db[0]))
    imag = ratio.imag
    for k in np.nonzero(np.signbit(imag[:-1]) != np.signbit(imag[1:]))[0]:
        a = imag[k] / (imag[k] - imag[k + 1])
        if ratio[k].real + a * (ratio[k + 1].real - ratio[k].real) >= 0:
            continue
        at = 10 ** (log_f[k] + a * (log_f[k + 1] - log_f[k]))
        level = gain_db[k] + a * (gain_db[k + 1] - gain_db[k])
        (rises if level < 0 else falls).append((at, abs(level)))
    bounded = not rises
    if bounded:
        if -gain_db[-1] < decide_db:
            raise LoopError(f"the phase never reaches -180 deg with |T| below unity, and |T| is only "
                            f"{-gain_db[-1]:.1f} dB below unity at {frequency[-1]:.3g} Hz: the sweep ends too low to decide")
        rises.append((frequency[-1], -gain_db[-1]))
        notes.append(f"the phase never reaches -180 deg with |T| below unity up to {frequency[-1]:.3g} Hz; "
                     "the gain may rise by at least |T| at the sweep's end")
    worst = min(rises + falls, key=lambda item: item[1])

    return {
        "dc_db": gain_db[0],
        "unity_hz": worst_unity[0],
        "phase_margin_deg": worst_unity[1],
        "phase_cross_hz": worst[0],
        "gain_margin_db": worst[1],
        "gain_margin_bounded": bounded and worst in rises,
        "gain_margin_fall": worst in falls,
        "open_loop_poles": poles,
        "notes": notes,
    }


# Bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise LoopError(f"{name} names no file: {os.environ[name]}")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def data_name(loop, code, injection):
    return f"loop_{loop.name}_code{code}_{injection}.dat"


def control(loops):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", "let level_v = v(level)", 'set vl = "$&level_v"']
    for code in CODES:
        for bit in range(6):
            level = "$vl" if (code >> bit) & 1 else "0"
            lines.append(f"alter vcode{bit} dc = {level}")
        lines.append("op")
        for loop in loops:
            names = probe_names(loop)
            path = loop.instance
            lines.append(f"let dc_net = v({path}.{names['net']}) - v({path}.{names['ground']})")
            lines.append(f"let dc_current = i(v.{path}.{names['source']})")
            lines.append(f'echo "op {loop.name} code {code}: break net $&dc_net V, through the break $&dc_current A"')
        for loop in loops:
            names = probe_names(loop)
            path = loop.instance
            for injection, source in (("voltage", f"@v.{path}.{names['source']}[acmag]"),
                                      ("current", f"@i.{path}.{names['inject']}[acmag]")):
                lines += [
                    f"alter {source} = 1",
                    f"ac {SWEEP}",
                    f"alter {source} = 0",
                    f"let device = v({path}.{names['device']}) - v({path}.{names['ground']})",
                    f"let net = v({path}.{names['net']}) - v({path}.{names['ground']})",
                    f"let probe = i(v.{path}.{names['source']})",
                    "let device_re = real(device)", "let device_im = imag(device)",
                    "let net_re = real(net)", "let net_im = imag(net)",
                    "let probe_re = real(probe)", "let probe_im = imag(probe)",
                    f"wrdata {data_name(loop, code, injection)} device_re device_im net_re net_im probe_re probe_im",
                ]
    lines += ["quit 0", ".endc"]
    return lines


def run_bench(loops):
    folder, header, netlist = environment()
    with open(netlist) as stream:
        text = stream.read()
    for loop in loops:
        text = insert_probe(text, loop)
    probed = os.path.join(folder, "cells_probed.spice")
    with open(probed, "w") as stream:
        stream.write(text)

    deck = os.path.join(folder, "loopgain.sp")
    lines = ["* Tiara-bias loop gain of the bias loops", f".include {header}", f".include {probed}",
             f".include {os.path.join(ROOT, 'spice', 'tiara_bias.spice')}",
             f".include {os.path.join(ROOT, 'bench', 'board.spice')}",
             f".include {os.path.join(ROOT, 'bench', 'code_drive.inc')}",
             f".include {os.path.join(ROOT, 'bench', 'loopgain.cir')}"]
    lines += control(loops) + [".end"]
    with open(deck, "w") as stream:
        stream.write("\n".join(lines) + "\n")

    # Keep ngspice's notes apart from the echoed lines, and refuse any error it reports
    log_path = os.path.join(folder, "loopgain.log")
    notes_path = os.path.join(folder, "loopgain.err")
    for loop in loops:
        for code in CODES:
            for injection in ("voltage", "current"):
                path = os.path.join(folder, data_name(loop, code, injection))
                if os.path.exists(path):
                    os.remove(path)
    start = time.monotonic()
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=notes)
    seconds = time.monotonic() - start
    with open(log_path, errors="replace") as stream:
        text = stream.read()
    with open(notes_path, errors="replace") as stream:
        notes_text = stream.read()
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode}, see {log_path} and {notes_path}")
    for line in (text + notes_text).splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "timestep too small" in line.lower():
            raise LoopError(f"ngspice: {line.strip()} (see {log_path})")
    for line in text.splitlines():
        if line.startswith("op "):
            progress(line)
    progress(f"ngspice ran {2 * len(loops) * len(CODES)} sweeps in {seconds:.1f} s")
    return folder


def measure(folder, loops):
    """Print each loop's margins at each code and the least of each; return the figures."""
    figures = {}
    for loop in loops:
        for code in CODES:
            runs = [read_run(os.path.join(folder, data_name(loop, code, injection)))
                    for injection in ("voltage", "current")]
            frequency, ratio = return_ratio(*runs, loop.input_side, loop.method)
            try:
                found = margins(frequency, ratio)
            except LoopError as error:
                raise LoopError(f"{loop.name} at code {code}: {error}") from None
            bound = "at least " if found["gain_margin_bounded"] else ""
            way = "fall" if found["gain_margin_fall"] else "rise"
            print(f"{loop.name} code {code}: |T| {found['dc_db']:.1f} dB at {frequency[0]:.3g} Hz, "
                  f"unity at {found['unity_hz'] / 1e6:.4g} MHz with {found['phase_margin_deg']:.1f} deg of phase margin, "
                  f"gain margin {bound}{found['gain_margin_db']:.1f} dB ({way}) at {found['phase_cross_hz'] / 1e6:.4g} MHz")
            for note in found["notes"]:
                print(f"note: {loop.name} code {code}: {note}")
            key = f"{loop.name}_code{code}"
            figures[f"phase_margin_deg_{key}"] = found["phase_margin_deg"]
            figures[f"gain_margin_db_{key}"] = found["gain_margin_db"]
            figures[f"unity_mhz_{key}"] = found["unity_hz"] / 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    phase = min(value for name, value in figures.items() if name.startswith("phase_margin_deg_"))
    gain = min(value for name, value in figures.items() if name.startswith("gain_margin_db_"))
    print(f"phase_margin_deg = {phase:.4g}")
    print(f"gain_margin_db = {gain:.4g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain and margins of the bias loops (a signoff command bench).")
    parser.add_argument("--data", help="read the data files of an earlier run in this folder, without simulating")
    args = parser.parse_args(argv)
    try:
        folder = args.data if args.data else run_bench(LOOPS)
        measure(folder, LOOPS)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
