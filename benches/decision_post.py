"""Wrong decisions and the handshake margin from the waveforms that benches/decision.spice writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import handshake

RUNS = ("decision_2u", "decision_0.2u")
SEQUENCE = (100e-6, 100e-6, -100e-6, -100e-6, 6e-3, -6e-3)


def expected_decisions(applied, sequence=SEQUENCE, tolerance=0.01):
    """The decision for each strobe, after checking that the run applied the planned input errors."""
    if len(applied) != len(sequence):
        raise ValueError(f"{len(applied)} strobes against {len(sequence)} planned input errors")
    for index, (seen, planned) in enumerate(zip(applied, sequence)):
        if abs(seen - planned) > tolerance * abs(planned):
            raise ValueError(f"strobe {index + 1} saw an input error of {seen:.4g} V, planned {planned:.4g} V")
    return [planned > 0 for planned in sequence]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wrong, judged, margins = 0, 0, []
    for name in RUNS:
        times, (clk, dec, rdy, error) = handshake.read_columns(folder / name, 4)
        level = 0.5 * max(clk)
        phases = handshake.strobes(times, clk, dec, rdy, level)
        expected = expected_decisions(handshake.applied_errors(times, error, phases))
        wrong += handshake.wrong_decisions(phases, expected)
        judged += len(phases)
        margins.append(handshake.handshake_ns(phases))
    print(f"decisions = {judged}")
    print(f"wrong_decisions = {wrong}")
    print(f"handshake_ns = {min(margins):.6g}")


if __name__ == "__main__":
    main()
