import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import handshake

NS = 1e-9
HIGH = 1.8


def square(edges, end, step=1 * NS):
    """Samples of a 0/HIGH waveform that toggles at each given time, starting low, 1 ns edges."""
    times, values, level, t = [], [], 0.0, 0.0
    pending = list(edges)
    while t <= end:
        if pending and t >= pending[0]:
            level = HIGH - level
            pending.pop(0)
        times.append(t)
        values.append(level)
        t += step
    return times, values


def run(clk_edges, dec_edges, rdy_edges, end=2000 * NS):
    times, clk = square(clk_edges, end)
    _, dec = square(dec_edges, end)
    _, rdy = square(rdy_edges, end)
    return handshake.strobes(times, clk, dec, rdy, HIGH / 2)


def test_known_margins_of_one_decision():
    # CLK high from 100 to 1100 ns, DEC at 150, RDY at 250, both clear at 1105
    phases = run([100 * NS, 1100 * NS], [150 * NS, 1105 * NS], [250 * NS, 1106 * NS])
    assert len(phases) == 1
    assert phases[0]["dec"] is True
    assert phases[0]["settled"] == pytest.approx(100 * NS, abs=1.5 * NS)
    assert phases[0]["held"] == pytest.approx(850 * NS, abs=1.5 * NS)
    assert handshake.handshake_ns(phases) == pytest.approx(100, abs=1.5)


def test_dec_rising_after_rdy_is_a_short_hold_and_a_low_decision():
    phases = run([100 * NS, 1100 * NS], [260 * NS, 1105 * NS], [250 * NS, 1106 * NS])
    assert phases[0]["dec"] is False
    assert handshake.handshake_ns(phases) == pytest.approx(10, abs=1.5)
    assert handshake.wrong_decisions(phases, [True]) == 1
    assert handshake.wrong_decisions(phases, [False]) == 0


def test_dec_falling_before_clk_ends_the_hold():
    phases = run([100 * NS, 1100 * NS], [150 * NS, 400 * NS], [250 * NS, 1106 * NS])
    assert handshake.handshake_ns(phases) == pytest.approx(100, abs=1.5)
    phases = run([100 * NS, 1100 * NS], [150 * NS, 280 * NS], [250 * NS, 1106 * NS])
    assert handshake.handshake_ns(phases) == pytest.approx(30, abs=1.5)


def test_smallest_margin_is_found_in_either_order():
    first_short = run([100 * NS, 600 * NS, 1100 * NS, 1600 * NS],
                      [150 * NS, 605 * NS, 1150 * NS, 1605 * NS],
                      [200 * NS, 606 * NS, 1230 * NS, 1606 * NS])
    second_short = run([100 * NS, 600 * NS, 1100 * NS, 1600 * NS],
                       [150 * NS, 605 * NS, 1150 * NS, 1605 * NS],
                       [230 * NS, 606 * NS, 1200 * NS, 1606 * NS])
    assert handshake.handshake_ns(first_short) == pytest.approx(50, abs=1.5)
    assert handshake.handshake_ns(second_short) == pytest.approx(50, abs=1.5)


def test_a_phase_without_ready_counts_as_wrong():
    phases = run([100 * NS, 600 * NS, 1100 * NS, 1600 * NS], [], [200 * NS, 606 * NS])
    assert [p["ready"] is None for p in phases] == [False, True]
    assert handshake.wrong_decisions(phases, [False, False]) == 1
    assert handshake.handshake_ns(phases) == pytest.approx(200, abs=1.5)


def test_each_phase_is_judged_against_its_own_decision():
    # DEC high in the first and third phases, low in the second and fourth
    clk = [100 * NS, 600 * NS, 1100 * NS, 1600 * NS, 2100 * NS, 2600 * NS, 3100 * NS, 3600 * NS]
    dec = [150 * NS, 605 * NS, 2150 * NS, 2605 * NS]
    rdy = [200 * NS, 606 * NS, 1200 * NS, 1606 * NS, 2200 * NS, 2606 * NS, 3200 * NS, 3606 * NS]
    phases = run(clk, dec, rdy, end=4000 * NS)
    assert [p["dec"] for p in phases] == [True, False, True, False]
    assert handshake.wrong_decisions(phases, [True, False, True, False]) == 0
    assert handshake.wrong_decisions(phases, [False, True, True, False]) == 2
    assert handshake.wrong_decisions(phases, [True, True, True, True]) == 2
    with pytest.raises(ValueError):
        handshake.wrong_decisions(phases, [True, False, True])
    with pytest.raises(TypeError):
        handshake.wrong_decisions(phases, True)


def test_input_error_is_read_at_each_strobe():
    times = [i * 10 * NS for i in range(401)]
    clk = [HIGH if 1000 * NS <= t < 1500 * NS or 2500 * NS <= t < 3000 * NS else 0.0 for t in times]
    error = [100e-6 if t < 2000 * NS else -6e-3 for t in times]
    phases = handshake.strobes(times, clk, clk, clk, HIGH / 2)
    assert [p["start"] for p in phases] == pytest.approx([995 * NS, 2495 * NS])
    assert handshake.applied_errors(times, error, phases) == pytest.approx([100e-6, -6e-3])


