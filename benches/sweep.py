"""Line and temperature sweeps of a part trimmed at 37 C and 3.0 V."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import calibrate

TRIM_CONDITIONS = {"temp": 37, "vdd": 3.0}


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


def read_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}: expected two columns, got {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def dac_lines(code):
    """The logic's DAC lines after DONE, bit 0 first, MSB inverted."""
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    lines = [(code >> bit) & 1 for bit in range(6)]
    lines[5] ^= 1
    return lines


def sweep(kind, code, workdir):
    # the supply is ramped in a transient: a DC sweep at slow_cold fell into the
    # zero-current and high-current states between points
    if kind == "line":
        header, supply = None, "vbat vbat 0 pwl(0 2.4 2m 2.4 20m 4.2)"
        analysis = ["tran 10u 20m", "let supply = v(vbat)", "setscale supply"]
    else:
        header, supply = bench.header(workdir, "header_trim.spice", **TRIM_CONDITIONS), "vbat vbat 0 3.0"
        analysis = ["dc temp 0 70 1"]
    inputs = ["0"] * 4 + ["vdig" if line else "0" for line in dac_lines(code)]
    body = "\n".join([
        supply,
        "vdig vdig 0 {vdig}",
        "xanalog vbat 0 vdig vref " + " ".join(inputs) + " ready dec rdy smivref_analog",
        "cload vref 0 2p",
        bench.fixture("nodeset.spice").replace("PREFIX.", "xanalog."),
    ])
    control = analysis + ["wrdata sweep.txt v(vref)"]
    bench.simulate(kind, bench.deck(f"{kind} sweep at code {code}", body, control, header=header), workdir)
    rows = read_table(Path(workdir) / "sweep.txt")
    if not all(1.0 < vref < 1.5 for _, vref in rows):
        raise RuntimeError(f"{kind}: the core is not in its running state at every point (vref outside 1 to 1.5 V)")
    return rows


def main(argv):
    if len(argv) != 2 or argv[1] not in ("line", "tempco"):
        sys.exit("usage: sweep.py line|tempco")
    kind = argv[1]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    trimmed = calibrate.simulate("trim", workdir, header=bench.header(workdir, "header_trim.spice", **TRIM_CONDITIONS))
    code = calibrate.trim_code([trimmed[f"bit{bit}"] for bit in range(6)], trimmed["vdig"])
    rows = sweep(kind, code, workdir)
    print(f"code = {code}")
    if kind == "line":
        vrefs = [vref for _, vref in rows]
        nominal = min(rows, key=lambda row: abs(row[0] - 3.0))[1]
        print(f"vref_shift_pct = {line_shift_pct(vrefs, nominal):.6g}")
    else:
        temps, vrefs = zip(*rows)
        print(f"ppm_per_c = {box_tempco_ppm(temps, vrefs):.6g}")


if __name__ == "__main__":
    main(sys.argv)
