"""Power-up cases, one a bench: a slow battery ramp, START on READY, reset held low, no logic rail."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import trim

# parameters of powerup.spice, and the end of the run. on the slow ramp VBAT passes READY's supply trip
# at about 15.4 ms, so its clock starts at 14 ms with START pending; every train is counted so that its
# breakpoints end soon after DONE. the slow ramp runs 3 ms past the end of the ramp, because at its end
# VREF was still 0.7 mV above the trimmed part
CASES = {
    "slow_ramp": ({"tramp": "20m", "tclkon": "14m", "clocks": 170}, 23e-3),
    "start_on_ready": ({"start_on_ready": 1, "clocks": 120}, 7e-3),
    "reset_held": ({"rst_on": 0, "clocks": 20}, 6e-3),
    "no_vdig": ({"vdig_on": 0}, 6e-3),
}
CALIBRATED = ("slow_ramp", "start_on_ready")
# the calibrate bench reads VREF 2.7 ms after DONE
SETTLE = 2.5e-3


def control(end, calibrated):
    lines = ["save v(vref) v(done) v(vdig)",
             f"tran 5u {end} 0 20u uic",
             f"meas tran vref_end find v(vref) at={end}",
             'echo "figure vref_end = $&vref_end"']
    if calibrated:
        lines += ["let vhalf = 0.5 * mean(v(vdig))",
                  "meas tran t_done when v(done)=$&vhalf rise=1",
                  'echo "figure t_done = $&t_done"']
    return lines


def simulate(case, workdir):
    params, end = CASES[case]
    body = "\n".join([bench.fixture("smivref_chip.spice"), bench.fixture("powerup.spice")]
                     + [f".param {name}={value}" for name, value in params.items()])
    text = bench.deck(f"smivref power-up, {case}", body, control(end, case in CALIBRATED))
    return bench.simulate(case, text, workdir)


def main(argv):
    if len(argv) != 2 or argv[1] not in CASES:
        sys.exit(f"usage: powerup.py {'|'.join(CASES)}")
    case = argv[1]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    found = simulate(case, workdir)
    if case in CALIBRATED:
        if found["t_done"] > CASES[case][1] - SETTLE:
            raise RuntimeError(f"{case}: DONE rose at {found['t_done'] * 1e3:.3g} ms, too late for the part to settle")
    trimmed = trim.trim(workdir)["vref"]
    print(f"vref_trimmed = {trimmed:.6g}")
    print(f"vref_end = {found['vref_end']:.6g}")
    print(f"vref_pct = {100 * (found['vref_end'] - trimmed) / trimmed:.6g}")


if __name__ == "__main__":
    main(sys.argv)
