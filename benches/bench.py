"""Decks of the command benches: the sign-off header, the cells, the upper levels, ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("spice/smivref_ota.spice", "spice/smivref_analog.spice")
CLOCK_PERIOD = 30.517578e-6
FIGURE = re.compile(r"^figure (\w+) = (\S*)$", re.MULTILINE)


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


def deck(title, body, control, overrides=(), header=None):
    lines = [f"* {title}",
             f".include {header or os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += list(overrides)
    lines += [body.replace("$ROOT", str(ROOT)), ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, text, workdir):
    path = Path(workdir) / f"{name}.spice"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|failed!", log, re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice failed, see {Path(workdir) / name}.log")
    return figures(result.stdout)


def fixture(name):
    return (ROOT / "benches" / name).read_text()
