import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sweep


def test_box_tempco_of_a_straight_line():
    temps = [0, 35, 70]
    vrefs = [1.2, 1.2 + 35 * 10e-6, 1.2 + 70 * 10e-6]
    mean = sum(vrefs) / 3
    assert sweep.box_tempco_ppm(temps, vrefs) == pytest.approx(10e-6 / mean * 1e6, rel=1e-9)


def test_box_tempco_ignores_order_and_sign_of_slope():
    rising = sweep.box_tempco_ppm([0, 70], [1.20, 1.21])
    falling = sweep.box_tempco_ppm([0, 70], [1.21, 1.20])
    assert rising == pytest.approx(falling)
    assert rising == pytest.approx(0.01 / 1.205 / 70 * 1e6)


def test_box_tempco_takes_the_box_not_the_ends():
    # a bowed curve whose ends are equal still has a box
    assert sweep.box_tempco_ppm([0, 35, 70], [1.2, 1.203, 1.2]) > 30


def test_box_tempco_rejects_bad_input():
    with pytest.raises(ValueError):
        sweep.box_tempco_ppm([0], [1.2])
    with pytest.raises(ValueError):
        sweep.box_tempco_ppm([0, 70], [1.2])
    with pytest.raises(ValueError):
        sweep.box_tempco_ppm([20, 20], [1.2, 1.3])


def test_line_shift():
    assert sweep.line_shift_pct([1.220, 1.226, 1.221], 1.22) == pytest.approx(0.6 / 1.22)
    assert sweep.line_shift_pct([1.226, 1.220], 1.22) == sweep.line_shift_pct([1.220, 1.226], 1.22)
    with pytest.raises(ValueError):
        sweep.line_shift_pct([], 1.2)
    with pytest.raises(ValueError):
        sweep.line_shift_pct([1.2], 0)


def test_dac_lines_invert_the_msb():
    assert sweep.dac_lines(32) == [0, 0, 0, 0, 0, 0]
    assert sweep.dac_lines(0) == [0, 0, 0, 0, 0, 1]
    assert sweep.dac_lines(33) == [1, 0, 0, 0, 0, 0]
    assert sweep.dac_lines(31) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        sweep.dac_lines(64)
    with pytest.raises(ValueError):
        sweep.dac_lines(-1)


def test_running_accepts_the_trimmed_state_and_refuses_the_others():
    assert sweep.running(1.225, -160e-9, 1.22, 160e-9)
    assert sweep.running(1.215, -180e-9, 1.22, 160e-9)
    # the high-current state and the zero-current state
    assert not sweep.running(2.95, -3e-6, 1.22, 160e-9)
    assert not sweep.running(0.02, -1e-9, 1.22, 160e-9)
    # right vref, current a factor of 2 off either way
    assert not sweep.running(1.22, -330e-9, 1.22, 160e-9)
    assert not sweep.running(1.22, -70e-9, 1.22, 160e-9)
    with pytest.raises(ValueError):
        sweep.running(1.22, 160e-9, 0, 160e-9)
