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
