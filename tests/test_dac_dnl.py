import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac_dnl  # noqa: E402

IDEAL = [0.25, 0.5, 1.0, 2.0, 4.0, 8.0]


# READING
def test_legs_read_in_bit_order():
    log = "base_ua = 13.0\nleg5_ua = 8.0\nleg0_ua = 0.25\nleg1_ua = 0.5\nleg2_ua = 1\nleg3_ua = 2\nleg4_ua = 4\n"
    assert dac_dnl.read_legs(log) == IDEAL


def test_missing_leg_fails():
    log = "leg0_ua = 0.25\nleg1_ua = 0.5\nleg2_ua = 1\nleg3_ua = 2\nleg4_ua = 4\n"
    with pytest.raises(dac_dnl.DnlError):
        dac_dnl.read_legs(log)


def test_garbled_leg_fails():
    log = "leg0_ua = 0.25\nleg1_ua = 0.5\nleg2_ua = 1\nleg3_ua = 2\nleg4_ua = 4\nleg5_ua = \n"
    with pytest.raises(dac_dnl.DnlError):
        dac_dnl.read_legs(log)


def test_dead_leg_fails():
    with pytest.raises(dac_dnl.DnlError):
        dac_dnl.dnl([0.25, 0.5, 1.0, 0.0, 4.0, 8.0])
    with pytest.raises(dac_dnl.DnlError):
        dac_dnl.dnl([0.25, 0.5, 1.0, 2.0, float("nan"), 8.0])
    with pytest.raises(dac_dnl.DnlError):
        dac_dnl.dnl(IDEAL[:5])


# DNL
def test_ideal_legs_have_no_dnl():
    assert dac_dnl.worst(dac_dnl.dnl(IDEAL))[0] == pytest.approx(0.0, abs=1e-12)


def test_short_top_leg_known_answer():
    # Units 1, 2, 4, 8, 16 and 31.5: the LSB is 62.5/63 and the step to code 32 is 0.5 unit.
    value, code = dac_dnl.worst(dac_dnl.dnl([1, 2, 4, 8, 16, 31.5]))
    assert value == pytest.approx(1 - 0.5 * 63 / 62.5)
    assert code == 32


def test_long_top_leg_known_answer():
    # The step to code 32 is 2 units against an LSB of 64/63.
    steps = dac_dnl.dnl([1, 2, 4, 8, 16, 33])
    assert steps[31] == pytest.approx(2 * 63 / 64 - 1)
    assert dac_dnl.worst(steps) == (pytest.approx(2 * 63 / 64 - 1), 32)


def test_worst_takes_magnitude_in_either_order():
    assert dac_dnl.worst([0.1, -0.4, 0.3]) == (pytest.approx(0.4), 2)
    assert dac_dnl.worst([0.3, 0.4, -0.1]) == (pytest.approx(0.4), 2)
    assert dac_dnl.worst([-0.3, 0.2]) == (pytest.approx(0.3), 1)
    assert dac_dnl.worst([0.2, -0.3]) == (pytest.approx(0.3), 2)


def test_dnl_scales_with_the_legs():
    assert dac_dnl.dnl([2 * leg for leg in [1, 2, 4, 8, 16, 31.5]]) == pytest.approx(
        dac_dnl.dnl([1, 2, 4, 8, 16, 31.5]))
