import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim

STEP = 70e-12


def currents_for(zero, sign=1.0):
    """OTA output currents of a part whose trial level crosses zero at ZERO codes, trial by trial."""
    found, code = [], 32
    for step in range(6):
        pointer = 32 >> step
        current = sign * STEP * (code - zero)
        found.append(current)
        if current > 0:
            code &= ~pointer
        code |= pointer >> 1
    return found


def figures(currents, code, ready=1.8):
    found = {"vdig": 1.8, "ready_mid": ready, "vref": 1.2300, "ready": 1.8, "ibat": 1.96e-7}
    found.update({f"current{5 - index}": value for index, value in enumerate(currents)})
    found.update({f"bit{bit}": float((code >> bit) & 1) for bit in range(6)})
    found.update({f"state_{node}": 1.0 for node in trim.STATE_NODES})
    return found


def test_search_ends_below_the_zero_of_the_trial_level():
    trials, code = trim.search(currents_for(20.3))
    assert trials == [32, 16, 24, 20, 22, 21]
    assert code == 20


def test_search_of_a_current_that_is_positive_from_the_start_clears_every_bit():
    trials, code = trim.search([1e-9] * 6)
    assert trials == [32, 16, 8, 4, 2, 1]
    assert code == 0


def test_search_of_a_current_that_stays_negative_keeps_every_bit():
    assert trim.search([-1e-9] * 6)[1] == 63


def test_current_into_out_clears_the_bit():
    # OUT above CREF is DEC high, and DEC high clears
    assert trim.clears(1e-12)
    assert not trim.clears(-1e-12)


def test_a_swapped_sign_moves_the_code():
    assert trim.search(currents_for(20.3))[1] == 20
    assert trim.search(currents_for(43.7))[1] == 43
    assert trim.search([-value for value in currents_for(20.3)])[1] != 20


def test_search_needs_six_currents():
    with pytest.raises(ValueError):
        trim.search([1e-9] * 5)
    with pytest.raises(ValueError):
        trim.search([1e-9] * 7)


def test_the_msb_line_is_inverted_so_mid_scale_is_all_lines_low():
    assert trim.line_level(5) == "$vdig_level * (1 - $trim5)"
    assert [trim.line_level(bit) for bit in range(5)] == [f"$vdig_level * $trim{bit}" for bit in range(5)]


def test_result_reads_the_code_and_the_state():
    found = trim.result(figures(currents_for(43.7), 43))
    assert found["code"] == 43
    assert found["trials"] == [32, 48, 40, 44, 42, 43]
    assert found["vref"] == pytest.approx(1.23)
    assert found["ibat"] == pytest.approx(1.96e-7)
    assert set(found["state"]) == set(trim.STATE_NODES)


def test_result_rejects_a_code_that_the_currents_do_not_give():
    with pytest.raises(ValueError, match="code 42"):
        trim.result(figures(currents_for(43.7), 42))


def test_result_rejects_missing_or_garbled_figures():
    found = figures(currents_for(20.3), 20)
    del found["current3"]
    with pytest.raises(ValueError, match="current3"):
        trim.result(found)
    found = figures(currents_for(20.3), 20)
    found["bit2"] = 0.5
    with pytest.raises(ValueError, match="not 0 or 1"):
        trim.result(found)


def test_result_rejects_ready_low():
    with pytest.raises(ValueError, match="READY"):
        trim.result(figures(currents_for(20.3), 20, ready=0.0))


def test_analog_top_gets_the_held_nodes_as_ports():
    text = trim.analog_top()
    assert text.startswith(".subckt smivref_analog_trim ")
    assert text.split("\n\n")[0].endswith("RDY_D\n+ VG OUT VGR")
    assert text.rstrip().endswith(".ends smivref_analog_trim")
