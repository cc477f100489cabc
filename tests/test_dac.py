import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dac


def ideal_levels(step=200e-6, centre=-25e-6):
    return [centre + (code - 31.5) * step for code in range(dac.CODES)]


def test_lines_put_bit_zero_first_and_invert_the_msb():
    assert dac.dac_lines(32) == [0, 0, 0, 0, 0, 0]
    assert dac.dac_lines(0) == [0, 0, 0, 0, 0, 1]
    assert dac.dac_lines(33) == [1, 0, 0, 0, 0, 0]
    assert dac.dac_lines(63) == [1, 1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        dac.dac_lines(64)


def test_schedule_covers_every_code_then_half_and_both_probes():
    steps = dac.schedule()
    assert [code for code, _, _ in steps[:dac.CODES]] == list(range(dac.CODES))
    assert steps[dac.CODES:] == [(32, 1, 0.0), (32, 0, dac.PROBE), (32, 0, -dac.PROBE)]


def test_pwl_steps_at_interval_boundaries():
    text = dac.pwl([0, 1, 1, 0], 3.0)
    assert text.startswith("pwl(0 0 ")
    assert f"{dac.DWELL:.9g} 0 {dac.DWELL + dac.EDGE:.9g} 3" in text
    assert f"{3 * dac.DWELL:.9g} 3 {3 * dac.DWELL + dac.EDGE:.9g} 0" in text
    assert text.endswith(f"{4 * dac.DWELL:.9g} 0)")


def test_sample_interpolates_and_rejects_times_outside():
    rows = [(0.0, 0.0), (1.0, 2.0), (3.0, 6.0)]
    assert dac.sample(rows, 0.5) == pytest.approx(1.0)
    assert dac.sample(rows, 2.0) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        dac.sample(rows, 3.5)


def test_interval_currents_read_the_end_of_each_interval():
    rows = [(0.0, 1.0), (dac.DWELL, 1.0), (dac.DWELL + 1e-9, 5.0), (2 * dac.DWELL, 5.0)]
    ends, drifts = dac.interval_currents(rows, 2)
    assert ends == pytest.approx([1.0, 5.0])
    assert drifts == pytest.approx([0.0, 0.0])


def test_levels_divide_by_the_probe_transconductance():
    gm = 350e-9
    codes = ideal_levels()
    currents = [gm * level for level in codes] + [gm * (codes[32] - 100e-6), gm * dac.PROBE, -gm * dac.PROBE]
    levels, half, measured_gm = dac.levels(currents, dac.PROBE)
    assert measured_gm == pytest.approx(gm)
    assert levels == pytest.approx(codes)
    assert half == pytest.approx(codes[32] - 100e-6)


def test_levels_reject_a_short_table_and_a_negative_transconductance():
    with pytest.raises(ValueError):
        dac.levels([0.0] * 10, dac.PROBE)
    currents = [0.0] * dac.CODES + [0.0, -1e-12, 1e-12]
    with pytest.raises(ValueError):
        dac.levels(currents, dac.PROBE)


def test_figures_of_an_ideal_dac():
    codes = ideal_levels()
    result = dac.figures(codes, codes[32] - 100e-6)
    assert result["step"] == pytest.approx(200e-6)
    assert result["largest_step"] == pytest.approx(200e-6)
    assert result["half_steps"] == pytest.approx(0.5)
    # ends at -6.325 and +6.275 mV, the smaller end counts
    assert result["range"] == pytest.approx(6.275e-3)


def test_figures_find_the_largest_step_wherever_it_is():
    for low, high in ((5, 40), (40, 5)):
        codes = ideal_levels()
        for code in range(high + 1, dac.CODES):
            codes[code] += 30e-6
        for code in range(low + 1, dac.CODES):
            codes[code] += 10e-6
        result = dac.figures(codes, codes[32])
        assert result["largest_step"] == pytest.approx(230e-6)
        assert result["smallest_step"] == pytest.approx(200e-6)


def test_figures_take_the_smaller_end_of_either_sign():
    codes = ideal_levels(centre=+100e-6)
    assert dac.figures(codes, codes[32])["range"] == pytest.approx(6.2e-3)
    codes = ideal_levels(centre=-100e-6)
    assert dac.figures(codes, codes[32])["range"] == pytest.approx(6.2e-3)


def test_figures_reject_a_falling_or_short_dac():
    with pytest.raises(ValueError):
        dac.figures(list(reversed(ideal_levels())), 0.0)
    with pytest.raises(ValueError):
        dac.figures(ideal_levels()[:10], 0.0)


def test_drift_is_the_larger_change_in_either_order():
    assert dac.drift_pct({0: 206e-6, 37: 200e-6, 70: 197e-6}, 37) == pytest.approx(3.0)
    assert dac.drift_pct({0: 197e-6, 37: 200e-6, 70: 206e-6}, 37) == pytest.approx(3.0)
    assert dac.drift_pct({0: 200e-6, 37: 200e-6, 70: 200e-6}, 37) == 0
    with pytest.raises(ValueError):
        dac.drift_pct({37: 200e-6}, 37)
    with pytest.raises(ValueError):
        dac.drift_pct({0: 200e-6, 70: 200e-6}, 37)


def test_read_table_rejects_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1e-12\n 1e-6 2e-12\n")
    assert dac.read_table(good) == [(0.0, 1e-12), (1e-6, 2e-12)]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n")
    with pytest.raises(ValueError):
        dac.read_table(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        dac.read_table(empty)
    with pytest.raises(FileNotFoundError):
        dac.read_table(tmp_path / "missing.txt")
