"""Wrong decisions and the handshake margin from the waveforms that benches/decision.spice writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import handshake

RUNS = {"decision_positive_2u": True, "decision_negative_2u": False,
        "decision_positive_0.2u": True, "decision_negative_0.2u": False}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wrong, judged, margins = 0, 0, []
    for name, expected in RUNS.items():
        times, (clk, dec, rdy) = handshake.read_columns(folder / name, 3)
        level = 0.5 * max(clk)
        phases = handshake.strobes(times, clk, dec, rdy, level)
        wrong += handshake.wrong_decisions(phases, expected)
        judged += len(phases)
        margins.append(handshake.handshake_ns(phases))
    print(f"decisions = {judged}")
    print(f"wrong_decisions = {wrong}")
    print(f"handshake_ns = {min(margins):.6g}")


if __name__ == "__main__":
    main()
