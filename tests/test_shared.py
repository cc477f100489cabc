import fcntl
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench


@pytest.fixture
def runs(tmp_path, monkeypatch):
    """Two run folders with the same header and netlist apart from their titles, and a shared folder."""
    monkeypatch.setattr(bench, "SHARED", tmp_path / "shared")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    folders = []
    for sample in (1, 2):
        folder = tmp_path / f"sample_{sample}"
        folder.mkdir()
        (folder / "header.spice").write_text(f"* typical, sample {sample}\n.param MC_MM_SWITCH=0\n.temp 37\n")
        (folder / "cells.spice").write_text("* the cells\n.subckt one a b\nr1 a b 1k\n.ends\n")
        folders.append(folder)
    return folders


def deck(folder):
    return "\n".join(["* shared deck", f".include {folder}/header.spice", f".include {folder}/cells.spice",
                      "x1 a 0 one", "v1 a 0 1", ".end", ""])


def test_digest_is_the_same_for_two_folders_and_moves_with_an_included_line(runs):
    first, second = runs
    assert bench.digest(deck(first), first) == bench.digest(deck(second), second)
    (second / "header.spice").write_text("* typical, sample 2\n.param MC_MM_SWITCH=0\n.temp 38\n")
    assert bench.digest(deck(first), first) != bench.digest(deck(second), second)


def test_digest_reads_an_include_by_its_text_not_its_name(runs):
    first, _ = runs
    (first / "header_trim.spice").write_text("* another title\n.param MC_MM_SWITCH=0\n.temp 37\n")
    renamed = deck(first).replace("header.spice", "header_trim.spice")
    assert bench.digest(renamed, first) == bench.digest(deck(first), first)


def test_digest_moves_with_the_deck_and_the_start_up_file(runs, tmp_path):
    first, _ = runs
    before = bench.digest(deck(first), first)
    assert bench.digest(deck(first).replace("v1 a 0 1", "v1 a 0 2"), first) != before
    (tmp_path / ".spiceinit").write_text("set num_threads=2\n")
    assert bench.digest(deck(first), first) != before


def test_digest_fails_on_a_missing_include(runs):
    first, _ = runs
    with pytest.raises(RuntimeError):
        bench.digest(deck(first) + f".include {first}/none.spice\n", first)


def fake_simulate(calls):
    def simulate(name, text, workdir):
        calls.append(Path(workdir).name)
        (Path(workdir) / f"{name}.log").write_text("ngspice log\n")
        return {"vref_end": 1.2211, "cosim_lead": 0.0}
    return simulate


def test_a_second_run_reads_the_first_runs_figures(runs, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_simulate(calls))
    first, second = runs
    assert bench.shared("nominal", deck(first), first) == {"vref_end": 1.2211, "cosim_lead": 0.0}
    assert bench.shared("nominal", deck(second), second, wait=False) == {"vref_end": 1.2211, "cosim_lead": 0.0}
    assert calls == ["sample_1"]
    assert "bench: figures of" in (second / "nominal.log").read_text()


def test_a_second_run_gets_the_kept_files(runs, monkeypatch):
    def simulate(name, text, workdir):
        (Path(workdir) / f"{name}.log").write_text("ngspice log\n")
        (Path(workdir) / "nominal_handshake").write_text(f"written in {Path(workdir).name}\n")
        return {"vref_end": 1.2211}

    monkeypatch.setattr(bench, "simulate", simulate)
    first, second = runs
    bench.shared("nominal", deck(first), first, keep=("nominal_handshake",))
    bench.shared("nominal", deck(second), second, keep=("nominal_handshake",))
    assert (second / "nominal_handshake").read_text() == "written in sample_1\n"
    with pytest.raises(RuntimeError):
        bench.shared("nominal", deck(second), second, keep=("nominal_levels",))


def test_a_run_that_finds_the_lock_taken_gets_none_without_waiting(runs, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "simulate", fake_simulate(calls))
    first, _ = runs
    folder = bench.SHARED / f"nominal_{bench.digest(deck(first), first)}"
    folder.mkdir(parents=True)
    with open(folder / "lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        assert bench.shared("nominal", deck(first), first, wait=False) is None
    assert calls == []


def test_a_failed_simulation_leaves_no_result(runs, monkeypatch):
    def failing(name, text, workdir):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(bench, "simulate", failing)
    first, _ = runs
    with pytest.raises(RuntimeError):
        bench.shared("nominal", deck(first), first)
    assert not list(bench.SHARED.glob("*/figures.json"))


def test_a_garbled_or_foreign_result_fails(runs, monkeypatch):
    monkeypatch.setattr(bench, "simulate", fake_simulate([]))
    first, _ = runs
    key = bench.digest(deck(first), first)
    result = bench.SHARED / f"nominal_{key}" / "figures.json"
    result.parent.mkdir(parents=True)
    result.write_text('{"key": "')
    with pytest.raises(RuntimeError):
        bench.shared("nominal", deck(first), first)
    result.write_text(json.dumps({"key": "0" * 64, "figures": {"vref_end": 1.2}, "log": "x"}))
    with pytest.raises(RuntimeError):
        bench.shared("nominal", deck(first), first)
    result.write_text(json.dumps({"key": key, "figures": {"vref_end": "high"}, "log": "x"}))
    with pytest.raises(RuntimeError):
        bench.shared("nominal", deck(first), first)


def test_header_sets_the_seed(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* typical, sample 7\n.param MC_MM_SWITCH=1\n.option seed=7 reltol=1e-4\n.temp 37\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = bench.header(tmp_path, "out.spice", mismatch=0, seed=1).read_text()
    assert text == "* typical, sample 7\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 37\n"