def test_no_ready_at_all_fails():
    phases = run([100 * NS, 600 * NS], [], [])
    with pytest.raises(ValueError):
        handshake.handshake_ns(phases)
    with pytest.raises(ValueError):
        handshake.wrong_decisions([], [True])


def test_wrdata_columns_are_read_and_garbled_files_fail(tmp_path):
    good = tmp_path / "good"
    good.write_text(" 0 0 0 1 0 2\n 1e-9 1.8 1e-9 1.7 1e-9 1.6\n")
    times, (a, b, c) = handshake.read_columns(good, 3)
    assert times == [0, 1e-9] and a == [0, 1.8] and c == [2, 1.6]
    short = tmp_path / "short"
    short.write_text(" 0 0 0 1\n 1e-9 1.8 1e-9 1.7\n")
    with pytest.raises(ValueError):
        handshake.read_columns(short, 3)
    text = tmp_path / "text"
    text.write_text(" 0 0 0 x 0 2\n 1 1 1 1 1 1\n")
    with pytest.raises(ValueError):
        handshake.read_columns(text, 3)
    empty = tmp_path / "empty"
    empty.write_text("")
    with pytest.raises(ValueError):
        handshake.read_columns(empty, 3)
    with pytest.raises(FileNotFoundError):
        handshake.read_columns(tmp_path / "missing", 3)


def test_crossings_need_matching_lists():
    with pytest.raises(ValueError):
        handshake.crossings([0, 1], [0], 0.5)
    assert handshake.crossings([0, 1, 2], [0, 1, 0], 0.5) == [(0.5, 1), (1.5, -1)]


def test_decision_sequence_is_checked_against_the_plan():
    import decision_post
    plan = (100e-6, -100e-6, 6e-3, -6e-3)
    assert decision_post.expected_decisions([100.2e-6, -99.5e-6, 6e-3, -6.01e-3], plan) == [True, False, True, False]
    with pytest.raises(ValueError):
        decision_post.expected_decisions([100e-6, 100e-6, 6e-3, -6e-3], plan)
    with pytest.raises(ValueError):
        decision_post.expected_decisions([100e-6, -100e-6, 6e-3], plan)
    with pytest.raises(ValueError):
        decision_post.expected_decisions([100e-6, -100e-6, 5.9e-3, -6e-3], plan)
    assert decision_post.expected_decisions(list(decision_post.SEQUENCE)) == [e > 0 for e in decision_post.SEQUENCE]
    # the residuals of a +6 mV and a -6 mV part come before the 100 uV strobes
    assert decision_post.SEQUENCE[:8] == (6e-3, 2.8e-3, 1.2e-3, 0.4e-3, -6e-3, -2.8e-3, -1.2e-3, -0.4e-3)
    assert sorted(set(decision_post.SEQUENCE[8:])) == [-100e-6, 100e-6]


def test_latch_margin_is_the_nearer_rail_in_either_order():
    import decision_post
    vbat = [2.4] * 4
    margin, high, low = decision_post.latch_input_margin([1.0, 2.1, 1.0, 1.0], [0.9, 0.9, 0.5, 0.9], vbat)
    assert (margin, high, low) == pytest.approx((0.3, 2.1, 0.5))
    margin, _, _ = decision_post.latch_input_margin([0.9, 0.9, 0.15, 0.9], [1.0, 2.1, 1.0, 1.0], vbat)
    assert margin == pytest.approx(0.15)
    margin, _, _ = decision_post.latch_input_margin([1.0, 2.5, 1.0, 1.0], [1.0] * 4, vbat)
    assert margin == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        decision_post.latch_input_margin([1.0, 1.0], [1.0], [2.4, 2.4])
    with pytest.raises(ValueError):
        decision_post.latch_input_margin([], [], [])


def latch_waveforms(strobes, resolution, capture, supply=2.4, end=4000 * NS, step=2 * NS):
    """STROBE high for 1 us from each start; the latch output given as low falls at the resolution time."""
    times = [i * step for i in range(int(end / step) + 1)]
    strobe, capen, on, op = [], [], [], []
    for t in times:
        active = [(start, low) for start, low in strobes if start <= t < start + 1000 * NS]
        strobe.append(supply if active else 0.0)
        capen.append(supply if active and t - active[0][0] >= capture else 0.0)
        on.append(0.0 if active and t - active[0][0] >= resolution and active[0][1] == "on" else supply)
        op.append(0.0 if active and t - active[0][0] >= resolution and active[0][1] == "op" else supply)
    return times, strobe, capen, on, op, [supply] * len(times)


