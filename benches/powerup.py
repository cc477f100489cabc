"""Power-up cases: a slow battery ramp, START on READY, reset held low, no logic rail."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import calibrate

CASES = {
    "slow_ramp": ({"tramp": "20m", "clocks": 600}, 28e-3),
    "start_on_ready": ({"start_on_ready": 1}, 14e-3),
    "reset_held": ({"rst_on": 0}, 8e-3),
    "no_vdig": ({"vdig_on": 0}, 8e-3),
}


def control(end):
    return ["save v(vref) v(done)",
            f"tran 5u {end} 0 20u uic",
            f"meas tran vref_end find v(vref) at={end}",
            "meas tran done_max max v(done)",
            'echo "figure vref_end = $&vref_end"',
            'echo "figure done_max = $&done_max"']


def simulate(case, workdir):
    params, end = CASES[case]
    body = "\n".join([bench.fixture("smivref_chip.spice"), bench.fixture("powerup.spice")]
                     + [f".param {name}={value}" for name, value in params.items()])
    return bench.simulate(case, bench.deck(f"smivref power-up, {case}", body, control(end)), workdir)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdig = float(os.environ["SIGNOFF_VDIG"])
    runs = {case: simulate(case, workdir) for case in CASES}
    for case in ("slow_ramp", "start_on_ready"):
        if runs[case]["done_max"] < 0.5 * vdig:
            raise RuntimeError(f"{case}: DONE never rose")
    trimmed = runs["slow_ramp"]["vref_end"]
    print(f"vref_trimmed = {trimmed:.6g}")
    for case in ("start_on_ready", "reset_held", "no_vdig"):
        print(f"{case}_pct = {calibrate.error_pct(runs[case]['vref_end'], trimmed):.6g}")


if __name__ == "__main__":
    main()
