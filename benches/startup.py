"""Start-up from a battery ramp, judged against a DC trim search of the same corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import trim

END = 21e-3
BATTERY_MIN = 2.4


def crossing(times, values, level):
    """First time a signal rises through a level, interpolated."""
    if len(times) != len(values) or not times:
        raise ValueError("crossing needs matching, non-empty time and value lists")
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


def settle_time(times, values, reference, tolerance=0.01):
    """Last time the signal is outside the tolerance band about the reference.

    A signal still outside at its last point has not settled, and gets its last time."""
    if len(times) != len(values) or not times:
        raise ValueError("settle_time needs matching, non-empty time and value lists")
    if reference <= 0:
        raise ValueError("the reference must be positive")
    outside = [time for time, value in zip(times, values) if abs(value - reference) > tolerance * reference]
    return max(outside, default=times[0])


def control():
    return ["save v(vbat) v(vref) v(ready) v(done) v(vdig)",
            f"tran 2u {END} 0 20u uic",
            "wrdata startup.txt v(vbat) v(vref) v(ready) v(done)",
            "let vdig_level = mean(v(vdig))",
            'echo "figure vdig = $&vdig_level"']


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])

    body = bench.fixture("smivref_chip.spice") + bench.fixture("startup_ramp.spice")
    vdig = bench.simulate("startup", bench.deck("smivref start-up from a battery ramp", body, control()),
                          workdir)["vdig"]
    reference = trim.trim(workdir)["vref"]
    times, (vbat, vref, ready, done) = bench.read_wrdata(workdir / "startup.txt", 4)

    t_battery = crossing(times, vbat, BATTERY_MIN)
    t_ready = crossing(times, ready, vdig / 2)
    t_done = crossing(times, done, vdig / 2)
    if t_battery is None:
        raise RuntimeError(f"VBAT never reached {BATTERY_MIN} V")
    if t_ready is None or t_done is None:
        raise RuntimeError(f"READY or DONE never rose (READY at {t_ready}, DONE at {t_done})")

    print(f"vref_reference = {reference:.6g}")
    print(f"vref_final = {vref[-1]:.6g}")
    print(f"ready_ms = {1e3 * (t_ready - t_battery):.6g}")
    print(f"done_ms = {1e3 * t_done:.6g}")
    print(f"settle_ms = {1e3 * settle_time(times, vref, reference):.6g}")


if __name__ == "__main__":
    main()
