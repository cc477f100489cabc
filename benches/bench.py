"""Decks of the command benches: the sign-off header, the cells, the upper levels, ngspice."""

import fcntl
import hashlib
import json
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
SHARED = ROOT / "build" / "shared"
NODE = re.compile(r"\.ic v\(([^()\s]+)\) = (\S+)")
INCLUDE = re.compile(r"^\.(?:include|inc|lib)\s+[\"']?([^\"'\s]+)", re.IGNORECASE | re.MULTILINE)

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


def digest(text, workdir):
    """Digest of a deck as ngspice reads it in WORKDIR: the text, the files it includes, the logic image, the start-up file, the simulator.

    Each include names its file by the file's own digest, and comment lines of included files are left out,
    so that two runs whose decks read the same circuit from their own folders give one digest. Files of the
    project and of the run folder count by their text, installed files (the kit) by path, size and date."""
    named, workdir = str(Path(workdir)), Path(workdir).resolve()
    known = {}

    def sha(data):
        return hashlib.sha256(data.encode()).hexdigest()

    def part(path, trail):
        if path in trail:
            raise RuntimeError(f"{path} includes itself")
        if path not in known:
            if not path.is_file():
                raise RuntimeError(f"the deck includes {path}, which does not exist")
            if path.is_relative_to(workdir) or path.is_relative_to(ROOT):
                lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
                known[path] = sha(expand("\n".join(lines), path.parent, (*trail, path)))
            else:
                known[path] = sha(f"{path} {path.stat().st_size} {path.stat().st_mtime_ns}")
        return known[path]

    def expand(source, folder, trail):
        def name(match):
            path = (folder / os.path.expandvars(match[1])).resolve()
            return match[0].replace(match[1], part(path, trail))
        return INCLUDE.sub(name, source)

    parts = [expand(text, workdir, ()).replace(str(workdir), "RUN").replace(named, "RUN")]
    if LOGIC.name in text:
        parts.append(hashlib.sha256(LOGIC.read_bytes()).hexdigest())
    start_up = Path(os.environ.get("SPICE_USERINIT_DIR", Path.home())) / ".spiceinit"
    parts.append(start_up.read_text() if start_up.is_file() else "")
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise RuntimeError("ngspice is not on the path")
    # the code models and the co-simulation runtime beside the simulator count as installed files
    simulator = Path(simulator).resolve()
    for path in [simulator, *sorted((simulator.parents[1] / "lib" / "ngspice").glob("*"))]:
        parts.append(f"{path} {path.stat().st_size} {path.stat().st_mtime_ns}")
    return sha("\n\0".join(parts))


def read_shared(path, key):
    """The figures that a shared run stored; a file that does not parse or holds another key is an error."""
    try:
        stored = json.loads(Path(path).read_text())
        figures, log = stored["figures"], stored["log"]
        if stored["key"] != key:
            raise ValueError(f"it holds key {stored['key']}")
        if not figures or not all(isinstance(value, float) for value in figures.values()):
            raise ValueError("its figures are not numbers")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"the shared result {path} does not read ({error}); remove it to run the deck again") from None
    return figures, log


def shared(name, text, workdir, wait=True, keep=(), run=None):
    """simulate(name, text, workdir), run once for all runs whose decks have the same digest.

    The first run takes the lock and simulates; the others wait on the lock, read its figures and get
    copies of the files named in keep. With wait=False a run that finds the lock taken gets None at once,
    to do other work first. Only a finished simulation writes its figures, in one rename, so a failed or
    stopped run leaves none."""
    key = digest(text, workdir)
    folder = SHARED / f"{name}_{key}"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "figures.json"
    with open(folder / "lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            return None
        log = Path(workdir) / f"{name}.log"
        if result.exists():
            found, source = read_shared(result, key)
            for file in keep:
                if not (folder / file).is_file():
                    raise RuntimeError(f"the shared run in {folder} kept no {file}; remove the folder to run the deck again")
                shutil.copyfile(folder / file, Path(workdir) / file)
            log.write_text(f"bench: figures of {result}, whose run's log is {source}\n")
            return found
        found = (run or simulate)(name, text, workdir)
        for file in (*keep, log.name):
            shutil.copyfile(Path(workdir) / file, folder / file)
        part = folder / "figures.part"
        part.write_text(json.dumps({"key": key, "figures": found, "log": str(folder / log.name)}, indent=1))
        os.replace(part, result)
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
