"""Line and temperature sweeps of a part trimmed at 37 C and 3.0 V."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
CLOCK_PERIOD = 1 / 32768
LEVELS = ("spice/smivref_ota.spice", "spice/smivref_analog.spice")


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


def parse_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = value', found {len(found)}")
    return float(found[0])


def deck_head(title, temp):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f".options temp={temp}", ".param vdd=3.0"]
    return lines


def simulate(name, lines, workdir):
    deck = workdir / f"{name}.spice"
    deck.write_text("\n".join(lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|error:", result.stdout + result.stderr, re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice failed, see {workdir / name}.log")
    return result.stdout


def calibrated_code(workdir):
    chip = (ROOT / "benches/smivref_chip.spice").read_text().replace("$ROOT", str(ROOT))
    (workdir / "chip.spice").write_text(chip)
    lines = deck_head("trim at 37 C and 3.0 V", 37) + [
        ".include chip.spice",
        "vbat vbat 0 3.0",
        "vdig vdig 0 {vdig}",
        f"vclk clk 0 pulse(0 {{vdig}} 20u 20n 20n {CLOCK_PERIOD / 2 - 20e-9:.6g} {CLOCK_PERIOD:.6g})",
        "vrst rst_n 0 pwl(0 0 10u 0 10.02u {vdig})",
        "vstart start 0 pwl(0 0 60u 0 60.02u {vdig})",
        "xchip vbat 0 vdig vref clk rst_n start ready done t0 t1 t2 t3 t4 t5 smivref_chip",
        "cload vref 0 2p",
        ".control",
        "save v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)",
        "tran 0.5u 450u",
        "meas tran t_done when v(done)={vdig/2} rise=1",
    ]
    lines += [f"meas tran b{bit} find v(t{bit}) at=440u" for bit in range(6)]
    lines += ["let code = " + " + ".join(f"{1 << bit}*(b{bit} > 0.9)" for bit in range(6)),
              'echo "code = $&code"', ".endc"]
    return int(parse_figure(simulate("trim", lines, workdir), "code"))


def sweep(kind, code, workdir):
    temp = 37 if kind == "tempco" else float(os.environ["SIGNOFF_TEMP"])
    lines = deck_head(f"{kind} sweep at code {code}", temp)
    lines += ["vbat vbat 0 3.0", "vdig vdig 0 {vdig}"]
    # the logic's lines after DONE: all low but the code, the MSB inverted
    dac = [(code >> bit) & 1 for bit in range(6)]
    dac[5] ^= 1
    inputs = ["0"] * 4 + ["vdig" if bit else "0" for bit in dac]
    lines += ["xanalog vbat 0 vdig vref " + " ".join(inputs) + " ready dec rdy smivref_analog",
              "cload vref 0 2p", ".control"]
    if kind == "line":
        lines.append("dc vbat 2.4 4.2 0.1")
    else:
        lines.append("dc temp 0 70 5")
    lines += ["wrdata sweep.txt v(vref)", ".endc"]
    simulate(kind, lines, workdir)
    rows = read_table(workdir / "sweep.txt")
    if min(v for _, v in rows) < 1.0:
        raise RuntimeError(f"{kind}: the core is not running at every point (vref below 1 V)")
    return rows


def main(argv):
    if len(argv) != 2 or argv[1] not in ("line", "tempco"):
        sys.exit("usage: sweep.py line|tempco")
    kind = argv[1]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    code = calibrated_code(workdir)
    rows = sweep(kind, code, workdir)
    print(f"code = {code}")
    if kind == "line":
        vrefs = [v for _, v in rows]
        nominal = min(rows, key=lambda row: abs(row[0] - 3.0))[1]
        print(f"vref_shift_pct = {line_shift_pct(vrefs, nominal):.6g}")
    else:
        temps, vrefs = zip(*rows)
        print(f"ppm_per_c = {box_tempco_ppm(temps, vrefs):.6g}")


if __name__ == "__main__":
    main(sys.argv)
