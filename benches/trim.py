"""DC trim search: the trimmed code and VREF of a part from operating points, in one ngspice run."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench

BITS = 6
STATE_NODES = ("vg", "a", "b", "e8", "top2", "tail")
SUBCKT = re.compile(r"^\.subckt smivref_analog .*?^\.ends smivref_analog$", re.MULTILINE | re.DOTALL)
HEADER = re.compile(r"\A(\.subckt smivref_analog (?:.*\n)(?:\+.*\n)*)")

# the held nodes are let go through this resistance in closed loop
OPEN = 1e15
CLOSED = 1

# READY comes at most 5 ms after the battery crosses 2.4 V
RAMP = "vbat vbat 0 pwl(0 0 100u {vdd})"
RAMP_END = 6e-3
RAMP_STEP = 50e-6


def clears(current):
    """True when a trial is judged too high, so its bit is cleared.

    A current that the OTA drives into OUT moves OUT above CREF over the integration, and the comparator
    then returns DEC high, on which the register clears the bit."""
    return current > 0


def search(currents):
    """Trial codes and final code of the register for the OTA output currents of its trials, MSB first."""
    if len(currents) != BITS:
        raise ValueError(f"the search needs {BITS} currents, got {len(currents)}")
    trim, trials = 1 << (BITS - 1), []
    for step, current in enumerate(currents):
        pointer = 1 << (BITS - 1 - step)
        trials.append(trim)
        if clears(current):
            trim &= ~pointer
        trim |= pointer >> 1
    return trials, trim


def analog_top():
    """The analog top renamed, with VG, OUT and VGR as ports, so that the bench can hold them."""
    text = (bench.ROOT / "spice" / "smivref_analog.spice").read_text()
    found = SUBCKT.search(text)
    if not found:
        raise RuntimeError("spice/smivref_analog.spice holds no smivref_analog subcircuit")
    cell, count = HEADER.subn(r"\1+ VG OUT VGR\n", found[0])
    if count != 1:
        raise RuntimeError("the smivref_analog subcircuit line does not read")
    return cell.replace("smivref_analog", "smivref_analog_trim")


def hint():
    text = bench.fixture("nodeset.spice")
    for node in ("vg", "out"):
        text = text.replace(f"v(PREFIX.{node})", f"v({node})")
    return text.replace("PREFIX.", "xanalog.")


def body(supply="vbat vbat 0 {vdd}", start=""):
    lines = [analog_top(),
             supply,
             "vdig vdig 0 {vdig}",
             "vhold hold 0 0",
             "vshort short 0 0"]
    lines += [f"vd{bit} d{bit} 0 0" for bit in range(BITS)]
    lines += ["xanalog vbat 0 vdig vref hold short 0 0 " + " ".join(f"d{bit}" for bit in range(BITS))
              + " ready dec rdy vg out vgr smivref_analog_trim",
              "* gate held at its closed-loop value, as CH holds it",
              f"rvg vg vgheld {OPEN:g}",
              "vvg vbat vgheld 0",
              "* output held at the replica, so the source's current is the OTA's",
              f"rout out outsense {OPEN:g}",
              "vout outheld outsense 0",
              "eout outheld 0 vgr 0 1",
              start or hint()]
    return "\n".join(lines)


def line_level(bit):
    """Control-block expression of a DAC line's level from the register bit variables."""
    return f"$vdig_level * (1 - $trim{bit})" if bit == BITS - 1 else f"$vdig_level * $trim{bit}"


def control():
    lines = ["op",
             "let ready_mid = v(ready)",
             "let level = v(vdig)",
             'set vdig_level = "$&level"',
             "let vsg = v(vbat) - v(vg)",
             'echo "figure vdig = $&level"',
             'echo "figure ready_mid = $&ready_mid"',
             'echo "figure vsg_mid = $&vsg"',
             "alter vvg dc = $&vsg",
             f"alter rvg = {CLOSED}",
             f"alter rout = {CLOSED}",
             "alter vhold dc = $vdig_level",
             "alter vshort dc = $vdig_level"]
    lines += [f"set trim{bit} = 0" for bit in range(BITS)]
    for bit in reversed(range(BITS)):
        lines += [f"set trim{bit} = 1",
                  f"let level = {line_level(bit)}",
                  f"alter vd{bit} dc = $&level",
                  "op",
                  "let current = -i(vout)",
                  f'echo "figure current{bit} = $&current"',
                  "if current > 0",
                  f"set trim{bit} = 0",
                  f"let level = {line_level(bit)}",
                  f"alter vd{bit} dc = $&level",
                  "end"]
    lines += [f'echo "figure bit{bit} = $trim{bit}"' for bit in range(BITS)]

    # final code in closed loop
    lines += [f"alter rvg = {OPEN:g}",
              f"alter rout = {OPEN:g}",
              "alter vhold dc = 0",
              "alter vshort dc = 0",
              "op",
              "let vref_final = v(vref)",
              "let ready_final = v(ready)",
              "let ibat = -i(vbat)",
              'echo "figure vref = $&vref_final"',
              'echo "figure ready = $&ready_final"',
              'echo "figure ibat = $&ibat"']
    for node in STATE_NODES:
        vector = "v(vg)" if node == "vg" else f"v(xanalog.{node})"
        lines += [f"let state = {vector}", f'echo "figure state_{node} = $&state"']
    return lines


