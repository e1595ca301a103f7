# ------------------------------------------------------------------
# test_loop_measure.py: divider count, correction, power, operating point
# ------------------------------------------------------------------

import numpy as np
import pytest

from gomlock.measure import (correction_sign, count_error, cycle_counts, cycle_means, peak_offset, pump_charge,
                             settled_offsets, supply_power)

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

CYCLES   = np.arange(11)
UP       = 237e-6
DOWN     = 219e-6
AT_ZERO  = 5e-15
FILTER_C = 105e-12
GAIN     = 166e6


def trajectory(first_error, pumped=1.0, decay=8.0, up=UP, down=DOWN):
    """Errors of a correcting loop, and the filter level that a pump of pumped times the given
    currents makes from them, comparison 0 already in the first level."""
    errors = first_error * np.exp(-CYCLES / decay)
    charge = pumped * pump_charge(errors, up, down, AT_ZERO)
    level = 0.98 + np.concatenate([[0.0], np.cumsum(charge[1:])]) / FILTER_C
    return errors, level


def sign_of(errors, level, gain=GAIN, up=UP, down=DOWN):
    return correction_sign(errors, level, gain, up, down, FILTER_C, AT_ZERO)


@pytest.mark.parametrize("first", [-0.5e-9, 0.5e-9])
def test_sign_correcting_loop(first):
    sign, ratio = sign_of(*trajectory(first))
    assert sign == 1
    assert ratio == pytest.approx(1.0, rel=1e-9)


def test_pump_charge_by_side():
    charge = pump_charge([0.5e-9, -0.5e-9, 0.0], UP, DOWN, AT_ZERO)
    assert charge == pytest.approx([AT_ZERO + UP * 0.5e-9, AT_ZERO - DOWN * 0.5e-9, AT_ZERO])


def test_sign_dead_pump_with_drift():
    # vctrl drifts down 1 mV by varactor charge, so the VCO slows and the leading error shrinks a little
    errors = -0.5e-9 + 0.05e-9 * CYCLES / 10
    level = 0.98 - 1e-3 * CYCLES / 10
    sign, ratio = sign_of(errors, level)
    assert sign == -1
    assert 0 < ratio < 0.5


def test_sign_pump_at_half_its_dc_current():
    # the loop runs on 0.49 of the DC current, which the characterisation gives as the effective current
    dc = 442e-6
    errors, level = trajectory(-0.5e-9, up=0.49 * dc, down=0.49 * dc)
    assert sign_of(errors, level, up=0.49 * dc, down=0.49 * dc) == (1, pytest.approx(1.0))
    sign, ratio = sign_of(errors, level, up=dc, down=dc)
    assert sign == -1
    assert 0.45 < ratio < 0.5


def test_sign_swapped_pump():
    errors, level = trajectory(-0.5e-9)
    sign, ratio = sign_of(errors, 2 * level[0] - level)
    assert sign == -1
    assert ratio == pytest.approx(-1.0)


def test_sign_swapped_pump_with_growing_error():
    errors = -0.5e-9 * np.exp(CYCLES / 8)
    level = 0.98 + 0.01 * CYCLES / 10
    assert sign_of(errors, level)[0] == -1


def test_sign_swapped_gain():
    assert sign_of(*trajectory(-0.5e-9), gain=-GAIN)[0] == -1


def test_sign_error_grows_while_the_filter_moves_right():
    errors = -0.5e-9 * (1 + CYCLES / 10)
    _, level = trajectory(-0.5e-9)
    assert sign_of(errors, level)[0] == -1


@pytest.mark.parametrize("pumped, sign", [(0.55, 1), (1.9, 1), (0.45, -1), (2.1, -1)])
def test_sign_size_bounds(pumped, sign):
    assert sign_of(*trajectory(-0.5e-9, pumped))[0] == sign


@pytest.mark.parametrize("errors, level, gain, up, capacitance", [
    ([-0.5e-9, -0.4e-9], [0.85, 0.84], GAIN, UP, FILTER_C),
    ([-0.5e-9, -0.4e-9, -0.3e-9], [0.85, 0.84], GAIN, UP, FILTER_C),
    ([-0.5e-9, np.nan, -0.3e-9], [0.85, 0.84, 0.83], GAIN, UP, FILTER_C),
    ([-0.5e-9, -0.4e-9, -0.3e-9], [0.85, 0.84, 0.83], 0.0, UP, FILTER_C),
    ([0.0, -0.4e-9, -0.3e-9], [0.85, 0.84, 0.83], GAIN, UP, FILTER_C),
    ([-0.5e-9, -0.4e-9, -0.3e-9], [0.85, 0.84, 0.83], GAIN, 0.0, FILTER_C),
    ([-0.5e-9, -0.4e-9, -0.3e-9], [0.85, 0.84, 0.83], GAIN, UP, -FILTER_C),
    ([-0.5e-9, -0.4e-9, -0.3e-9], ["0.85", "x", "0.83"], GAIN, UP, FILTER_C),
    ([], [], GAIN, UP, FILTER_C),
])
def test_sign_bad_input(errors, level, gain, up, capacitance):
    with pytest.raises(ValueError):
        correction_sign(errors, level, gain, up, DOWN, capacitance)


def test_sign_no_charge_to_compare():
    with pytest.raises(ValueError):
        correction_sign([-0.5e-9, 0.0, 0.0], [0.85, 0.85, 0.85], GAIN, UP, DOWN, FILTER_C)


# ---------------------------------------------------------------- supply power

POWER_TIME = np.arange(0, 400e-9, 10e-12)


