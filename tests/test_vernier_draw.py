import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import vernier_draw as vd  # noqa: E402

ZERO_STAGES = np.zeros(vd.STAGES)
ZERO_ARBITERS = np.zeros(vd.ARBITERS)


def test_no_mismatch_gives_ideal_thresholds():
    levels = vd.thresholds(ZERO_STAGES, ZERO_STAGES, ZERO_ARBITERS)
    assert np.allclose(levels, np.arange(-31, 32))
    inl, dnl = vd.linearity(levels)
    assert inl[0] == pytest.approx(0) and dnl[0] == pytest.approx(0)


def test_stage_errors_walk_on_their_own_side():
    high = ZERO_STAGES.copy()
    high[0] = 0.2
    levels = vd.thresholds(ZERO_STAGES, high, ZERO_ARBITERS)[0]
    assert np.allclose(levels[32:], np.arange(1, 32) + 0.2)
    assert np.allclose(levels[:32], np.arange(-31, 1))
    low = ZERO_STAGES.copy()
    low[0] = 0.2
    levels = vd.thresholds(low, ZERO_STAGES, ZERO_ARBITERS)[0]
    assert np.allclose(levels[:31], np.arange(-31, 0) - 0.2)
    assert np.allclose(levels[31:], np.arange(0, 32))


def test_one_arbiter_offset_gives_known_inl_and_dnl():
    offsets = ZERO_ARBITERS.copy()
    offsets[40] = 0.3
    inl, dnl = vd.linearity(vd.thresholds(ZERO_STAGES, ZERO_STAGES, offsets))
    assert inl[0] == pytest.approx(0.3)
    assert dnl[0] == pytest.approx(0.3)
    offsets[40] = -0.2
    inl, dnl = vd.linearity(vd.thresholds(ZERO_STAGES, ZERO_STAGES, offsets))
    assert inl[0] == pytest.approx(0.2) and dnl[0] == pytest.approx(0.2)


def test_worst_is_taken_in_either_order():
    for first, second in ((0.1, 0.4), (0.4, 0.1)):
        offsets = ZERO_ARBITERS.copy()
        offsets[10] = first
        offsets[50] = second
        inl, _ = vd.linearity(vd.thresholds(ZERO_STAGES, ZERO_STAGES, offsets))
        assert inl[0] == pytest.approx(0.4)


def test_gain_error_is_fitted_out():
    levels = 1.5 * np.arange(-31, 32) + 2
    inl, dnl = vd.linearity(levels)
    assert inl[0] == pytest.approx(0, abs=1e-12) and dnl[0] == pytest.approx(0, abs=1e-12)


def test_draw_matches_an_independent_draw_at_18_7_ps():
    # 18.7 ps on a 103.7 ps step gave a median worst INL of 1.07 LSB and worst DNL of 0.46 LSB
    inl, dnl = vd.draw(18.7, 103.7, 1.17, 2000)
    assert np.median(inl) == pytest.approx(1.07, abs=0.05)
    assert np.median(dnl) == pytest.approx(0.46, abs=0.03)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        vd.thresholds(np.zeros(30), ZERO_STAGES, ZERO_ARBITERS)
    with pytest.raises(ValueError):
        vd.thresholds(ZERO_STAGES, ZERO_STAGES, np.zeros(62))
    with pytest.raises(ValueError):
        vd.linearity([0.0, np.nan, 2.0])
    with pytest.raises(ValueError):
        vd.linearity([1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        vd.draw(-1, 100, 1, 10)
    with pytest.raises(ValueError):
        vd.draw(5, 0, 1, 10)
