"""Trim DAC levels on the OTA for every code, at 0, 37 and 70 C, each temperature its own run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench

CODES = 64
DWELL = 40e-6
EDGE = 20e-9
SETTLE = 5e-6
PROBE = 0.5e-3
TEMPERATURES = (0, 37, 70)
NOMINAL = 37


def dac_lines(code):
    """The DAC lines for a code, bit 0 first; the MSB is inverted at the DAC, so all lines low is mid-scale."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is not a 6-bit code")
    lines = [(code >> bit) & 1 for bit in range(6)]
    lines[5] ^= 1
    return lines


def schedule():
    """Intervals of (code, half, input): every code, then mid-scale with HALF high and with the input moved."""
    steps = [(code, 0, 0.0) for code in range(CODES)]
    steps += [(CODES // 2, 1, 0.0), (CODES // 2, 0, PROBE), (CODES // 2, 0, -PROBE)]
    return steps


def pwl(values, scale):
    points = [(0.0, values[0] * scale)]
    for index in range(1, len(values)):
        start = index * DWELL
        if values[index] != values[index - 1]:
            points += [(start, values[index - 1] * scale), (start + EDGE, values[index] * scale)]
    points.append((len(values) * DWELL, values[-1] * scale))
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def sources(vdd):
    steps = schedule()
    lines = [f"vd{bit} d{bit} 0 " + pwl([dac_lines(code)[bit] for code, _, _ in steps], vdd) for bit in range(6)]
    lines.append("vhalf half 0 " + pwl([half for _, half, _ in steps], vdd))
    lines.append("vin inp a " + pwl([value for _, _, value in steps], 1.0))
    return lines


def sample(rows, time):
    """The value of a two-column table at a time, by linear interpolation."""
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError(f"time {time:.4g} s is outside the table")


def interval_currents(rows, count):
    """Output current at the end of each interval, and its change over the last SETTLE of it."""
    ends, drifts = [], []
    for index in range(count):
        end = (index + 1) * DWELL - 0.5e-6
        ends.append(sample(rows, end))
        drifts.append(abs(sample(rows, end) - sample(rows, end - SETTLE)))
    return ends, drifts


def levels(currents, probe):
    """Input-referred levels from the output currents of schedule(): every code, HALF high, input moved."""
    if len(currents) != CODES + 3:
        raise ValueError(f"expected {CODES + 3} interval currents, got {len(currents)}")
    gm = (currents[CODES + 1] - currents[CODES + 2]) / (2 * probe)
    if gm <= 0:
        raise ValueError("the OTA transconductance is not positive")
    codes = [current / gm for current in currents[:CODES]]
    return codes, currents[CODES] / gm, gm


def figures(codes, half_level):
    """Mean step, largest step, smaller end of the range and half step of one temperature, in volts and steps."""
    if len(codes) != CODES:
        raise ValueError(f"expected {CODES} levels, got {len(codes)}")
    steps = [high - low for low, high in zip(codes, codes[1:])]
    mean = (codes[-1] - codes[0]) / (CODES - 1)
    if mean <= 0:
        raise ValueError("the levels do not rise with the code")
    return {
        "step": mean,
        "largest_step": max(steps),
        "smallest_step": min(steps),
        "range": min(abs(codes[0]), abs(codes[-1])),
        "half_steps": (codes[CODES // 2] - half_level) / mean,
    }


def drift_pct(steps, nominal):
    """Largest change of the mean step against the nominal temperature's, in percent."""
    if nominal not in steps or len(steps) < 2:
        raise ValueError("the drift needs the nominal temperature and at least one other")
    reference = steps[nominal]
    if reference <= 0:
        raise ValueError("the nominal step must be positive")
    return max(abs(step / reference - 1) for temp, step in steps.items() if temp != nominal) * 100


def simulate(temp, workdir):
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = bench.header(workdir, f"header_{temp}.spice", temp=temp)
    body = bench.fixture("dac.spice") + "\n".join(sources(vdd)) + "\n"
    end = len(schedule()) * DWELL
    control = ["save i(eout)", f"tran 1u {end:.9g} 0 2u", f"wrdata levels_{temp}.txt i(eout)"]
    bench.simulate(f"dac_{temp}", bench.deck(f"smivref trim dac levels at {temp} C", body, control, header=header), workdir)
    rows = read_table(Path(workdir) / f"levels_{temp}.txt")
    currents, drifts = interval_currents(rows, len(schedule()))
    codes, half_level, gm = levels(currents, PROBE)
    result = figures(codes, half_level)
    result["settle"] = max(drifts) / gm
    result["gm"] = gm
    return result


def read_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}: expected two columns, got {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    return rows


def sampled():
    return "MC_MM_SWITCH=1" in Path(os.environ["SIGNOFF_HEADER"]).read_text()


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    # a mismatch sample is judged on its largest step alone, at 37 C
    temps = (NOMINAL,) if sampled() else TEMPERATURES
    runs = {temp: simulate(temp, workdir) for temp in temps}
    for temp, run in runs.items():
        if run["settle"] > 0.05 * run["step"]:
            raise RuntimeError(f"dac levels at {temp} C still move by {run['settle'] * 1e6:.3g} uV at the end of a code")
    nominal = runs[NOMINAL]
    print(f"step_uv = {nominal['step'] * 1e6:.6g}")
    print(f"largest_step_uv = {nominal['largest_step'] * 1e6:.6g}")
    print(f"smallest_step_uv = {nominal['smallest_step'] * 1e6:.6g}")
    print(f"range_mv = {nominal['range'] * 1e3:.6g}")
    print(f"half_steps = {nominal['half_steps']:.6g}")
    print(f"gm_ns = {nominal['gm'] * 1e9:.6g}")
    print(f"settle_uv = {nominal['settle'] * 1e6:.6g}")
    if len(runs) > 1:
        for temp, run in runs.items():
            print(f"step_{temp}c_uv = {run['step'] * 1e6:.6g}")
        print(f"step_drift_pct = {drift_pct({temp: run['step'] for temp, run in runs.items()}, NOMINAL):.6g}")


if __name__ == "__main__":
    main()