def test_power_of_a_steady_current():
    assert supply_power(POWER_TIME, np.full_like(POWER_TIME, -10e-3), 1.8, 100e-9) == pytest.approx(18e-3, rel=1e-9)


def test_power_averages_the_ripple():
    current = -10e-3 * (1 + 0.8 * np.sin(2 * np.pi * 2.4e9 * POWER_TIME))
    assert supply_power(POWER_TIME, current, 1.8, 100e-9) == pytest.approx(18e-3, rel=1e-3)


def test_power_only_over_the_last_span():
    current = np.where(POWER_TIME < 290e-9, -5e-3, -10e-3)
    assert supply_power(POWER_TIME, current, 1.8, 100e-9) == pytest.approx(18e-3, rel=1e-9)


def test_power_scales_with_current_and_supply():
    current = np.full_like(POWER_TIME, -10e-3)
    assert supply_power(POWER_TIME, 2 * current, 1.8, 100e-9) == pytest.approx(36e-3, rel=1e-9)
    assert supply_power(POWER_TIME, current, 0.9, 100e-9) == pytest.approx(9e-3, rel=1e-9)


@pytest.mark.parametrize("current", [10e-3, 0.0])
def test_power_from_a_source_that_delivers_nothing(current):
    with pytest.raises(ValueError):
        supply_power(POWER_TIME, np.full_like(POWER_TIME, current), 1.8, 100e-9)


@pytest.mark.parametrize("change", ["nan", "short", "reversed", "lengths", "span", "vdd", "text"])
def test_power_bad_input(change):
    time, current, vdd, span = POWER_TIME, np.full_like(POWER_TIME, -10e-3), 1.8, 100e-9
    if change == "nan":
        current = np.where(time > 350e-9, np.nan, current)
    elif change == "short":
        time, current = time[:5000], current[:5000]
    elif change == "reversed":
        time = time[::-1]
    elif change == "lengths":
        current = current[:-1]
    elif change == "span":
        span = 0.0
    elif change == "vdd":
        vdd = float("nan")
    elif change == "text":
        current = ["-0.01"] * 3 + ["garbled"]
        time = time[:4]
    with pytest.raises(ValueError):
        supply_power(time, current, vdd, span)


# ---------------------------------------------------------------- operating point against the settled run

def test_settled_offsets_known_answer():
    time = np.arange(0, 400e-9, 20e-12)
    columns = {"steady": np.full_like(time, 0.61),
               "settling": 0.85 + 0.05 * np.exp(-time / 10e-9),
               "rippling": 0.98 + 0.04 * np.sin(2 * np.pi * 4.8e9 * time)}
    found = settled_offsets(time, columns, 100e-9)
    assert found == pytest.approx({"steady": 0.0, "settling": 0.05, "rippling": 0.0}, abs=1e-4)


@pytest.mark.parametrize("change", ["empty", "short", "nan", "lengths"])
def test_settled_offsets_bad_input(change):
    time = np.arange(0, 400e-9, 20e-12)
    columns = {"node": np.full_like(time, 0.6)}
    if change == "empty":
        columns = {}
    elif change == "short":
        time, columns = time[:7000], {"node": columns["node"][:7000]}
    elif change == "nan":
        columns["node"][-3] = np.nan
    elif change == "lengths":
        columns["node"] = columns["node"][:-1]
    with pytest.raises(ValueError):
        settled_offsets(time, columns, 100e-9)


# ---------------------------------------------------------------- varactor gate shift at the start

GATE_TIME = np.arange(0, 7e-9, T_VCO / 100)
GATE_EDGES = 0.05e-9 + T_VCO * np.arange(16)


def gate_wave(shift):
    """A gate at 0.42 V whose cycle mean dips by shift over 2 ns and recovers with a 10 ns time
    constant, with the tank's swing on it."""
    dip = shift * np.clip(GATE_TIME / 2e-9, 0, 1) * np.exp(-np.clip(GATE_TIME - 2e-9, 0, None) / 10e-9)
    return 0.42 + dip + 0.3 * np.sin(2 * np.pi * (GATE_TIME - 0.05e-9) / T_VCO)


def test_cycle_means_remove_the_swing():
    means, middles = cycle_means(GATE_TIME, gate_wave(0.0), GATE_EDGES)
    assert means == pytest.approx(np.full(15, 0.42), abs=1e-5)
    assert middles == pytest.approx(GATE_EDGES[:-1] + T_VCO / 2)


@pytest.mark.parametrize("shift", [-0.09, 0.05])
def test_peak_offset_known_answer(shift):
    # the peak cycle straddles the turn from the 2 ns dip to the recovery, so its mean is a little short
    assert peak_offset(GATE_TIME, gate_wave(shift), GATE_EDGES, 0.42) == pytest.approx(shift, rel=0.05)


def test_peak_offset_still_growing():
    growing = 0.42 - 0.09 * GATE_TIME / 7e-9 + 0.3 * np.sin(2 * np.pi * (GATE_TIME - 0.05e-9) / T_VCO)
    with pytest.raises(ValueError):
        peak_offset(GATE_TIME, growing, GATE_EDGES, 0.42)


@pytest.mark.parametrize("change", ["outside", "one_edge", "nan", "rest"])
def test_peak_offset_bad_input(change):
    wave, edges, rest = gate_wave(-0.09), GATE_EDGES, 0.42
    if change == "outside":
        edges = GATE_EDGES + 5e-9
    elif change == "one_edge":
        edges = GATE_EDGES[:1]
    elif change == "nan":
        wave = np.where(GATE_TIME > 3e-9, np.nan, wave)
    elif change == "rest":
        rest = float("nan")
    with pytest.raises(ValueError):
        peak_offset(GATE_TIME, wave, edges, rest)