def test_capture_timing_has_known_delays_for_either_output():
    import decision_post
    for low in ("on", "op"):
        waves = latch_waveforms([(500 * NS, low), (2500 * NS, low)], 100 * NS, 400 * NS)
        timing = decision_post.capture_timing(*waves)
        assert len(timing) == 2
        for capture, resolution in timing:
            assert capture == pytest.approx(400 * NS, abs=4 * NS)
            assert resolution == pytest.approx(100 * NS, abs=4 * NS)
    ratio, margin, slowest = decision_post.capture_figures([(400 * NS, 100 * NS), (400 * NS, 200 * NS)])
    assert (ratio, margin, slowest) == pytest.approx((2.0, 200, 200))
    ratio, margin, slowest = decision_post.capture_figures([(400 * NS, 200 * NS), (400 * NS, 100 * NS)])
    assert (ratio, margin, slowest) == pytest.approx((2.0, 200, 200))
    ratio, margin, _ = decision_post.capture_figures([(300 * NS, 100 * NS), (800 * NS, 200 * NS)])
    assert ratio == pytest.approx(3.0) and margin == pytest.approx(200)


def test_capture_timing_fails_without_resolution_or_enable():
    import decision_post
    waves = latch_waveforms([(500 * NS, "on")], 2000 * NS, 400 * NS)
    with pytest.raises(ValueError):
        decision_post.capture_timing(*waves)
    waves = latch_waveforms([(500 * NS, "on")], 100 * NS, 2000 * NS)
    with pytest.raises(ValueError):
        decision_post.capture_timing(*waves)
    times, strobe, capen, on, op, vbat = latch_waveforms([], 100 * NS, 400 * NS)
    with pytest.raises(ValueError):
        decision_post.capture_timing(times, strobe, capen, on, op, vbat)
    with pytest.raises(ValueError):
        decision_post.capture_figures([])


def test_decision_post_reads_both_runs_and_fails_on_a_missing_one(tmp_path, monkeypatch, capsys):
    import decision_post
    plan = decision_post.SEQUENCE
    period, high, supply = 1000 * NS, 500 * NS, 3.0
    times = [i * 2 * NS for i in range(int((len(plan) + 1) * period / (2 * NS)) + 1)]

    def waveform(rdy_delay, capture, peak):
        rows = []
        for t in times:
            phase = int(t // period) - 1
            within = t - (phase + 1) * period
            strobed = 0 <= phase < len(plan) and within < high
            clk = HIGH if strobed else 0.0
            dec = HIGH if strobed and plan[phase] > 0 and within >= capture + 20 * NS else 0.0
            rdy = HIGH if strobed and within >= capture + 20 * NS + rdy_delay else 0.0
            # the next strobe's error is applied 200 ns into each CLK high phase
            error = plan[min(max(int((t - period - 200 * NS) // period) + 1, 0), len(plan) - 1)]
            strobe = supply if strobed else 0.0
            capen = supply if strobed and within >= capture else 0.0
            resolved = strobed and within >= 50 * NS
            on = 0.0 if resolved and plan[phase] > 0 else supply
            op = 0.0 if resolved and plan[phase] < 0 else supply
            yp = peak if phase == 3 and strobed else 1.2
            rows.append("".join(f" {t:.6e} {v}" for v in (clk, dec, rdy, error, supply, strobe, capen,
                                                         on, op, yp, 1.0)) + "\n")
        return "".join(rows)

    def figures(out):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}

    (tmp_path / "decision_2u").write_text(waveform(60 * NS, 200 * NS, 2.5))
    (tmp_path / "decision_0.2u").write_text(waveform(40 * NS, 150 * NS, 1.9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decision_post.main()
    out = figures(capsys.readouterr().out)
    assert out["decisions"] == 2 * len(plan)
    assert out["wrong_decisions"] == 0
    assert out["handshake_ns"] == pytest.approx(40, abs=2.5)
    assert out["latch_input_high_v"] == pytest.approx(2.5)
    assert out["latch_input_low_v"] == pytest.approx(1.0)
    assert out["latch_margin_v"] == pytest.approx(0.5)
    assert out["resolution_ns"] == pytest.approx(50, abs=4)
    assert out["capture_ratio"] == pytest.approx(3.0, abs=0.2)
    assert out["capture_margin_ns"] == pytest.approx(100, abs=4)
    (tmp_path / "decision_2u").write_text(waveform(40 * NS, 150 * NS, 1.9))
    (tmp_path / "decision_0.2u").write_text(waveform(60 * NS, 200 * NS, 2.5))
    decision_post.main()
    out = figures(capsys.readouterr().out)
    assert out["handshake_ns"] == pytest.approx(40, abs=2.5)
    assert out["latch_margin_v"] == pytest.approx(0.5)
    assert out["capture_ratio"] == pytest.approx(3.0, abs=0.2)
    (tmp_path / "decision_0.2u").write_text(" 0 0 0 1\n")
    with pytest.raises(ValueError):
        decision_post.main()
    (tmp_path / "decision_0.2u").unlink()
    with pytest.raises(FileNotFoundError):
        decision_post.main()
