"""Start-up from a battery ramp with the calibration on READY, for the part and for a sample far from mid-scale."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import calibrate
import trim

END = 21e-3
BATTERY_MIN = 2.4
MID_SCALE = 32

# mismatch sample 63: its OTA inputs sat 4.08 mV apart at mid-scale, the most of seeds 1 to 73 in an operating
# point scan of the calibrate deck at typical
FAR_SEED = 63

SIGNALS = ("v(vbat)", "v(vref)", "v(ready)", "v(done)")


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


def offset_uv(va, vb):
    """Residual offset between the OTA inputs in uV, as a magnitude."""
    return 1e6 * abs(vb - va)


def distance(code):
    """Distance of a trim code from mid-scale, in codes."""
    if not 0 <= code < 2 * MID_SCALE or code != int(code):
        raise ValueError(f"{code} is not a 6-bit code")
    return abs(int(code) - MID_SCALE)


def control(name):
    nodes = " ".join(SIGNALS)
    trims = " ".join(f"v(trim{bit})" for bit in range(6))
    lines = [f"save {nodes} v(vdig) v(xchip.xanalog.a) v(xchip.xanalog.b) {trims}",
             f"tran 2u {END} 0 20u uic",
             f"wrdata {name}.txt {nodes}",
             "let vdig_level = mean(v(vdig))",
             'echo "figure vdig = $&vdig_level"',
             f"meas tran va find v(xchip.xanalog.a) at={END}",
             f"meas tran vb find v(xchip.xanalog.b) at={END}",
             'echo "figure va = $&va"',
             'echo "figure vb = $&vb"']
    for bit in range(6):
        lines += [f"meas tran bit{bit} find v(trim{bit}) at={END}", f'echo "figure bit{bit} = $&bit{bit}"']
    return lines


def ramp(name, workdir, header=None):
    """One battery ramp with the calibration on READY: its figures and its waveforms."""
    body = bench.fixture("smivref_chip.spice") + bench.fixture("startup_ramp.spice")
    found = bench.simulate(name, bench.deck(f"smivref start-up from a battery ramp, {name}", body, control(name),
                                            header=header), workdir)
    times, signals = bench.read_wrdata(Path(workdir) / f"{name}.txt", len(SIGNALS))
    return found, times, signals


def judge(name, found, times, signals, reference):
    """Figures of one ramp run against the trimmed VREF of the same part; a run without READY or DONE fails."""
    vbat, vref, ready, done = signals
    vdig = found["vdig"]
    t_battery = crossing(times, vbat, BATTERY_MIN)
    t_ready = crossing(times, ready, vdig / 2)
    t_done = crossing(times, done, vdig / 2)
    if t_battery is None:
        raise RuntimeError(f"{name}: VBAT never reached {BATTERY_MIN} V")
    if t_ready is None or t_done is None:
        raise RuntimeError(f"{name}: READY or DONE never rose (READY at {t_ready}, DONE at {t_done})")
    if t_done < t_ready:
        raise RuntimeError(f"{name}: DONE rose at {t_done} s, before READY at {t_ready} s")
    code = calibrate.trim_code([found[f"bit{bit}"] for bit in range(6)], vdig)
    return {"vref_reference": reference,
            "vref_final": vref[-1],
            "ready_ms": 1e3 * (t_ready - t_battery),
            "done_ms": 1e3 * t_done,
            "settle_ms": 1e3 * settle_time(times, vref, reference),
            "offset_uv": offset_uv(found["va"], found["vb"]),
            "code": code}


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    # the sample's runs keep a folder of their own, so that its calibration does not share the part's file names
    far_dir = workdir / "far"
    far_dir.mkdir(exist_ok=True)
    far_header = bench.header(far_dir, "header_far.spice", mismatch=1, seed=FAR_SEED)

    # the trim searches that the ramps are judged against, then the two ramps, side by side
    with ThreadPoolExecutor(2) as pool:
        searches = pool.submit(trim.trim, workdir), pool.submit(trim.trim, far_dir, far_header)
        searched, far_searched = (search.result() for search in searches)
        ramps = pool.submit(ramp, "startup", workdir), pool.submit(ramp, "startup_far", far_dir, far_header)
        part, far = (run.result() for run in ramps)

    print(f"trim_code = {searched['code']}")
    print(f"far_trim_code = {far_searched['code']}")
    figures = judge("startup", *part, searched["vref"])
    for key in ("vref_reference", "vref_final", "ready_ms", "done_ms", "settle_ms", "code"):
        print(f"{key} = {figures[key]:.6g}")
    figures = judge("startup_far", *far, far_searched["vref"])
    for key in ("vref_reference", "vref_final", "ready_ms", "settle_ms", "offset_uv", "code"):
        print(f"far_{key} = {figures[key]:.6g}")
    # the sample is far from mid-scale by its trim search, whatever its calibration decided
    print(f"far_code_distance = {distance(far_searched['code'])}")


if __name__ == "__main__":
    main()
