"""Calibration of the part or of one sample, judged at the typical corner against a DC trim search of the mismatch-free part."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import handshake
import trim

END = 3.0e-3
STATE_NODES = trim.STATE_NODES
EARLIER = END - 0.5e-3
UNTRIMMED_AT = 55e-6
OPERATING_POINT = "operating_point.ic"
STROBES = 6
# 100 uV at the OTA input times the integration gain, about 60 at slow_cold
DECISION_BUDGET = 6e-3
# OUT and CREF are read this long before CLK crosses half its swing, ahead of the strobe's kick
BEFORE_STROBE = 10e-9
RAMP_NODE = re.compile(r"^\.nodeset v\((xanalog\.[^()\s]+|vg|out|vgr)\)=(\S+)$")


def trim_code(levels, vdig):
    """Code from the six TRIM levels, bit 0 first."""
    if len(levels) != 6:
        raise ValueError("six trim levels are needed")
    code = 0
    for bit, level in enumerate(levels):
        if 0.3 * vdig < level < 0.7 * vdig:
            raise ValueError(f"trim bit {bit} is at {level:.3g} V, neither low nor high")
        code |= (level > 0.5 * vdig) << bit
    return code


def error_pct(vref, nominal):
    if nominal <= 0:
        raise ValueError("the nominal vref must be positive")
    return 100 * (vref - nominal) / nominal


def clocks(t_start, t_done):
    if t_done <= t_start:
        raise ValueError("DONE rose before START")
    return (t_done - t_start) / bench.CLOCK_PERIOD


def settle_pct(at_ready, at_release, at_strobe):
    """Share of a code step on the load nodes left for the integration, in percent."""
    step = at_strobe - at_ready
    if step == 0:
        raise ValueError("the code step did not move the load nodes")
    return 100 * abs(at_strobe - at_release) / abs(step)


def decision_misses(phases, differences, budget=DECISION_BUDGET):
    """Strobes whose DEC disagrees with the sign of OUT minus CREF where that difference exceeds the budget.

    DEC high means OUT above CREF, on which the register clears the trial bit. PHASES are the CLK high
    phases of handshake.strobes and DIFFERENCES OUT minus CREF just before each of them; a phase without
    a decision is no strobe."""
    if len(phases) != len(differences):
        raise ValueError(f"{len(phases)} CLK high phases against {len(differences)} differences")
    judged = [(phase, difference) for phase, difference in zip(phases, differences) if phase["ready"] is not None]
    misses = sum(1 for phase, difference in judged if abs(difference) > budget and phase["dec"] != (difference > 0))
    return misses, len(judged)


def strobe_figures(path):
    """Handshake margin in ns, decision misses and strobes of a run, from its CLK, DEC, RDY, OUT and CREF waveforms."""
    times, (clk, dec, rdy, out, cref) = handshake.read_columns(path, 5)
    phases = handshake.strobes(times, clk, dec, rdy, 0.5 * max(clk))
    difference = [high - low for high, low in zip(out, cref)]
    before = [handshake.level_at(times, difference, max(phase["start"] - BEFORE_STROBE, times[0])) for phase in phases]
    misses, strobes = decision_misses(phases, before)
    if strobes != STROBES:
        raise ValueError(f"{path}: {strobes} decisions in the calibration, {STROBES} expected")
    return {"handshake_ns": handshake.handshake_ns(phases), "decision_misses": misses, "strobes": strobes}


def control(name):
    # measure names must differ from node names, or the measure replaces the node's vector
    nodes = "v(vdig) v(vref) v(ready) v(done) v(start) v(clk) v(xchip.dec_b) v(xchip.rdy_b) i(vbat)"
    nodes += " v(xchip.xanalog.out) v(xchip.xanalog.cref)"
    nodes += " v(xchip.xanalog.a) v(xchip.xanalog.b) v(xchip.xanalog.xota.dp) v(xchip.xanalog.xota.dn)"
    nodes += "".join(f" v(trim{bit})" for bit in range(6))
    nodes += "".join(f" v(xchip.xanalog.{node})" for node in STATE_NODES)
    lines = [f"save {nodes}",
             f"tran 0.5u {END} 0 10u",
             f"wrdata {name}_strobes v(clk) v(xchip.dec_b) v(xchip.rdy_b) v(xchip.xanalog.out) v(xchip.xanalog.cref)",
             "let vhalf = 0.5 * mean(v(vdig))",
             "let load = v(xchip.xanalog.xota.dp) - v(xchip.xanalog.xota.dn)",
             "meas tran ready_start find v(ready) at=0",
             f"meas tran vref_untrimmed find v(vref) at={UNTRIMMED_AT}",
             "meas tran t_start when v(start)=$&vhalf rise=1",
             "meas tran t_done when v(done)=$&vhalf rise=1",
             f"meas tran vref_end find v(vref) at={END}",
             f"meas tran vref_earlier find v(vref) at={EARLIER}",
             f"meas tran va find v(xchip.xanalog.a) at={END}",
             f"meas tran vb find v(xchip.xanalog.b) at={END}",
             f"meas tran ibat avg i(vbat) from={EARLIER} to={END}",
             "meas tran t_ready when v(xchip.rdy_b)=$&vhalf rise=1",
             "meas tran t_release when v(clk)=$&vhalf fall=1 td=$&t_ready",
             "meas tran t_strobe when v(clk)=$&vhalf rise=1 td=$&t_release",
             "meas tran load_ready find load at=$&t_ready",
             "meas tran load_release find load at=$&t_release",
             "meas tran load_strobe find load at=$&t_strobe"]
    lines += [f"meas tran bit{bit} find v(trim{bit}) at={END}" for bit in range(6)]
    lines += [f"meas tran state_{node} find v(xchip.xanalog.{node}) at={END}" for node in STATE_NODES]
    names = ["ready_start", "vref_untrimmed", "t_start", "t_done", "vref_end", "vref_earlier", "va", "vb",
             "ibat", "load_ready", "load_release", "load_strobe"] + [f"bit{bit}" for bit in range(6)]
    names += [f"state_{node}" for node in STATE_NODES]
    lines += [f'echo "figure {name} = $&{name}"' for name in names]
    lines += ["let vdig_level = mean(v(vdig))", 'echo "figure vdig = $&vdig_level"']
    return lines


def hint(name):
    return bench.fixture(name).replace("PREFIX.", "xchip.xanalog.")


def chip_hint(text):
    """The analog top's nodes of a DC trim search's ramp hint, named as in the chip."""
    lines = []
    for line in text.splitlines():
        found = RAMP_NODE.match(line)
        if found:
            node = found[1].removeprefix("xanalog.")
            lines.append(f".nodeset v(xchip.xanalog.{node})={found[2]}")
    if not lines:
        raise ValueError("the ramp hint holds no node of the analog top")
    return "\n".join(lines) + "\n"


def ramp_start(workdir, header=None):
    """A hint from the end of a battery ramp of the analog top at mid-scale, a state that the part reaches."""
    return ".options itl1=400\n" + chip_hint(trim.start(workdir, header, "ramp"))


def deck(name, header=None, start=None, control_lines=None):
    body = bench.fixture("smivref_chip.spice") + bench.fixture("calibrate.spice") + (start or hint("nodeset.spice"))
    return bench.deck(f"smivref calibration, {name}", body, control_lines or control(name), header=header)


def ready_low_at_start(log):
    """True when a run's log shows READY low at its operating point."""
    found = dict(bench.FIGURE.findall(Path(log).read_text()))
    try:
        return float(found["ready_start"]) < 0.5 * float(found["vdig"])
    except (KeyError, ValueError):
        return False


