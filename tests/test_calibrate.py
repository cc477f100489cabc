import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench
import calibrate


def test_trim_code_reads_bit_zero_first():
    assert calibrate.trim_code([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert calibrate.trim_code([0, 0, 0, 0, 0, 1.8], 1.8) == 32
    assert calibrate.trim_code([1.8, 0, 1.8, 0, 0, 1.8], 1.8) == 37


def test_trim_code_rejects_a_level_between_the_rails_and_a_short_list():
    with pytest.raises(ValueError):
        calibrate.trim_code([0.9, 0, 0, 0, 0, 0], 1.8)
    with pytest.raises(ValueError):
        calibrate.trim_code([0, 0, 0, 0, 0], 1.8)


def test_error_keeps_its_sign():
    assert calibrate.error_pct(1.232, 1.220) == pytest.approx(100 * 0.012 / 1.22)
    assert calibrate.error_pct(1.220, 1.232) == pytest.approx(-100 * 0.012 / 1.232)
    with pytest.raises(ValueError):
        calibrate.error_pct(1.2, 0)


def test_clocks_counts_periods_from_start_to_done():
    period = bench.CLOCK_PERIOD
    assert calibrate.clocks(60e-6, 60e-6 + 8.5 * period) == pytest.approx(8.5)
    with pytest.raises(ValueError):
        calibrate.clocks(300e-6, 60e-6)


def test_settle_share_of_a_code_step():
    # 10 mV step on the load nodes, 1 mV of it after the release
    assert calibrate.settle_pct(0.0, 0.009, 0.010) == pytest.approx(10)
    assert calibrate.settle_pct(0.0, -0.009, -0.010) == pytest.approx(10)
    assert calibrate.settle_pct(0.0, 0.010, 0.010) == 0
    with pytest.raises(ValueError):
        calibrate.settle_pct(0.01, 0.02, 0.01)


def test_figures_reads_echoed_lines_only():
    log = "vref = 9\nfigure vref = 1.2311\nfigure code = 31\nTotal analysis time (seconds) = 3\n"
    assert bench.figures(log) == {"vref": 1.2311, "code": 31}


def test_figures_rejects_an_empty_value_and_a_repeat():
    with pytest.raises(ValueError):
        bench.figures("figure vref_earlier = \n")
    with pytest.raises(ValueError):
        bench.figures("figure vref = 1.2\nfigure vref = 1.3\n")
    with pytest.raises(ValueError):
        bench.figures("figure vref = high\n")


def test_header_replaces_its_own_lines(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=3\n.temp 0\n.param vdd=2.4\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = bench.header(tmp_path, "out.spice", mismatch=0, temp=37, vdd=3.0).read_text()
    assert text == ".param MC_MM_SWITCH=0\n.option seed=3\n.temp 37\n.param vdd=3.0\n"
    assert header.read_text().startswith(".param MC_MM_SWITCH=1")


def test_header_fails_on_a_missing_line(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=3\n.temp 0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(RuntimeError):
        bench.header(tmp_path, "out.spice", mismatch=0)
    with pytest.raises(RuntimeError):
        bench.header(tmp_path, "out.spice", vdd=3.0)


def test_simulate_fails_when_the_logic_image_is_not_opened(tmp_path, monkeypatch):
    # a deck whose co-simulated logic can't be opened must not pass as a run without logic
    deck = "\n".join(["* no logic", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                      "echo /x/smivref_cal.vvp: Unable to open input file.", ".endc", ".end", ""])
    monkeypatch.setattr(bench, "LOGIC", tmp_path / "none.vvp")
    with pytest.raises(RuntimeError):
        bench.simulate("nologic", deck, tmp_path)


def test_mismatch_reads_the_header_switch(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    header.write_text(".param MC_MM_SWITCH=1\n.temp 37\n")
    assert bench.mismatch()
    header.write_text(".param MC_MM_SWITCH=0\n.temp 37\n")
    assert not bench.mismatch()
    header.write_text(".temp 37\n")
    with pytest.raises(RuntimeError):
        bench.mismatch()
    header.write_text(".param MC_MM_SWITCH=on\n")
    with pytest.raises(RuntimeError):
        bench.mismatch()


def shim_line(logic, spice):
    return f"Error: time reversal ({logic}->{spice}) in Icarus Shim VPI!"


def test_cosim_lead_is_the_largest_step_back():
    log = "\n".join(["Note: ok", shim_line("0.00020328093", "0.0002032809241"), shim_line("1.5e-4", "1.49999e-4")])
    assert bench.cosim_lead(log) == pytest.approx(1e-9, rel=1e-6)
    log = "\n".join([shim_line("1.5e-4", "1.49999e-4"), shim_line("0.00020328093", "0.0002032809241")])
    assert bench.cosim_lead(log) == pytest.approx(1e-9, rel=1e-6)
    assert bench.cosim_lead(shim_line("0.00020328093", "0.0002032809241")) == pytest.approx(5.9e-12, rel=1e-3)
    assert bench.cosim_lead("no reversal here") == 0


def test_cosim_lead_rejects_a_garbled_or_forward_line():
    with pytest.raises(ValueError):
        bench.cosim_lead("Error: time reversal (0.0002->) in Icarus Shim VPI!")
    with pytest.raises(ValueError):
        bench.cosim_lead(shim_line("1e-4", "2e-4"))


def test_a_lead_of_the_logic_fails_the_run_only_beyond_its_limit(tmp_path, monkeypatch):
    def fake_run(log):
        def run(*args, **kwargs):
            return subprocess.CompletedProcess(args, 0, stdout="figure vref = 1.2\n" + log, stderr="")
        return run

    monkeypatch.setattr(bench.subprocess, "run", fake_run(shim_line("2.0e-4", "1.99999999e-4")))
    assert bench.simulate("small", "* deck", tmp_path)["cosim_lead"] == pytest.approx(1e-12, rel=1e-3)
    monkeypatch.setattr(bench.subprocess, "run", fake_run(shim_line("2.0e-4", "1.9999e-4")))
    with pytest.raises(RuntimeError):
        bench.simulate("large", "* deck", tmp_path)
    monkeypatch.setattr(bench.subprocess, "run", fake_run("Error: singular matrix"))
    with pytest.raises(RuntimeError):
        bench.simulate("other", "* deck", tmp_path)


def test_nodeset_reads_the_node_voltages_that_wrnodev_writes(tmp_path):
    path = tmp_path / "operating_point.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                    ".ic v(vbat) = 3\n.ic v(xchip.xanalog.vg) = 1.7750012\n.ic v(vref) = -2.5e-3\n")
    assert bench.nodeset(path) == (".nodeset v(vbat)=3\n.nodeset v(xchip.xanalog.vg)=1.7750012\n"
                                       ".nodeset v(vref)=-0.0025\n")


def test_nodeset_fails_on_a_garbled_line_or_an_empty_file(tmp_path):
    path = tmp_path / "operating_point.ic"
    path.write_text(".ic v(vbat) = 3\n.ic v(vg) 1.77\n")
    with pytest.raises(ValueError):
        bench.nodeset(path)
    path.write_text("* Recorded at simulation time: 0\n")
    with pytest.raises(ValueError):
        bench.nodeset(path)
    with pytest.raises(OSError):
        bench.nodeset(tmp_path / "missing.ic")


def test_ready_at_start_is_read_from_the_figures_of_a_log(tmp_path):
    log = tmp_path / "sample.log"
    log.write_text("figure ready_start = 0.001\nfigure t_done = \nfigure vdig = 1.98\n")
    assert calibrate.ready_low_at_start(log)
    log.write_text("figure ready_start = 1.98\nfigure vdig = 1.98\n")
    assert not calibrate.ready_low_at_start(log)
    log.write_text("figure ready_start = \nfigure vdig = 1.98\n")
    assert not calibrate.ready_low_at_start(log)


def test_a_run_whose_ready_stayed_low_keeps_its_vref_and_no_calibration(tmp_path):
    log = tmp_path / "calibration.log"
    log.write_text("figure ready_start = 1.6E-08\nfigure vref_end = 1.89661\nfigure t_done = \n"
                   "figure load_ready = \nfigure vdig = 1.8\n")
    found = calibrate.uncalibrated(log)
    assert found == {"ready_start": 1.6e-08, "vref_end": 1.89661, "vdig": 1.8, "uncalibrated": 1.0}
    log.write_text("figure ready_start = 1.8\nfigure vref_end = 1.23\nfigure t_done = \nfigure vdig = 1.8\n")
    assert calibrate.uncalibrated(log) is None
    log.write_text("figure ready_start = 0\nfigure vref_end = 1.23\nfigure t_done = 2.9E-04\nfigure vdig = 1.8\n")
    assert calibrate.uncalibrated(log) is None
    log.write_text("figure ready_start = 0\nfigure t_done = \nfigure vdig = 1.8\n")
    assert calibrate.uncalibrated(log) is None


def phase(dec, ready=1e-6):
    return {"start": 0.0, "ready": ready, "dec": dec, "settled": 1e-7, "held": 1e-6, "extra": 0}


def test_a_decision_against_the_sign_of_out_minus_cref_is_a_miss():
    # DEC high means OUT above CREF
    assert calibrate.decision_misses([phase(True), phase(False)], [0.3, -0.02]) == (0, 2)
    assert calibrate.decision_misses([phase(False), phase(True)], [0.3, -0.02]) == (2, 2)
    assert calibrate.decision_misses([phase(True), phase(True)], [0.3, -0.02]) == (1, 2)
    assert calibrate.decision_misses([phase(True), phase(True)], [-0.02, 0.3]) == (1, 2)


def test_a_difference_inside_the_budget_is_not_judged_by_its_sign():
    assert calibrate.decision_misses([phase(False), phase(True)], [5e-3, -5e-3]) == (0, 2)
    assert calibrate.decision_misses([phase(False), phase(True)], [7e-3, -7e-3]) == (2, 2)
    assert calibrate.decision_misses([phase(False)], [2.5e-3], budget=2e-3) == (1, 1)


def test_a_clock_phase_without_a_decision_is_no_strobe():
    assert calibrate.decision_misses([phase(None, ready=None), phase(True)], [-0.5, 0.1]) == (0, 1)


def test_decision_misses_rejects_unequal_lists():
    with pytest.raises(ValueError):
        calibrate.decision_misses([phase(True)], [0.1, 0.2])


def strobe_file(path, decisions):
    """CLK, DEC, RDY, OUT and CREF of a run: one CLK high phase before and one after the strobes, each strobe
    with OUT - CREF and DEC as given, DEC settled 250 ns before RDY."""
    period, rows = 30e-6, []
    for index, decision in enumerate([None, *decisions, None]):
        start = (index + 1) * period
        difference, dec = decision or (0.0, False)
        rdy, dec = (1.8, 1.8 * dec) if decision else (0.0, 0.0)
        rows += [(start - 1e-6, 0, 0, 0, difference), (start, 1.8, 0, 0, difference),
                 (start + 0.3e-6, 1.8, dec, 0, 0), (start + 0.5e-6, 1.8, dec, rdy, 0),
                 (start + 15e-6, 1.8, dec, rdy, 0), (start + 15.02e-6, 0, 0, 0, 0)]
    path.write_text("".join(" ".join(f"{moment:.9g} {value:.9g}" for value in (clk, dec, rdy, 1.5 + out, 1.5)) + "\n"
                            for moment, clk, dec, rdy, out in rows))


def test_strobe_figures_read_the_waveforms(tmp_path):
    path = tmp_path / "calibration_strobes"
    right = [(0.3, True), (-0.2, False), (0.05, True), (-0.01, False), (0.004, False), (-0.002, True)]
    strobe_file(path, right)
    found = calibrate.strobe_figures(path)
    assert found["decision_misses"] == 0
    assert found["strobes"] == 6
    assert found["handshake_ns"] == pytest.approx(250, abs=1)
    wrong = list(right)
    wrong[1] = (-0.2, True)
    strobe_file(path, wrong)
    assert calibrate.strobe_figures(path)["decision_misses"] == 1


def test_strobe_figures_fail_on_a_missing_decision_or_a_garbled_file(tmp_path):
    path = tmp_path / "calibration_strobes"
    strobe_file(path, [(0.3, True)] * 5)
    with pytest.raises(ValueError, match="5 decisions"):
        calibrate.strobe_figures(path)
    path.write_text("0 1.8 0 0 0 0 0 1.5\n")
    with pytest.raises(ValueError):
        calibrate.strobe_figures(path)
    with pytest.raises(OSError):
        calibrate.strobe_figures(tmp_path / "missing")


def test_chip_hint_names_the_analog_top_inside_the_chip():
    text = (".options itl1=400\n.nodeset v(vbat)=3\n.nodeset v(vg)=1.78\n.nodeset v(vgr)=1.78\n"
            ".nodeset v(xanalog.xres.n4)=0.9\n.nodeset v(vgheld)=1.78\n")
    assert calibrate.chip_hint(text) == (".nodeset v(xchip.xanalog.vg)=1.78\n.nodeset v(xchip.xanalog.vgr)=1.78\n"
                                         ".nodeset v(xchip.xanalog.xres.n4)=0.9\n")
    with pytest.raises(ValueError):
        calibrate.chip_hint(".nodeset v(vbat)=3\n")