class ReadyLow(ValueError):
    pass


def result(found):
    """Code, VREF, state and supply current of a search from the figures that its deck printed.

    The deck decides each bit itself; the decisions are checked here against the register's rule."""
    names = ["vdig", "ready_mid", "vref", "ready", "ibat"] + [f"current{bit}" for bit in range(BITS)]
    names += [f"bit{bit}" for bit in range(BITS)] + [f"state_{node}" for node in STATE_NODES]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the trim search printed no {', '.join(missing)}")
    bits = [found[f"bit{bit}"] for bit in range(BITS)]
    if any(value not in (0, 1) for value in bits):
        raise ValueError(f"the trim search printed bits that are not 0 or 1: {bits}")
    applied = sum(int(value) << bit for bit, value in enumerate(bits))
    trials, code = search([found[f"current{bit}"] for bit in reversed(range(BITS))])
    if code != applied:
        raise ValueError(f"the deck ended at code {applied}, the register's rule on its currents gives {code}")
    for name in ("ready_mid", "ready"):
        if found[name] < 0.5 * found["vdig"]:
            raise ReadyLow(f"READY is low in the trim search ({name} = {found[name]:.3g} V)")
    return {"code": code, "trials": trials, "vref": found["vref"], "ibat": abs(found["ibat"]),
            "state": {node: found[f"state_{node}"] for node in STATE_NODES},
            "currents": [found[f"current{bit}"] for bit in reversed(range(BITS))]}


def ramp_control(name):
    return ["save v(vdig) v(ready)",
            f"tran 2u {RAMP_END} 0 {RAMP_STEP} uic",
            f"wrnodev {name}",
            f"meas tran level find v(vdig) at={RAMP_END}",
            f"meas tran ready_end find v(ready) at={RAMP_END}",
            'echo "figure vdig = $&level"',
            'echo "figure ready_end = $&ready_end"']


def start(workdir, header, name):
    """Node voltages of the part at mid-scale at the end of a battery ramp, as .nodeset lines.

    At slow transistors, 4.2 V and 0 C an operating point from the general hint finds a state with READY
    low and about 14 uA of supply current, which the part never reaches from a ramp."""
    text = bench.deck("smivref at mid-scale after a battery ramp", body(RAMP), ramp_control(f"{name}.ic"), header=header)
    found = bench.simulate(name, text, workdir)
    if found["ready_end"] < 0.5 * found["vdig"]:
        raise RuntimeError(f"{name}: READY is still low {RAMP_END * 1e3:g} ms after the ramp, see {Path(workdir) / name}.log")
    return ".options itl1=400\n" + bench.nodeset(Path(workdir) / f"{name}.ic")


def search_from(workdir, header, name, start_lines):
    text = bench.deck("smivref DC trim search", body(start=start_lines), control(), header=header)
    return result(bench.simulate(name, text, workdir))


def trim(workdir, header=None, name="trim"):
    """DC trim search of the part that HEADER describes (the sign-off header when None), run in WORKDIR.

    A search whose operating points have READY low is run again from the end of a battery ramp."""
    log = Path(workdir) / f"{name}.log"
    try:
        try:
            return search_from(workdir, header, name, hint())
        except ReadyLow:
            log.rename(log.with_name(f"{name}_general_hint.log"))
        return search_from(workdir, header, name, start(workdir, header, f"{name}_ramp"))
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}, see {log}") from None


def main():
    found = trim(Path(os.environ["SIGNOFF_DIR"]))
    print(f"code = {found['code']}")
    print(f"vref = {found['vref']:.6g}")
    print(f"ivbat_na = {found['ibat'] * 1e9:.6g}")
    for node, value in found["state"].items():
        print(f"state_{node} = {value:.6g}")


if __name__ == "__main__":
    main()
