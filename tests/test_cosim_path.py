import importlib.util
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def stub(path, name):
    """A subcircuit of the same ports as NAME in PATH, every port tied to the first ground port."""
    text = Path(path).read_text().replace("\n+", " ")
    header = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE | re.IGNORECASE)
    ports = header.group(1).split()
    ground = next(port for port in ports if port.upper() in ("VSS", "VGND"))
    ties = [f"r{index} {port} {ground} 1meg" for index, port in enumerate(ports) if port != ground]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *ties, ".ends"])


def load(module_path):
    spec = importlib.util.spec_from_file_location("clone_bench", module_path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_runs_from_a_clone_whose_path_has_capitals(tmp_path):
    clone = tmp_path / "Holdout.YVEL" / "Project"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    subprocess.run(["make", "-C", str(clone), "logic"], check=True, capture_output=True)
    bench = load(clone / "benches" / "bench.py")
    assert bench.ROOT == clone

    buffer = "\n".join([".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X", "r1 A X 1k", ".ends"])
    text = "\n".join([
        (clone / "tests" / "cases" / "cosim_path.spice").read_text().replace(".end\n", ""),
        stub(clone / "spice" / "smivref_analog.spice", "smivref_analog"),
        buffer,
        bench.fixture("smivref_chip.spice"),
        ".end",
    ])
    workdir = clone / "build" / "Run.Folder"
    workdir.mkdir(parents=True)
    figures = bench.simulate("cosim_path", text, workdir)

    # the register resets to mid-scale, 100000
    assert figures["trim5"] > 1.5
    assert figures["trim4"] < 0.3
