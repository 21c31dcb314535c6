# Loop gain of the bias loops

import math

import numpy as np
import pytest

from conftest import figures, run_tool, write_wrdata

import loopgain
from loopgain import Loop, LoopError

FREQUENCY = np.logspace(1, 11, 501)


def three_pole_runs(gain, pole=1e6, device="out"):
    """Probe readings of a loop of three inverting transconductors, each loaded by R parallel C.

    The probe joins the last stage's output and the first stage's input; the two ends share the last
    pole's load, so the input end loads the break as well. T = gain / (1 + s/pole)^3.
    """
    resistance = 1e3
    capacitance = 1 / (2 * math.pi * pole * resistance)
    gm = gain ** (1 / 3) / resistance
    voltage, current = [], []
    for f in FREQUENCY:
        admittance = 1 / resistance + 2j * math.pi * f * capacitance
        rows = []
        for e, injected in ((1.0, 0.0), (0.0, 1.0)):
            # Unknowns: v_in, v1, v2, v_out, probe current from the device end to the net end
            matrix = np.zeros((5, 5), complex)
            rhs = np.zeros(5, complex)
            matrix[0, 0] = admittance / 2
            matrix[1, 1], matrix[1, 0] = admittance, gm
            matrix[2, 2], matrix[2, 1] = admittance, gm
            matrix[3, 3], matrix[3, 2] = admittance / 2, gm
            ends = {"in": 0, "out": 3}
            net = "in" if device == "out" else "out"
            matrix[ends[device], 4] += 1
            matrix[ends[net], 4] -= 1
            rhs[ends[device]] = injected
            matrix[4, ends[device]], matrix[4, ends[net]] = 1, -1
            rhs[4] = e
            x = np.linalg.solve(matrix, rhs)
            rows.append({"device": x[ends[device]], "net": x[ends[net]], "probe": x[4]})
        voltage.append(rows[0])
        current.append(rows[1])

    def stack(rows):
        return {key: np.array([row[key] for row in rows]) for key in ("device", "net", "probe")}

    return (FREQUENCY, stack(voltage)), (FREQUENCY, stack(current))


def follower_runs(gm=0.1, inductance=1e-9, load_r=680.0, load_c=10e-12):
    """Probe readings at a follower's emitter lead: the follower side is 1/gm + sL, the load R parallel C."""
    voltage, current = [], []
    for f in FREQUENCY:
        s = 2j * math.pi * f
        source = 1 / gm + s * inductance
        load = 1 / (1 / load_r + s * load_c)
        # Voltage injection: device = net + 1, one current k through both
        k = -1 / (source + load)
        voltage.append({"device": -k * source, "net": k * load, "probe": k})
        # Current injection into the device end, split between the two impedances
        v = source * load / (source + load)
        current.append({"device": v, "net": v, "probe": v / load})

    def stack(rows):
        return {key: np.array([row[key] for row in rows]) for key in ("device", "net", "probe")}

    return (FREQUENCY, stack(voltage)), (FREQUENCY, stack(current))


def three_pole_margins(gain):
    unity = math.sqrt(gain ** (2 / 3) - 1)
    return 180 - 3 * math.degrees(math.atan(unity)), 20 * math.log10(8 / gain)


# Return ratio and margins

@pytest.mark.parametrize("device, side", [("out", "net"), ("in", "device")])
def test_tian_recovers_known_loop(device, side):
    frequency, ratio = loopgain.return_ratio(*three_pole_runs(4.0, device=device), side, "tian")
    expected = 4.0 / (1 + 1j * frequency / 1e6) ** 3
    assert np.allclose(ratio, expected, rtol=1e-9)

    found = loopgain.margins(frequency, ratio)
    phase, gain = three_pole_margins(4.0)
    print(f"phase margin {found['phase_margin_deg']:.3f} (expected {phase:.3f}), "
          f"gain margin {found['gain_margin_db']:.3f} (expected {gain:.3f})")
    assert found["phase_margin_deg"] == pytest.approx(phase, abs=0.3)
    assert found["gain_margin_db"] == pytest.approx(gain, abs=0.05)
    assert found["phase_cross_hz"] == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)
    assert found["open_loop_poles"] == 0
    assert not found["gain_margin_bounded"]


def test_margins_follow_loop_gain():
    frequency, ratio = loopgain.return_ratio(*three_pole_runs(2.0), "net", "tian")
    found = loopgain.margins(frequency, ratio)
    phase, gain = three_pole_margins(2.0)
    assert found["phase_margin_deg"] == pytest.approx(phase, abs=0.3)
    assert found["gain_margin_db"] == pytest.approx(gain, abs=0.05)


def test_swapped_sides_fail():
    frequency, ratio = loopgain.return_ratio(*three_pole_runs(4.0), "device", "tian")
    assert -1 < ratio[0].real < 0
    with pytest.raises(LoopError, match="no loop gain"):
        loopgain.margins(frequency, ratio)


