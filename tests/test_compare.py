# ------------------------------------------------------------------
# test_compare.py: model agreement figure on known trajectories
# ------------------------------------------------------------------

import numpy as np
import pytest

from gomlock.compare import model_error_pct

NS     = 1e-9
STEP   = 0.5 * NS
OMEGA  = 2 * np.pi * 1e6
ZETA   = 0.7
TIMES  = np.arange(0, 310 * NS, 10 * NS)


def response(gain=1.0, times=TIMES):
    """Error of a second-order type-II loop after a reference step, loop gain scaled by gain."""
    natural = OMEGA * np.sqrt(gain)
    damping = ZETA * np.sqrt(gain)
    ringing = natural * np.sqrt(1 - damping ** 2)
    decay = damping * natural
    return -STEP * np.exp(-decay * times) * (np.cos(ringing * times) - decay / ringing * np.sin(ringing * times))


# ---------------------------------------------------------------- known answers

def test_identical_is_zero():
    assert model_error_pct(TIMES, response(), TIMES, response()) == pytest.approx(0.0, abs=1e-9)


def test_time_origin_is_each_first_edge():
    shifted = TIMES + 5e-6
    assert model_error_pct(TIMES, response(), shifted, response()) == pytest.approx(0.0, abs=1e-9)


def test_doubled_and_swapped_sign():
    assert model_error_pct(TIMES, response(), TIMES, 2 * response()) == pytest.approx(100.0, rel=1e-6)
    assert model_error_pct(TIMES, response(), TIMES, -response()) == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_wrong_loop_gain_fails_both_ways(gain):
    assert model_error_pct(TIMES, response(), TIMES, response(gain)) > 20
    assert model_error_pct(TIMES, response(gain), TIMES, response()) > 20


def test_one_and_a_half_gain():
    assert 20 < model_error_pct(TIMES, response(), TIMES, response(1.5)) < 35


def test_small_error_passes():
    assert model_error_pct(TIMES, response(), TIMES, response(1.1)) < 10


def test_window_limits_the_comparison():
    late = response()
    late[TIMES > 300 * NS] = 1.0
    assert model_error_pct(TIMES, response(), TIMES, late) == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("times, errors", [
    ([], []),
    (TIMES[:2], response()[:2]),
    (TIMES, response()[:-1]),
    (TIMES[::-1], response()),
    (TIMES, np.where(TIMES > 100 * NS, np.nan, response())),
    (TIMES, ["a"] * TIMES.size),
    (TIMES[:10], response()[:10]),
])
def test_bad_model_input_fails(times, errors):
    with pytest.raises(ValueError):
        model_error_pct(TIMES, response(), times, errors)
    with pytest.raises(ValueError):
        model_error_pct(times, errors, TIMES, response())


def test_zero_reference_fails():
    with pytest.raises(ValueError):
        model_error_pct(TIMES, np.zeros_like(TIMES), TIMES, response())
