"""Decks of the command benches: the sign-off header, the cells, the upper levels, ngspice."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("spice/smivref_ota.spice", "spice/smivref_analog.spice")
LOGIC = ROOT / "build" / "logic" / "smivref_cal.vvp"
CLOCK_PERIOD = 30.517578e-6
FIGURE = re.compile(r"^figure (\w+) = (\S*)$", re.MULTILINE)
NODE = re.compile(r"\.ic v\(([^()\s]+)\) = (\S+)")

# d_cosim cannot take back a step that Icarus has already run, so when ngspice rejects a step at a logic
# edge, the shim reports how far the logic is ahead and goes on; every handshake keeps 20 ns of margin,
# so a lead below the logic's 1 ns unit cannot reorder two edges that the logic sees
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$", re.MULTILINE)
REVERSAL_LIMIT = 1e-9


def figures(text):
    """Every 'figure NAME = NUMBER' line that a deck echoes; a name given twice or a non-number is an error."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise ValueError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None
    return found


def cosim_lead(log):
    """Largest lead in s of the co-simulated logic over ngspice, from the shim's time reversal lines."""
    if log.count("time reversal") != len(REVERSAL.findall(log)):
        raise ValueError("a time reversal line of the co-simulation does not parse")
    lead = 0.0
    for logic, spice in REVERSAL.findall(log):
        step = float(logic) - float(spice)
        if step <= 0:
            raise ValueError(f"a time reversal from {logic} to {spice} s does not go back")
        lead = max(lead, step)
    return lead


def deck(title, body, control, header=None):
    lines = [f"* {title}",
             f".include {header or os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [body.replace("$ROOT", str(ROOT)), ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def place_logic(text, workdir):
    """Copy the logic image beside a deck that co-simulates it.

    ngspice lowercases the d_cosim model line, so an absolute path with capitals
    points nowhere; the deck names the image relative to its run folder."""
    if LOGIC.name not in text:
        return
    if not LOGIC.is_file():
        raise RuntimeError(f"{LOGIC} is missing; run 'make logic' first")
    shutil.copyfile(LOGIC, Path(workdir) / LOGIC.name)


def simulate(name, text, workdir):
    place_logic(text, workdir)
    path = Path(workdir) / f"{name}.spice"
    path.write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log + f"\nbench: ngspice ran {time.monotonic() - started:.1f} s\n")
    lead = cosim_lead(log)
    if lead > REVERSAL_LIMIT:
        raise RuntimeError(f"{name}: the logic ran {lead:.3g} s ahead of ngspice, see {Path(workdir) / name}.log")
    if result.returncode != 0 or re.search(r"^\s*Error|failed!|Unable to open", REVERSAL.sub("", log), re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice failed, see {Path(workdir) / name}.log")
    found = figures(result.stdout)
    found["cosim_lead"] = lead
    return found


def header(workdir, name, **settings):
    """A copy of the sign-off header with its mismatch switch, temperature or supply replaced.

    The kit evaluates some model parameters as the deck is read, so a later .temp line
    does not move them; the header's own lines are replaced instead."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    patterns = {"mismatch": r"^\.param MC_MM_SWITCH=\S+$", "temp": r"^\.temp \S+$", "vdd": r"^\.param vdd=\S+$",
                "seed": r"^\.option seed=\S+"}
    lines = {"mismatch": ".param MC_MM_SWITCH={}", "temp": ".temp {}", "vdd": ".param vdd={}", "seed": ".option seed={}"}
    for key, value in settings.items():
        text, count = re.subn(patterns[key], lines[key].format(value), text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"the sign-off header has {count} lines for {key}, expected one")
    path = Path(workdir) / name
    path.write_text(text)
    return path


def read_wrdata(path, count):
    """Time and COUNT signals from a wrdata file, which repeats the time before every signal."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != 2 * count for row in rows):
        raise ValueError(f"{path}: expected {2 * count} columns on every line")
    values = [[float(field) for field in row] for row in rows]
    times = [row[0] for row in values]
    return times, [[row[2 * signal + 1] for row in values] for signal in range(count)]


def mismatch():
    """True when the sign-off header draws a mismatch sample."""
    found = re.findall(r"^\.param MC_MM_SWITCH=(\S+)$", Path(os.environ["SIGNOFF_HEADER"]).read_text(), re.MULTILINE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise RuntimeError(f"the sign-off header has no single mismatch switch: {found}")
    return found[0] == "1"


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


def fixture(name):
    return (ROOT / "benches" / name).read_text()