def test_impedance_ratio_of_follower():
    frequency, ratio = loopgain.return_ratio(*follower_runs(), "device", "impedance")
    s = 2j * math.pi * frequency
    expected = (1 / (1 / 680 + s * 10e-12)) / (10 + s * 1e-9)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert ratio[0].real == pytest.approx(68.0)

    # The Tian ratio of two one-ports is zero, because no loop passes through the lead
    _, tian = loopgain.return_ratio(*follower_runs(), "device", "tian")
    assert np.max(np.abs(tian)) < 1e-9

    found = loopgain.margins(frequency, ratio)
    dense = np.logspace(1, 11, 200001)
    exact = (1 / (1 / 680 + 2j * math.pi * dense * 10e-12)) / (10 + 2j * math.pi * dense * 1e-9)
    k = np.argmin(np.abs(np.abs(exact) - 1))
    assert found["unity_hz"] == pytest.approx(dense[k], rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(180 - abs(np.degrees(np.angle(exact[k]))), abs=0.3)


def test_gain_margin_bounded_at_sweep_end():
    ratio = 100 / (1 + 1j * FREQUENCY / 1e3) / (1 + 1j * FREQUENCY / 1e8)
    found = loopgain.margins(FREQUENCY, ratio)
    assert found["gain_margin_bounded"]
    assert found["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(ratio[-1])), abs=1e-6)
    assert any("never reaches -180" in note for note in found["notes"])


def test_short_sweep_fails():
    ratio = 100 / (1 + 1j * FREQUENCY / 3e8)
    with pytest.raises(LoopError, match="too low to decide"):
        loopgain.margins(FREQUENCY, ratio)
    ratio = 100 / (1 + 1j * FREQUENCY / 1e6)
    with pytest.raises(LoopError, match="too low to decide"):
        loopgain.margins(FREQUENCY[:300], ratio[:300])


def test_unstable_loop_fails():
    frequency, ratio = loopgain.return_ratio(*three_pole_runs(16.0), "net", "tian")
    with pytest.raises(LoopError, match="unstable"):
        loopgain.margins(frequency, ratio)


def test_loop_with_open_loop_pole_on_the_right():
    # T = -K / ((1 - s/a)(1 + s/b)(1 + s/c)); with these values 1 + T has its roots on the left
    s = 2j * math.pi * FREQUENCY
    a, b, c = 2 * math.pi * 1e4, 2 * math.pi * 1e6, 2 * math.pi * 1e8
    ratio = -100 / ((1 - s / a) * (1 + s / b) * (1 + s / c))
    roots = np.roots(np.poly([a, -b, -c]) + np.array([0, 0, 0, 100 * a * b * c]))
    assert np.all(roots.real < 0)

    found = loopgain.margins(FREQUENCY, ratio)
    assert found["open_loop_poles"] == 1
    assert any("right-half-plane pole" in note for note in found["notes"])
    dense = np.logspace(1, 11, 200001)
    sd = 2j * math.pi * dense
    exact = -100 / ((1 - sd / a) * (1 + sd / b) * (1 + sd / c))
    k = np.argmin(np.abs(np.abs(exact) - 1))
    assert found["phase_margin_deg"] == pytest.approx(180 - abs(np.degrees(np.angle(exact[k]))), abs=0.3)
    crossing = np.nonzero((np.signbit(exact.imag[:-1]) != np.signbit(exact.imag[1:])) & (exact.real[1:] < 0))[0]
    rise = -20 * math.log10(abs(exact[crossing[-1]]))
    assert found["gain_margin_db"] == pytest.approx(min(rise, 40.0), abs=0.05)


def test_garbled_ratio_fails():
    ratio = 4.0 / (1 + 1j * FREQUENCY / 1e6) ** 3
    ratio[100] = np.nan
    with pytest.raises(LoopError, match="NaN"):
        loopgain.margins(FREQUENCY, ratio)


# Probe insertion

NETLIST = """* cells
.subckt pa_driver RFIN OUT VCC VSS PBIAS
X0 VCC PBIAS damp VCC sg13_hv_pmos w=27.6u l=1u
X38 base OUT VSS rppd l=26u w=1u b=0 ; feedback from OUT to base
X2 OUT fb VSS rsil l=0.106m w=2u
Cw3 OUT base 1.8e-16
XQ1 OUT base emit VSS npn13g2 nx=4
.ends pa_driver
.subckt bias_dac IBIAS VBIAS VCC VSS
XQFOLLOW VCC ref VBIAS VSS
+ npn13G2 Nx=1
XQREF cref bref eref VSS npn13G2 Nx=1 ; one seventh of ref's load
.ends bias_dac
"""

DRIVER = Loop("driver_bias", "pa_driver", "xdut.xdriver", "rppd", ("OUT", "base"), "base", "net", "tian")
MIRROR = Loop("dac_mirror", "bias_dac", "xdut.xdac", "npn13g2", ("VCC", "REF", "vbias"), "REF", "device", "tian")


def test_probe_at_resistor_by_its_nets():
    text = loopgain.insert_probe(NETLIST, DRIVER)
    lines = text.splitlines()
    assert "X38 loop_driver_bias_device OUT VSS rppd l=26u w=1u b=0 ; feedback from OUT to base" in lines
    assert "vloop_driver_bias loop_driver_bias_device loop_driver_bias_net dc 0 ac 0" in lines
    assert "vloop_driver_bias_net loop_driver_bias_net base dc 0" in lines
    assert "iloop_driver_bias loop_driver_bias_ground loop_driver_bias_device dc 0 ac 0" in lines
    assert "Cw3 OUT base 1.8e-16" in lines
    assert lines.index("vloop_driver_bias loop_driver_bias_device loop_driver_bias_net dc 0 ac 0") < lines.index(".ends pa_driver")


def test_probe_across_continuation_and_case():
    text = loopgain.insert_probe(NETLIST, MIRROR)
    assert "XQFOLLOW VCC loop_dac_mirror_device VBIAS VSS npn13G2 Nx=1" in text.splitlines()
    assert "vloop_dac_mirror_net loop_dac_mirror_net ref dc 0" in text.splitlines()
    assert "XQREF cref bref eref VSS npn13G2 Nx=1 ; one seventh of ref's load" in text


def test_fingers_share_one_probe():
    netlist = NETLIST.replace("X2 OUT fb", "X39 OUT base VSS rppd l=26u w=1u b=0\nX2 OUT fb")
    text = loopgain.insert_probe(netlist, DRIVER)
    assert text.count("loop_driver_bias_device OUT VSS rppd") == 1
    assert "X39 OUT loop_driver_bias_device VSS rppd" in text


def test_missing_or_ambiguous_device_fails():
    with pytest.raises(LoopError, match="no rppd"):
        loopgain.insert_probe(NETLIST.replace("X38 base OUT", "X38 base out2"), DRIVER)
    with pytest.raises(LoopError, match="different rppd"):
        loopgain.insert_probe(NETLIST.replace("X2 OUT fb", "X39 OUT base emit rppd l=26u w=1u b=0\nX2 OUT fb"), DRIVER)
    with pytest.raises(LoopError, match="no subcircuit"):
        loopgain.insert_probe(NETLIST, Loop("x", "pa_output", "xdut.xoutput", "npn13g2", ("VCC",), "VCC", "net", "tian"))
    with pytest.raises(LoopError, match="already uses"):
        loopgain.insert_probe(loopgain.insert_probe(NETLIST, DRIVER),
                              Loop("driver_bias", "pa_driver", "xdut.xdriver", "rsil", ("OUT", "fb"), "fb", "net", "tian"))


# Data files and the command

def write_runs(folder, runs, name="driver_bias", code=0):
    for injection, (frequency, values) in zip(("voltage", "current"), runs):
        columns = {"frequency": frequency}
        for part in ("device", "net", "probe"):
            columns[f"{part}_re"] = values[part].real
            columns[f"{part}_im"] = values[part].imag
        write_wrdata(folder / f"loop_{name}_code{code}_{injection}.dat", columns)


def test_read_run_refuses_garbled_files(tmp_path):
    runs = three_pole_runs(4.0)
    write_runs(tmp_path, runs)
    path = tmp_path / "loop_driver_bias_code0_voltage.dat"
    frequency, values = loopgain.read_run(str(path))
    assert np.allclose(values["device"], runs[0][1]["device"])

    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:50] + [text[50].replace(text[50].split()[3], "nan")] + text[51:]) + "\n")
    with pytest.raises(LoopError, match="NaN"):
        loopgain.read_run(str(path))
    path.write_text("\n".join(text[:1] + text[1:][::-1]) + "\n")
    with pytest.raises(LoopError, match="do not rise"):
        loopgain.read_run(str(path))
    path.write_text("\n".join(text).replace("probe_im", "probe_xx") + "\n")
    with pytest.raises(LoopError, match="no column probe_im"):
        loopgain.read_run(str(path))


