# ------------------------------------------------------------------
# test_measure.py: measurement code on waveforms with known answers
# ------------------------------------------------------------------

import numpy as np
import pytest

from gomlock.measure import (RangeNotBounded, band_overlap, edges, frequency, lock_error, lock_range, locked,
                             phase_errors, settle_time)

NS      = 1e-9
GHZ     = 1e9
F_INJ   = 2.4 * GHZ
RATIO   = 4
OFFSET  = 0.9
SWING   = 0.9
PHASE   = 0.3


def tone(pieces, points=50, offset=OFFSET, phase=PHASE):
    """Sine made of (frequency, duration) pieces with continuous phase."""
    rate = points * max(f for f, _ in pieces)
    total = sum(d for _, d in pieces)
    t = np.arange(0, total, 1 / rate)
    angle = np.full_like(t, phase)
    start, reached = 0.0, phase
    for f, duration in pieces:
        inside = t >= start
        angle[inside] = reached + 2 * np.pi * f * (t[inside] - start)
        start += duration
        reached += 2 * np.pi * f * duration
    return t, offset + SWING * np.sin(angle)


# ---------------------------------------------------------------- edges

def test_edges_sine_rising_and_falling():
    f = 1 * GHZ
    t, v = tone([(f, 20 * NS)])
    shift = PHASE / (2 * np.pi)

    rising = (np.arange(1, 21) - shift) / f
    falling = (np.arange(0, 20) + 0.5 - shift) / f
    rising, falling = rising[rising < t[-1]], falling[falling < t[-1]]

    found = edges(t, v, OFFSET)
    assert found.size == rising.size
    assert np.allclose(found, rising, atol=1e-4 / f)

    found = edges(t, v, OFFSET, rising=False)
    assert found.size == falling.size
    assert np.allclose(found, falling, atol=1e-4 / f)


def test_edges_interpolate_on_ramps():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert np.allclose(edges(t, v, 0.25), [0.25, 2.25])
    assert np.allclose(edges(t, v, 0.25, rising=False), [1.75, 3.75])


def test_edges_sample_on_level_counts_once():
    t = np.arange(7.0)
    v = [0, 0.5, 1, 0.5, 0, 0.5, 1]
    assert np.allclose(edges(t, v, 0.5), [1, 5])
    assert np.allclose(edges(t, v, 0.5, rising=False), [3])


@pytest.mark.parametrize("t, v, level", [
    ([], [], 0.5),
    ([0, 1, 2], [0, 1], 0.5),
    ([0, 1, 2], [0, np.nan, 1], 0.5),
    ([0, np.nan, 2], [0, 1, 0], 0.5),
    ([0, 1, 2], [0, np.inf, 0], 0.5),
    ([0, 2, 1], [0, 1, 0], 0.5),
    ([0, 1, 2], [0, 1, 0], np.nan),
])
def test_edges_bad_input(t, v, level):
    with pytest.raises(ValueError):
        edges(t, v, level)


# ---------------------------------------------------------------- frequency

def test_frequency_sine():
    t, v = tone([(F_INJ, 10 * NS)])
    assert frequency(t, v, OFFSET) == pytest.approx(F_INJ, rel=1e-6)


def test_frequency_from_start():
    t, v = tone([(1 * GHZ, 20 * NS), (2 * GHZ, 20 * NS)])
    assert frequency(t, v, OFFSET, start=21 * NS) == pytest.approx(2 * GHZ, rel=1e-5)
    assert 1.1 * GHZ < frequency(t, v, OFFSET) < 1.9 * GHZ


def test_frequency_too_few_edges():
    t, v = tone([(1 * GHZ, 2.5 * NS)])
    with pytest.raises(ValueError):
        frequency(t, v, OFFSET)
    t, v = tone([(1 * GHZ, 20 * NS)])
    with pytest.raises(ValueError):
        frequency(t, v, OFFSET, start=18.5 * NS)


# ---------------------------------------------------------------- bands

LEAST_LAST  = [(2.00, 2.20), (2.10, 2.30), (2.25, 2.50)]
LEAST_FIRST = [(2.00, 2.20), (2.18, 2.40), (2.25, 2.50)]


@pytest.mark.parametrize("bands, least", [(LEAST_LAST, 25.0), (LEAST_FIRST, 10.0)])
@pytest.mark.parametrize("falling", [False, True])
def test_band_overlap_least_pair(bands, least, falling):
    if falling:
        bands = bands[::-1]
    low, high, overlap = band_overlap(bands, 2.4)
    assert low == pytest.approx(2.00)
    assert high == pytest.approx(2.50)
    assert overlap == pytest.approx(least)


def test_band_overlap_unordered_codes():
    bands = [(2.10, 2.30), (2.00, 2.20), (2.25, 2.50)]
    assert band_overlap(bands, 2.4) == pytest.approx((2.00, 2.50, 25.0))


