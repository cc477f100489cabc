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
    assert handshake.wrong_decisions(phases, True) == 1
    assert handshake.wrong_decisions(phases, False) == 0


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
    assert handshake.wrong_decisions(phases, False) == 1
    assert handshake.handshake_ns(phases) == pytest.approx(200, abs=1.5)


def test_no_ready_at_all_fails():
    phases = run([100 * NS, 600 * NS], [], [])
    with pytest.raises(ValueError):
        handshake.handshake_ns(phases)
    with pytest.raises(ValueError):
        handshake.wrong_decisions([], True)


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


def test_calibrate_reads_its_own_waveform_file(tmp_path):
    import calibrate
    times, clk = square([100 * NS, 1100 * NS], 2000 * NS)
    _, dec = square([150 * NS, 1105 * NS], 2000 * NS)
    _, rdy = square([250 * NS, 1106 * NS], 2000 * NS)
    path = tmp_path / "sample_handshake"
    path.write_text("".join(f" {t:.6e} {c:.3f} {t:.6e} {d:.3f} {t:.6e} {r:.3f}\n"
                            for t, c, d, r in zip(times, clk, dec, rdy)))
    assert calibrate.handshake_margin(path) == pytest.approx(100, abs=1.5)
    path.write_text(" 0 0 0 0\n")
    with pytest.raises(ValueError):
        calibrate.handshake_margin(path)