def test_different_sweeps_fail():
    voltage, current = three_pole_runs(4.0)
    current = (current[0] * 1.01, current[1])
    with pytest.raises(LoopError, match="different frequencies"):
        loopgain.return_ratio(voltage, current, "net", "tian")


def test_command_reads_data_and_fails_on_a_missing_file(tmp_path):
    for loop in loopgain.LOOPS:
        for code in loopgain.CODES:
            runs = follower_runs() if loop.method == "impedance" else three_pole_runs(
                4.0, device="in" if loop.input_side == "device" else "out")
            write_runs(tmp_path, runs, loop.name, code)
    result = run_tool("loopgain.py", "--data", str(tmp_path))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    phase, gain = three_pole_margins(4.0)
    assert found["phase_margin_deg"] == pytest.approx(phase, abs=0.3)
    assert found["gain_margin_db"] == pytest.approx(gain, abs=0.05)
    assert found["gain_margin_db_dac_mirror_code63"] == pytest.approx(gain, abs=0.05)

    (tmp_path / "loop_vcasc_code63_current.dat").unlink()
    result = run_tool("loopgain.py", "--data", str(tmp_path))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "phase_margin_deg =" not in result.stdout


def test_command_needs_signoff_environment(tmp_path):
    result = run_tool("loopgain.py", env={"SIGNOFF_DIR": "", "SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""})
    assert result.returncode != 0
    assert "not set" in result.stderr