def run(name, text, workdir, header=None):
    """bench.simulate, repeated from the end of a battery ramp where the general hint finds READY low.

    At ss, 4.2 V and 0 C the search from the general hint ends with VREF at 2.69 V and READY low, a state
    that the part does not reach from a ramp. A part whose READY stays low from the ramp as well keeps
    the figures of that state."""
    general = hint("nodeset.spice")
    log = Path(workdir) / f"{name}.log"
    try:
        return bench.simulate(name, text, workdir)
    except RuntimeError:
        if general not in text or not ready_low_at_start(log):
            raise
        first = log.with_name(f"{name}_general_hint.log")
        log.rename(first)
    try:
        return bench.simulate(name, text.replace(general, ramp_start(workdir, header)), workdir)
    except RuntimeError:
        # READY low at the end of the ramp too: no second run, and the first run's state stands
        found = uncalibrated(log if log.exists() else first)
        if found is None:
            raise
        return found


def uncalibrated(log):
    """The figures of a run in which READY stayed low and DONE never rose, marked as such, or None.

    A part whose READY never rises, such as one whose VREF sits above its supply condition, is not
    calibrated; its VREF and state still count, and the figures of the calibration are left out."""
    found = {}
    for name, value in bench.FIGURE.findall(Path(log).read_text()):
        if value:
            found[name] = float(value)
    if "t_done" in found or not ready_low_at_start(log) or "vref_end" not in found:
        return None
    found["uncalibrated"] = 1.0
    return found


