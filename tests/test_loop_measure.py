# ------------------------------------------------------------------
# test_loop_measure.py: divider count and correction sign
# ------------------------------------------------------------------

import numpy as np
import pytest

from gomlock.measure import correction_sign, count_error, cycle_counts

T_VCO = 1 / 2.4e9
RATIO = 24


def tank_edges(cycles, start=0.13e-9):
    return start + T_VCO * np.arange(cycles)


def divided(periods, offset=0.31):
    """fb_clk edges after the given numbers of tank cycles, each offset into its tank cycle."""
    return (np.cumsum([0] + list(periods)) + 2 + offset) * T_VCO + 0.13e-9


# ---------------------------------------------------------------- cycle counter

def test_count_locked_chain():
    fb = divided([RATIO] * 12)
    counts = cycle_counts(tank_edges(400), fb)
    assert list(counts) == [RATIO] * 12
    assert count_error(counts, RATIO) == 0


@pytest.mark.parametrize("periods, error", [([24, 23, 24], 1), ([24, 25, 24], 1), ([23, 24, 26], 2), ([26, 24, 23], 2)])
def test_count_short_and_long_periods(periods, error):
    counts = cycle_counts(tank_edges(200), divided(periods))
    assert list(counts) == periods
    assert count_error(counts, RATIO) == error


def test_count_unlocked_chain_slipping_one_cycle_in_thirty():
    # a free-running divider one tank cycle slow every thirty fb_clk periods
    period = RATIO * (1 + 1 / (30 * RATIO)) * T_VCO
    fb = 2.1 * T_VCO + period * np.arange(91)
    counts = cycle_counts(tank_edges(2300), fb)
    assert np.count_nonzero(counts == RATIO + 1) == 3
    assert np.count_nonzero(counts == RATIO) == 87
    assert count_error(counts, RATIO) == 1


def test_count_locked_chain_with_delay_drifting_across_a_tank_edge():
    # the feedback edge slides from 0.1 cycle before a tank edge to 0.1 cycle after it
    offsets = np.linspace(0.9, 1.1, 13)
    fb = (2 + RATIO * np.arange(13) + offsets) * T_VCO + 0.13e-9
    counts = cycle_counts(tank_edges(400), fb)
    assert list(counts) == [RATIO] * 12


def test_count_locked_chain_on_the_tank_edges():
    fb = tank_edges(400)[5::RATIO][:10]
    assert list(cycle_counts(tank_edges(400), fb)) == [RATIO] * 9


@pytest.mark.parametrize("tank, fb", [
    (np.array([]), divided([24])),
    (tank_edges(100), np.array([1e-9])),
    (tank_edges(100), np.array([1e-9, np.nan])),
    (tank_edges(100)[::-1], divided([24])),
    (tank_edges(100), divided([24])[::-1]),
    (tank_edges(20), divided([24])),
])
def test_count_bad_input(tank, fb):
    with pytest.raises(ValueError):
        cycle_counts(tank, fb)


@pytest.mark.parametrize("counts", [[], [24, np.nan], [24, 23.5]])
def test_count_error_bad_input(counts):
    with pytest.raises(ValueError):
        count_error(counts, RATIO)


# ---------------------------------------------------------------- correction sign

CYCLES = np.arange(11)


def trajectory(first_error, vctrl_step, decay=8.0):
    errors = first_error * np.exp(-CYCLES / decay)
    vctrl = 0.85 + vctrl_step * (1 - np.exp(-CYCLES / decay))
    return errors, vctrl


@pytest.mark.parametrize("first, step, gain", [(-0.5e-9, -0.01, 140e6), (0.5e-9, 0.01, 140e6),
                                               (-0.5e-9, 0.01, -140e6), (0.5e-9, -0.01, -140e6)])
def test_sign_correcting_loop(first, step, gain):
    assert correction_sign(*trajectory(first, step), gain) == 1


def test_sign_swapped_pump():
    errors = -0.5e-9 * np.exp(CYCLES / 8)
    vctrl = 0.85 + 0.01 * CYCLES / 10
    assert correction_sign(errors, vctrl, 140e6) == -1


def test_sign_swapped_gain():
    assert correction_sign(*trajectory(-0.5e-9, -0.01), -140e6) == -1


def test_sign_vctrl_wrong_way_while_error_shrinks():
    assert correction_sign(*trajectory(-0.5e-9, 0.01), 140e6) == -1


def test_sign_error_grows_while_vctrl_right_way():
    errors = -0.5e-9 * (1 + CYCLES / 10)
    vctrl = 0.85 - 0.01 * CYCLES / 10
    assert correction_sign(errors, vctrl, 140e6) == -1


@pytest.mark.parametrize("errors, vctrl, gain", [
    ([-0.5e-9, -0.4e-9], [0.85, 0.84], 1e8),
    ([-0.5e-9, -0.4e-9, -0.3e-9], [0.85, 0.84], 1e8),
    ([-0.5e-9, np.nan, -0.3e-9], [0.85, 0.84, 0.83], 1e8),
    ([-0.5e-9, -0.4e-9, -0.3e-9], [0.85, 0.84, 0.83], 0.0),
    ([0.0, -0.4e-9, -0.3e-9], [0.85, 0.84, 0.83], 1e8),
    ([], [], 1e8),
])
def test_sign_bad_input(errors, vctrl, gain):
    with pytest.raises(ValueError):
        correction_sign(errors, vctrl, gain)