@pytest.mark.parametrize("target, cover", [(2.48, (2.30, 2.70)), (2.10, (2.00, 2.20))])
def test_band_overlap_gap(target, cover):
    bands = [(2.00, 2.20), (2.30, 2.50), (2.45, 2.70)]
    low, high, overlap = band_overlap(bands, target)
    assert (low, high) == pytest.approx(cover)
    assert overlap == pytest.approx(-50.0)


@pytest.mark.parametrize("bands, target", [
    ([(2.00, 2.20), (2.30, 2.50)], 2.25),
    ([(2.00, 2.20), (2.30, 2.50)], 2.60),
    ([(2.00, 2.20), (2.30, 2.30)], 2.10),
    ([(2.00, 2.20), (2.50, 2.30)], 2.10),
    ([(2.00, np.nan), (2.10, 2.30)], 2.10),
    ([(2.00, 2.20), (2.10, 2.30)], np.nan),
    ([(2.00, 2.20)], 2.10),
    ([], 2.10),
])
def test_band_overlap_bad_input(bands, target):
    with pytest.raises(ValueError):
        band_overlap(bands, target)


# ---------------------------------------------------------------- injection lock

F_OUT = F_INJ / RATIO
T_OUT = 1 / F_OUT


@pytest.mark.parametrize("level", [OFFSET, None])
def test_locked_exact(level):
    t, v = tone([(F_OUT, 20 * T_OUT)])
    assert locked(t, v, F_INJ, RATIO, 0, level)


@pytest.mark.parametrize("f", [1.01 * F_OUT, 0.99 * F_OUT, F_INJ / 8, F_INJ / 2])
def test_locked_wrong_period(f):
    t, v = tone([(f, 40 * T_OUT)])
    assert not locked(t, v, F_INJ, RATIO, 0, OFFSET)


@pytest.mark.parametrize("step, expected", [(0.004, True), (0.007, False)])
def test_locked_period_tolerance(step, expected):
    # alternate long and short periods, so the phase wanders but never drifts
    pieces = [(F_OUT / (1 + step), T_OUT * (1 + step)), (F_OUT / (1 - step), T_OUT * (1 - step))] * 10
    t, v = tone(pieces, phase=0)
    assert locked(t, v, F_INJ, RATIO, 0, OFFSET) is expected


def test_locked_phase_drift():
    # 0.3 % off passes each period, so only the drift over a long window rejects it
    f = F_OUT * 1.003
    t, v = tone([(f, 25 * T_OUT)])
    assert not locked(t, v, F_INJ, RATIO, 0, OFFSET)
    t, v = tone([(f, 10 * T_OUT)])
    assert locked(t, v, F_INJ, RATIO, 0, OFFSET)


def test_locked_after_start():
    t, v = tone([(1.02 * F_OUT, 20 * T_OUT), (F_OUT, 20 * T_OUT)])
    assert locked(t, v, F_INJ, RATIO, 21 * T_OUT, OFFSET)
    assert not locked(t, v, F_INJ, RATIO, 0, OFFSET)

    t, v = tone([(F_OUT, 20 * T_OUT), (1.02 * F_OUT, 20 * T_OUT)])
    assert not locked(t, v, F_INJ, RATIO, 0, OFFSET)


def test_locked_too_few_periods():
    t, v = tone([(F_OUT, 20 * T_OUT)])
    with pytest.raises(ValueError):
        locked(t, v, F_INJ, RATIO, 13 * T_OUT, OFFSET)
    t, v = tone([(F_OUT, 7.5 * T_OUT)])
    with pytest.raises(ValueError):
        locked(t, v, F_INJ, RATIO, 0, OFFSET)


@pytest.mark.parametrize("f_inj, ratio", [(np.nan, RATIO), (0, RATIO), (F_INJ, -4)])
def test_locked_bad_input(f_inj, ratio):
    t, v = tone([(F_OUT, 20 * T_OUT)])
    with pytest.raises(ValueError):
        locked(t, v, f_inj, ratio, 0, OFFSET)


# ---------------------------------------------------------------- lock range

SWEEP = np.round(np.arange(2.00, 2.801, 0.05), 2) * GHZ


def sweep_flags(*runs):
    return [any(low * GHZ <= f <= high * GHZ for low, high in runs) for f in SWEEP]


def test_lock_range_sorted_and_shuffled():
    flags = sweep_flags((2.20, 2.60))
    assert lock_range(SWEEP, flags, 2.4 * GHZ) == pytest.approx((2.20 * GHZ, 2.60 * GHZ))

    order = np.random.default_rng(7).permutation(SWEEP.size)
    shuffled = [flags[i] for i in order]
    assert lock_range(SWEEP[order], shuffled, 2.4 * GHZ) == pytest.approx((2.20 * GHZ, 2.60 * GHZ))
    assert lock_range(SWEEP, [int(f) for f in flags], 2.4 * GHZ) == pytest.approx((2.20 * GHZ, 2.60 * GHZ))