def operating_point(workdir, header):
    """The operating point of the mismatch-free part at this corner, as a hint for a sample's own.

    From the general hint, the search for some samples overflowed a DAC resistor's expression or ended in
    the dead state of the core, while from the mismatch-free point it converges at once; whether the core
    leaves its dead state is the dead_core bench's question."""
    name = "operating_point"
    lines = ["op", f"wrnodev {OPERATING_POINT}", "let ready_start = v(ready)", "let vdig_level = v(vdig)",
             'echo "figure ready_start = $&ready_start"', 'echo "figure vdig = $&vdig_level"']
    text = deck(name, header, control_lines=lines)
    found = bench.simulate(name, text, workdir)
    if found["ready_start"] < 0.5 * found["vdig"]:
        Path(workdir, f"{name}.log").rename(Path(workdir, f"{name}_general_hint.log"))
        found = bench.simulate(name, text.replace(hint("nodeset.spice"), ramp_start(workdir, header)), workdir)
    if found["ready_start"] < 0.5 * found["vdig"]:
        raise RuntimeError(f"the mismatch-free operating point has READY low, see {Path(workdir) / name}.log")
    return bench.nodeset(Path(workdir) / OPERATING_POINT)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    typical = os.environ.get("SIGNOFF_CORNER") == "typical"
    sampled = bench.mismatch()

    # a sample starts from the mismatch-free part's operating point, which it simulates itself
    name = "sample" if sampled else "calibration"
    if sampled:
        nominal_header = bench.header(workdir, "header_nominal.spice", mismatch=0, seed=1)
        start = ".options itl1=400\n" + operating_point(workdir, nominal_header)
        sample = bench.simulate(name, deck(name, start=start), workdir)
    else:
        sample = run(name, deck(name), workdir)
    vdig = sample["vdig"]
    code = trim_code([sample[f"bit{bit}"] for bit in range(6)], vdig)
    results = {
        "vref": sample["vref_end"],
        "offset_uv": abs(sample["vb"] - sample["va"]) * 1e6,
        "ivbat_na": abs(sample["ibat"]) * 1e9,
        "code": code,
        "drift_uv": abs(sample["vref_end"] - sample["vref_earlier"]) * 1e6,
    }

    # a part that did not calibrate prints no figure of the calibration, so those rows have no value
    if "uncalibrated" not in sample:
        results.update({
            "cal_clocks": clocks(sample["t_start"], sample["t_done"]),
            "code_settle_pct": settle_pct(sample["load_ready"], sample["load_release"], sample["load_strobe"]),
            "cosim_lead_ps": sample["cosim_lead"] * 1e12,
        })
        results.update(strobe_figures(workdir / f"{name}_strobes"))

    # the error against the mismatch-free part is judged at the typical corner only
    if typical:
        if sampled:
            nominal = trim.trim(workdir, nominal_header, name="trim_nominal")
            vref_nominal, code_nominal = nominal["vref"], nominal["code"]
        else:
            vref_nominal, code_nominal = sample["vref_end"], code
        results.update({
            "vref_nominal": vref_nominal,
            "vref_error_pct": error_pct(sample["vref_end"], vref_nominal),
            "vref_error_untrimmed_pct": error_pct(sample["vref_untrimmed"], vref_nominal),
            "code_nominal": code_nominal,
        })

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
