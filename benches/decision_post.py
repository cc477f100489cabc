"""Decisions, handshake, latch input range and capture timing from the waveforms that benches/decision.spice writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import handshake

RUNS = ("decision_2u", "decision_0.2u")
SEQUENCE = (6e-3, 2.8e-3, 1.2e-3, 0.4e-3, -6e-3, -2.8e-3, -1.2e-3, -0.4e-3,
            100e-6, 100e-6, -100e-6, -100e-6)
COLUMNS = ("clk", "dec", "rdy", "error", "vbat", "strobe", "capen", "on", "op", "yp", "yn")


def expected_decisions(applied, sequence=SEQUENCE, tolerance=0.01):
    """The decision for each strobe, after checking that the run applied the planned input errors."""
    if len(applied) != len(sequence):
        raise ValueError(f"{len(applied)} strobes against {len(sequence)} planned input errors")
    for index, (seen, planned) in enumerate(zip(applied, sequence)):
        if abs(seen - planned) > tolerance * abs(planned):
            raise ValueError(f"strobe {index + 1} saw an input error of {seen:.4g} V, planned {planned:.4g} V")
    return [planned > 0 for planned in sequence]


def latch_input_margin(yp, yn, vbat):
    """Smallest distance of either latch input from VSS or VBAT over the run, with the extremes."""
    if not (len(yp) == len(yn) == len(vbat)) or not yp:
        raise ValueError("latch inputs and VBAT need matching, non-empty waveforms")
    highest = max(max(yp), max(yn))
    lowest = min(min(yp), min(yn))
    supply = min(vbat)
    return min(supply - highest, lowest), highest, lowest


def capture_timing(times, strobe, capen, on, op, vbat):
    """For each strobe, the delay to the capture enable and to the latch's resolution, in seconds.

    The latch has resolved once one output is below a tenth of VBAT and the other above nine tenths;
    the capture is the rise of CAPEN through half of VBAT."""
    supply = min(vbat)
    half = 0.5 * supply
    rises = [t for t, sense in handshake.crossings(times, strobe, half) if sense > 0]
    falls = [t for t, sense in handshake.crossings(times, strobe, half) if sense < 0]
    enables = [t for t, sense in handshake.crossings(times, capen, half) if sense > 0]
    if not rises:
        raise ValueError("STROBE never rose")
    timing = []
    for start in rises:
        ends = [t for t in falls if t > start]
        end = ends[0] if ends else times[-1]
        resolved = None
        for t, a, b in zip(times, on, op):
            if start < t < end and min(a, b) < 0.1 * supply and max(a, b) > 0.9 * supply:
                resolved = t
                break
        if resolved is None:
            raise ValueError(f"the latch did not resolve in the strobe at {start * 1e6:.3f} us")
        captured = [t for t in enables if start < t < end]
        if not captured:
            raise ValueError(f"CAPEN did not rise in the strobe at {start * 1e6:.3f} us")
        timing.append((captured[0] - start, resolved - start))
    return timing


def capture_figures(timing):
    """Smallest ratio of capture delay to resolution, and smallest margin between them in ns."""
    if not timing:
        raise ValueError("no strobe to judge")
    for capture, resolution in timing:
        if resolution <= 0:
            raise ValueError("a resolution time must be positive")
    ratio = min(capture / resolution for capture, resolution in timing)
    margin = min(capture - resolution for capture, resolution in timing)
    slowest = max(resolution for _, resolution in timing)
    return ratio, 1e9 * margin, 1e9 * slowest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wrong, judged, margins, inputs, timing = 0, 0, [], [], []
    for name in RUNS:
        times, columns = handshake.read_columns(folder / name, len(COLUMNS))
        wave = dict(zip(COLUMNS, columns))
        level = 0.5 * max(wave["clk"])
        phases = handshake.strobes(times, wave["clk"], wave["dec"], wave["rdy"], level)
        expected = expected_decisions(handshake.applied_errors(times, wave["error"], phases))
        wrong += handshake.wrong_decisions(phases, expected)
        judged += len(phases)
        margins.append(handshake.handshake_ns(phases))
        inputs.append(latch_input_margin(wave["yp"], wave["yn"], wave["vbat"]))
        timing += capture_timing(times, wave["strobe"], wave["capen"], wave["on"], wave["op"], wave["vbat"])
    ratio, capture_margin, slowest = capture_figures(timing)
    print(f"decisions = {judged}")
    print(f"wrong_decisions = {wrong}")
    print(f"handshake_ns = {min(margins):.6g}")
    print(f"latch_input_high_v = {max(high for _, high, _ in inputs):.6g}")
    print(f"latch_input_low_v = {min(low for _, _, low in inputs):.6g}")
    print(f"latch_margin_v = {min(margin for margin, _, _ in inputs):.6g}")
    print(f"resolution_ns = {slowest:.6g}")
    print(f"capture_margin_ns = {capture_margin:.6g}")
    print(f"capture_ratio = {ratio:.6g}")


if __name__ == "__main__":
    main()
