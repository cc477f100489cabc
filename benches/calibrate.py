"""Calibration of the part or of one sample, and at the typical corner of the mismatch-free part that the samples share."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench
import handshake

END = 3.0e-3
STATE_NODES = ("vg", "a", "b", "e8", "top2", "tail")
EARLIER = END - 0.5e-3
UNTRIMMED_AT = 55e-6
OPERATING_POINT = "operating_point.ic"
NODE = re.compile(r"\.ic v\(([^()\s]+)\) = (\S+)")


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


def handshake_margin(path):
    """Smallest handshake margin in ns of a run, from the CLK, DEC and RDY waveforms it wrote."""
    times, (clk, dec, rdy) = handshake.read_columns(path, 3)
    return handshake.handshake_ns(handshake.strobes(times, clk, dec, rdy, 0.5 * max(clk)))


def control(name):
    # measure names must differ from node names, or the measure replaces the node's vector
    nodes = "v(vdig) v(vref) v(ready) v(done) v(start) v(clk) v(xchip.dec_b) v(xchip.rdy_b) i(vbat)"
    nodes += " v(xchip.xanalog.a) v(xchip.xanalog.b) v(xchip.xanalog.xota.dp) v(xchip.xanalog.xota.dn)"
    nodes += "".join(f" v(trim{bit})" for bit in range(6))
    nodes += "".join(f" v(xchip.xanalog.{node})" for node in STATE_NODES)
    lines = [f"save {nodes}",
             f"tran 0.5u {END} 0 10u",
             f"wrdata {name}_handshake v(clk) v(xchip.dec_b) v(xchip.rdy_b)",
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


def nodeset(path):
    """The .nodeset lines for the node voltages that ngspice's wrnodev wrote as .ic lines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        found = NODE.fullmatch(line.strip())
        if not found:
            raise ValueError(f"{path}: a line does not read as a node voltage: {line!r}")
        lines.append(f".nodeset v({found[1]})={float(found[2]):.12g}")
    if not lines:
        raise ValueError(f"{path}: no node voltages")
    return "\n".join(lines) + "\n"


def hint(name):
    return bench.fixture(name).replace("PREFIX.", "xchip.xanalog.")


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


def run(name, text, workdir):
    """bench.simulate, repeated from the hint of the slow part at 0 C where the general hint fails.

    At ss, 4.2 V and 0 C the search from the general hint ends with VREF at 0.48 V and READY low, and
    READY rises only after the last clock, so the run fails. Such a run is repeated from the cold hint,
    and a state that READY accepts stays as found."""
    general = hint("nodeset.spice")
    log = Path(workdir) / f"{name}.log"
    try:
        return bench.simulate(name, text, workdir)
    except RuntimeError:
        if general not in text or not ready_low_at_start(log):
            raise
        log.rename(log.with_name(f"{name}_first_hint.log"))
    try:
        return bench.simulate(name, text.replace(general, hint("nodeset_cold.spice")), workdir)
    except RuntimeError:
        found = uncalibrated(log)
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


def operating_point(workdir):
    """The operating point of the mismatch-free part at this corner, as a hint for a sample's own.

    From the general hint, the search for some samples overflowed a DAC resistor's expression or ended in
    the dead state of the core, while from the mismatch-free point it converges at once; whether the core
    leaves its dead state is the dead_core bench's question."""
    header = bench.header(workdir, "header_nominal.spice", mismatch=0, seed=1)
    lines = ["op", f"wrnodev {OPERATING_POINT}", "let ready_start = v(ready)", "let vdig_level = v(vdig)",
             'echo "figure ready_start = $&ready_start"', 'echo "figure vdig = $&vdig_level"']

    def search(name, text, folder):
        found = bench.simulate(name, text, folder)
        if found["ready_start"] < 0.5 * found["vdig"]:
            found = bench.simulate(name, text.replace(hint("nodeset.spice"), hint("nodeset_cold.spice")), folder)
        if found["ready_start"] < 0.5 * found["vdig"]:
            raise RuntimeError(f"the mismatch-free operating point has READY low, see {Path(folder) / name}.log")
        return found

    bench.shared("operating_point", deck("operating_point", header, control_lines=lines), workdir,
                 keep=(OPERATING_POINT,), run=search)
    return nodeset(Path(workdir) / OPERATING_POINT)


def shared(workdir, header=None, wait=True, partial=False):
    """The calibration of the mismatch-free part, which the benches of a corner run once between them.

    Only the calibrate bench itself takes the figures of a part that did not calibrate."""
    found = bench.shared("calibration", deck("calibration", header), workdir, wait=wait,
                         keep=("calibration_handshake",), run=run)
    if found is not None and "uncalibrated" in found and not partial:
        raise RuntimeError(f"the mismatch-free part did not calibrate, READY stayed low; see {workdir}")
    return found


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])

    # the error against the mismatch-free part is judged at the typical corner only
    typical = os.environ.get("SIGNOFF_CORNER") == "typical"
    sampled = bench.mismatch()
    nominal = None
    if typical and sampled:
        # with its mismatch switched off and a fixed seed, a sample's header is the corner's own, so the
        # samples share the mismatch-free part with the runs without mismatch. a sample that finds it
        # being simulated runs its own part first and then waits for it.
        nominal_header = bench.header(workdir, "header_nominal.spice", mismatch=0, seed=1)
        nominal = shared(workdir, nominal_header, wait=False)

    name = "sample" if sampled else "calibration"
    if sampled:
        sample = bench.simulate(name, deck(name, start=".options itl1=400\n" + operating_point(workdir)), workdir)
    else:
        sample = shared(workdir, partial=True)
    vdig = sample["vdig"]
    results = {
        "vref": sample["vref_end"],
        "offset_uv": abs(sample["vb"] - sample["va"]) * 1e6,
        "ivbat_na": abs(sample["ibat"]) * 1e9,
        "code": trim_code([sample[f"bit{bit}"] for bit in range(6)], vdig),
        "drift_uv": abs(sample["vref_end"] - sample["vref_earlier"]) * 1e6,
    }

    # a part that did not calibrate prints no figure of the calibration, so those rows have no value
    if "uncalibrated" not in sample:
        results.update({
            "cal_clocks": clocks(sample["t_start"], sample["t_done"]),
            "code_settle_pct": settle_pct(sample["load_ready"], sample["load_release"], sample["load_strobe"]),
            "handshake_ns": handshake_margin(workdir / f"{name}_handshake"),
            "cosim_lead_ps": sample["cosim_lead"] * 1e12,
        })

    if typical:
        if not sampled:
            nominal = sample
        elif nominal is None:
            nominal = shared(workdir, nominal_header)
        results.update({
            "vref_nominal": nominal["vref_end"],
            "vref_error_pct": error_pct(sample["vref_end"], nominal["vref_end"]),
            "vref_error_untrimmed_pct": error_pct(sample["vref_untrimmed"], nominal["vref_end"]),
            "code_nominal": trim_code([nominal[f"bit{bit}"] for bit in range(6)], vdig),
        })

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