@pytest.mark.parametrize("centre, expected", [
    (2.45, (2.40, 2.60)),
    (2.15, (2.10, 2.20)),
    (2.28, (2.10, 2.20)),
    (2.33, (2.40, 2.60)),
])
def test_lock_range_run_nearest_centre(centre, expected):
    flags = sweep_flags((2.10, 2.20), (2.40, 2.60))
    low, high = lock_range(SWEEP, flags, centre * GHZ)
    assert (low / GHZ, high / GHZ) == pytest.approx(expected)


@pytest.mark.parametrize("run", [(2.30, 2.80), (2.00, 2.40)])
def test_lock_range_not_bounded(run):
    with pytest.raises(RangeNotBounded):
        lock_range(SWEEP, sweep_flags(run), 2.4 * GHZ)


def test_lock_range_nothing_locked():
    with pytest.raises(ValueError) as info:
        lock_range(SWEEP, [False] * SWEEP.size, 2.4 * GHZ)
    assert not isinstance(info.value, RangeNotBounded)


@pytest.mark.parametrize("freqs, flags", [
    ([], []),
    ([2.0, 2.1, 2.2], [False, True]),
    ([2.0, np.nan, 2.2], [False, True, False]),
    ([2.0, 2.1, 2.1, 2.2], [False, True, False, False]),
    ([2.0, 2.1, 2.2], [0, 2, 0]),
    ([2.0, 2.1, 2.2], [0, np.nan, 0]),
])
def test_lock_range_bad_input(freqs, flags):
    with pytest.raises(ValueError):
        lock_range(freqs, flags, 2.1)


# ---------------------------------------------------------------- phase error

REF = 1 * NS + 10 * NS * np.arange(30)


@pytest.mark.parametrize("offset", [0.5 * NS, -0.3 * NS])
def test_phase_errors_sign(offset):
    assert np.allclose(phase_errors(REF, REF + offset), offset, rtol=0, atol=1e-15)


def test_phase_errors_decay_with_extra_edges():
    expected = 0.5 * NS * np.exp(-np.arange(REF.size) / 5)
    fb = np.concatenate([[REF[0] - 6 * NS], REF + expected, [REF[-1] + 9 * NS]])
    assert np.allclose(phase_errors(REF, fb), expected, rtol=0, atol=1e-15)


@pytest.mark.parametrize("ref, fb", [
    (REF, np.delete(REF + 0.5 * NS, 10)),
    (REF, (REF + 0.5 * NS)[:-1]),
    ([], REF),
    (REF, []),
    (REF[:1], REF[:1]),
    (REF, np.where(REF > 50 * NS, np.nan, REF)),
    (REF[::-1], REF),
])
def test_phase_errors_bad_input(ref, fb):
    with pytest.raises(ValueError):
        phase_errors(ref, fb)


# ---------------------------------------------------------------- lock error and settling

@pytest.mark.parametrize("window, expected, expected_five", [
    ([3.0] + [1.0] * 18 + [-2.0], 3.0, 2.0),
    ([-2.0] + [1.0] * 18 + [3.0], 3.0, 3.0),
    ([1.0] * 19 + [-4.0], 4.0, 4.0),
])
def test_lock_error_last_window(window, expected, expected_five):
    errors = [5.0] * 10 + window
    assert lock_error(errors) == expected
    assert lock_error(errors, last=5) == expected_five


@pytest.mark.parametrize("errors", [[1.0] * 19, [], [1.0] * 19 + [np.nan]])
def test_lock_error_bad_input(errors):
    with pytest.raises(ValueError):
        lock_error(errors)


def test_settle_time():
    k = np.arange(60)
    times = 1e-6 + 10 * NS * k
    errors = NS * np.exp(-k / 10) * (-1.0) ** k
    assert settle_time(times, errors, 0.05 * NS) == pytest.approx(290 * NS)
    assert settle_time(times, errors, 2 * NS) == 0.0
    errors[-1] = 0.1 * NS
    assert settle_time(times, errors, 0.05 * NS) == pytest.approx(590 * NS)


@pytest.mark.parametrize("times, errors, bound", [
    ([0, 1, 2], [0, 1], 0.5),
    ([], [], 0.5),
    ([0, 1, 2], [0, np.nan, 0], 0.5),
    ([0, 2, 1], [0, 1, 0], 0.5),
    ([0, 1, 2], [0, 1, 0], 0),
])
def test_settle_time_bad_input(times, errors, bound):
    with pytest.raises(ValueError):
        settle_time(times, errors, bound)
