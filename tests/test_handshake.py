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
    assert sorted(set(decision_post.SEQUENCE)) == [-6e-3, -100e-6, 100e-6, 6e-3]


def test_decision_post_reads_both_runs_and_fails_on_a_missing_one(tmp_path, monkeypatch, capsys):
    import decision_post
    plan = decision_post.SEQUENCE
    period, high = 1000 * NS, 500 * NS
    times = [i * 2 * NS for i in range(int((len(plan) + 1) * period / (2 * NS)) + 1)]

    def waveform(rdy_delay):
        rows = []
        for t in times:
            phase = int(t // period) - 1
            within = t - (phase + 1) * period
            strobed = 0 <= phase < len(plan) and within < high
            clk = HIGH if strobed else 0.0
            dec = HIGH if strobed and plan[phase] > 0 and within >= 20 * NS else 0.0
            rdy = HIGH if strobed and within >= 20 * NS + rdy_delay else 0.0
            # the next strobe's error is applied 200 ns into each CLK high phase
            error = plan[min(max(int((t - period - 200 * NS) // period) + 1, 0), len(plan) - 1)]
            rows.append(f" {t:.6e} {clk} {t:.6e} {dec} {t:.6e} {rdy} {t:.6e} {error}\n")
        return "".join(rows)

    (tmp_path / "decision_2u").write_text(waveform(60 * NS))
    (tmp_path / "decision_0.2u").write_text(waveform(40 * NS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decision_post.main()
    out = capsys.readouterr().out
    assert f"decisions = {2 * len(plan)}" in out
    assert "wrong_decisions = 0" in out
    margin = float(out.split("handshake_ns = ")[1].split()[0])
    assert margin == pytest.approx(40, abs=2.5)
    (tmp_path / "decision_2u").write_text(waveform(40 * NS))
    (tmp_path / "decision_0.2u").write_text(waveform(60 * NS))
    decision_post.main()
    assert float(capsys.readouterr().out.split("handshake_ns = ")[1].split()[0]) == pytest.approx(40, abs=2.5)
    (tmp_path / "decision_0.2u").unlink()
    with pytest.raises(FileNotFoundError):
        decision_post.main()
