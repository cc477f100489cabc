import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bench
import startup


def test_crossing_interpolates_a_rising_edge():
    times = [0.0, 1.0, 2.0, 3.0]
    assert startup.crossing(times, [0.0, 1.0, 2.0, 3.0], 1.5) == pytest.approx(1.5)
    assert startup.crossing(times, [0.0, 0.0, 4.0, 4.0], 1.0) == pytest.approx(1.25)


def test_crossing_ignores_a_falling_edge_and_reports_none():
    times = [0.0, 1.0, 2.0, 3.0]
    assert startup.crossing(times, [3.0, 2.0, 1.0, 0.0], 1.5) is None
    assert startup.crossing(times, [2.0, 0.0, 0.0, 2.0], 1.0) == pytest.approx(2.5)


def test_crossing_rejects_garbled_input():
    with pytest.raises(ValueError):
        startup.crossing([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        startup.crossing([], [], 0.5)


def test_settle_time_is_the_last_excursion_of_either_sign():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    low_last = [0.0, 1.3, 1.2, 1.17, 1.2, 1.2]
    high_last = [0.0, 1.17, 1.2, 1.23, 1.2, 1.2]
    assert startup.settle_time(times, low_last, 1.2) == 3.0
    assert startup.settle_time(times, high_last, 1.2) == 3.0
    # 1% of 1.2 V is 12 mV: 1.21 is inside, 1.22 outside
    assert startup.settle_time(times, [0.0, 1.22, 1.21, 1.21, 1.2, 1.2], 1.2) == 1.0


def test_settle_time_of_a_signal_that_never_settles_is_its_end():
    times = [0.0, 1.0, 2.0]
    assert startup.settle_time(times, [0.0, 1.0, 1.1], 1.2) == 2.0
    assert startup.settle_time(times, [1.2, 1.2, 1.2], 1.2) == 0.0


def test_settle_time_rejects_garbled_input():
    with pytest.raises(ValueError):
        startup.settle_time([0.0, 1.0], [1.2], 1.2)
    with pytest.raises(ValueError):
        startup.settle_time([0.0], [1.2], 0.0)


def test_read_wrdata_splits_the_repeated_time(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n")
    times, (first, second) = bench.read_wrdata(path, 2)
    assert times == [0.0, 1.0]
    assert first == [1.0, 1.5]
    assert second == [2.0, 2.5]


def test_read_wrdata_rejects_a_short_line_and_an_empty_file(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0.0 1.0 0.0\n")
    with pytest.raises(ValueError):
        bench.read_wrdata(path, 2)
    path.write_text("")
    with pytest.raises(ValueError):
        bench.read_wrdata(path, 2)
    path.write_text(" 0.0 high 0.0 2.0\n")
    with pytest.raises(ValueError):
        bench.read_wrdata(path, 2)


def test_offset_is_a_magnitude_in_microvolts():
    assert startup.offset_uv(0.6000, 0.6002) == pytest.approx(200.0)
    assert startup.offset_uv(0.6002, 0.6000) == pytest.approx(200.0)
    assert startup.offset_uv(0.6, 0.6) == 0.0


def ramp_run(ready_rises=True, done_rises=True, done_first=False, code=10):
    """Waveforms of a ramp: VBAT up in 1 ms, VREF within 1% from 4 ms, READY at 2.5 ms, DONE at 3 ms."""
    times = [1e-3 * step for step in range(11)]
    vbat = [min(3.0, 3.0 * time / 1e-3) for time in times]
    vref = [1.6, 1.6, 1.5, 1.4, 1.225, 1.23, 1.23, 1.23, 1.23, 1.23, 1.23]
    ready = [0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8] if ready_rises else [0.0] * 11
    done = [0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8] if done_rises else [0.0] * 11
    if done_first:
        done = [0.0, 0.0, 1.8] + [1.8] * 8
    found = {"vdig": 1.8, "va": 0.6001, "vb": 0.6000}
    found.update({f"bit{bit}": 1.8 * ((code >> bit) & 1) for bit in range(6)})
    return found, times, [vbat, vref, ready, done]


def test_judge_gives_the_times_of_a_known_ramp():
    figures = startup.judge("run", *ramp_run(), 1.23)
    # VBAT crosses 2.4 V at 0.8 ms, READY crosses 0.9 V at 2.5 ms, DONE at 3.5 ms
    assert figures["ready_ms"] == pytest.approx(1.7)
    assert figures["done_ms"] == pytest.approx(3.5)
    assert figures["settle_ms"] == pytest.approx(3.0)
    assert figures["offset_uv"] == pytest.approx(100.0)


def test_judge_reads_the_code_of_the_trim_lines():
    assert startup.judge("run", *ramp_run(code=10), 1.23)["code"] == 10
    assert startup.judge("run", *ramp_run(code=54), 1.23)["code"] == 54


def test_distance_from_mid_scale_on_both_sides():
    assert startup.distance(10) == 22
    assert startup.distance(54) == 22
    assert startup.distance(32) == 0
    with pytest.raises(ValueError):
        startup.distance(64)
    with pytest.raises(ValueError):
        startup.distance(-1)


def test_judge_fails_a_run_without_ready_or_done():
    with pytest.raises(RuntimeError, match="READY or DONE"):
        startup.judge("run", *ramp_run(ready_rises=False), 1.23)
    with pytest.raises(RuntimeError, match="READY or DONE"):
        startup.judge("run", *ramp_run(done_rises=False), 1.23)
    with pytest.raises(RuntimeError, match="before READY"):
        startup.judge("run", *ramp_run(done_first=True), 1.23)


def test_judge_fails_a_run_whose_trim_lines_are_not_logic_levels():
    found, times, signals = ramp_run()
    found["bit3"] = 0.9
    with pytest.raises(ValueError):
        startup.judge("run", found, times, signals, 1.23)
