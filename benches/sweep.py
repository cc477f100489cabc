"""Line and temperature sweeps of a part trimmed at 37 C and 3.0 V."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import trim

TRIM_CONDITIONS = {"temp": 37, "vdd": 3.0}
TEMPERATURES = (0, 10, 20, 30, 40, 50, 60, 70)
SETTLE = 4e-3
# the replica gate on VG slows the start from the held gate, and at slow_cold 0 C VREF still moved
# by 110 uV in the half millisecond before a ramp at 3 ms
HOLD = 4e-3
SETTLED = 100e-6


def box_tempco_ppm(temps, vrefs):
    if len(temps) != len(vrefs) or len(vrefs) < 2:
        raise ValueError("tempco needs matching temperature and vref lists of two or more points")
    span = max(temps) - min(temps)
    if span <= 0:
        raise ValueError("tempco needs a temperature span")
    mean = sum(vrefs) / len(vrefs)
    return (max(vrefs) - min(vrefs)) / (mean * span) * 1e6


def line_shift_pct(vrefs, nominal):
    if not vrefs or nominal <= 0:
        raise ValueError("line shift needs vref values and a positive nominal vref")
    return (max(vrefs) - min(vrefs)) / nominal * 100


def running(vref, ibat, trimmed_vref, trimmed_ibat):
    """The core is in the state it was trimmed in: VREF within 5% and the supply current within a factor of 2."""
    if trimmed_vref <= 0 or trimmed_ibat <= 0:
        raise ValueError("the trimmed part's vref and supply current must be positive")
    return abs(vref / trimmed_vref - 1) < 0.05 and 0.5 < abs(ibat) / trimmed_ibat < 2


def dac_lines(code):
    """The logic's DAC lines after DONE, bit 0 first, MSB inverted."""
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    lines = [(code >> bit) & 1 for bit in range(6)]
    lines[5] ^= 1
    return lines


def trimmed_part(code, state, supply, vbat):
    """The analog top after DONE at a trim code, started from the trimmed state's node voltages.

    A plain operating point, even with node hints, found the zero-current state at some
    temperatures; the mirror gate is therefore held at its trimmed gate-source voltage for the
    operating point and released in the transient that follows. The PNP and resistor nodes are
    left free, because their 37 C values are 70 mV off at 0 C."""
    inputs = ["0"] * 4 + ["vdig" if line else "0" for line in dac_lines(code)]
    return "\n".join([
        supply,
        "vdig vdig 0 {vdig}",
        "xanalog vbat 0 vdig vref " + " ".join(inputs) + " ready dec rdy smivref_analog",
        "cload vref 0 2p",
        f".ic v(xanalog.vg)={vbat - TRIM_CONDITIONS['vdd'] + state['vg']:.6g}",
        bench.fixture("nodeset.spice").replace("PREFIX.", "xanalog."),
    ])


def line(code, state, workdir):
    # the supply is ramped in a transient after the part has settled at 2.4 V: a DC sweep
    # at slow_cold fell into the zero-current and high-current states between points
    body = trimmed_part(code, state, f"vbat vbat 0 pwl(0 2.4 {HOLD} 2.4 {HOLD + 18e-3} 4.2)", 2.4)
    control = [f"tran 10u {HOLD + 18e-3} 0 10u", "wrdata sweep.txt v(vbat) v(vref)"]
    bench.simulate("line", bench.deck(f"line sweep at code {code}", body, control), workdir)
    times, (supply, vref) = bench.read_wrdata(Path(workdir) / "sweep.txt", 2)
    ramp = [(vbat, value) for time, vbat, value in zip(times, supply, vref) if time >= HOLD]
    held = [value for time, value in zip(times, vref) if HOLD - 0.5e-3 <= time <= HOLD]
    if max(held) - min(held) > SETTLED:
        raise RuntimeError(f"line: vref still moved by {1e6 * (max(held) - min(held)):.0f} uV before the ramp")
    if not all(1.0 < value < 1.5 for _, value in ramp):
        raise RuntimeError("line: the core is not in its running state at every point (vref outside 1 to 1.5 V)")
    nominal = min(ramp, key=lambda row: abs(row[0] - 3.0))[1]
    return line_shift_pct([value for _, value in ramp], nominal)


def tempco(code, state, trimmed, workdir):
    # each temperature is its own run from a header at that temperature, because the kit
    # evaluates some parameters as the deck is read
    vrefs = []
    for temp in TEMPERATURES:
        header = bench.header(workdir, f"header_{temp}.spice", temp=temp, vdd=3.0)
        body = trimmed_part(code, state, "vbat vbat 0 3.0", 3.0)
        control = ["save v(vref) i(vbat)",
                   f"tran 10u {SETTLE} 0 10u",
                   f"meas tran vref_end find v(vref) at={SETTLE}",
                   f"meas tran vref_earlier find v(vref) at={SETTLE - 0.5e-3}",
                   f"meas tran ibat avg i(vbat) from={SETTLE - 0.2e-3} to={SETTLE}",
                   'echo "figure vref = $&vref_end"', 'echo "figure vref_earlier = $&vref_earlier"',
                   'echo "figure ibat = $&ibat"']
        point = bench.simulate(f"tempco_{temp}", bench.deck(f"vref at {temp} C, code {code}", body, control,
                                                            header=header), workdir)
        if abs(point["vref"] - point["vref_earlier"]) > SETTLED:
            raise RuntimeError(f"tempco: at {temp} C vref still moved by "
                               f"{1e6 * abs(point['vref'] - point['vref_earlier']):.0f} uV in its last 0.5 ms")
        if not running(point["vref"], point["ibat"], trimmed["vref"], trimmed["ibat"]):
            raise RuntimeError(f"tempco: at {temp} C the core left its running state "
                               f"(vref {point['vref']:.4g} V, supply {abs(point['ibat']) * 1e9:.4g} nA)")
        vrefs.append(point["vref"])
        print(f"vref_{temp}c = {point['vref']:.6g}")
    return box_tempco_ppm(TEMPERATURES, vrefs)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("line", "tempco"):
        sys.exit("usage: sweep.py line|tempco")
    kind = argv[1]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    trimmed = trim.trim(workdir, bench.header(workdir, "header_trim.spice", **TRIM_CONDITIONS))
    code, state = trimmed["code"], dict(trimmed["state"])
    state["vref"] = trimmed["vref"]
    print(f"code = {code}")
    if kind == "line":
        print(f"vref_shift_pct = {line(code, state, workdir):.6g}")
    else:
        print(f"ppm_per_c = {tempco(code, state, trimmed, workdir):.6g}")


if __name__ == "__main__":
    main(sys.argv)
