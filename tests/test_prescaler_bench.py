# ------------------------------------------------------------------
# test_prescaler_bench.py: lock-edge search of the prescaler bench
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from gomlock import measure, ngspice
from gomlock.benches import prescaler

CENTRE   = 2.38e9
SLOW_HOT = 2.3634e9         # four times the slow ring at 27 C, the centre of the slow 125 C run


def adler(low, high, skew=1.0):
    """A synthetic injection-locked divider: locked between low and high, and outside them the
    beat of Adler's relation about the middle of the range, scaled by skew."""
    middle, half = (low + high) / 2, (high - low) / 2

    def run(frequency, full):
        offset = frequency - middle
        if abs(offset) <= half:
            return True, frequency / prescaler.RATIO
        beat = skew * math.sqrt(offset ** 2 - half ** 2)
        return False, (frequency - math.copysign(beat, offset)) / prescaler.RATIO
    return run


def slipping(low, high, skew=1.0, shrink=0.0):
    """Adler's beat as a lock window reads it near an edge: a window that holds fewer than two
    slips reads one slip a window, and a short probe that sees no slip reads lock. Short probes
    see the range shrink narrower on each side (a negative shrink widens it)."""

    def run(frequency, full):
        window = prescaler.LOCK_WINDOW if full else prescaler.PROBE_WINDOW
        low_seen, high_seen = (low, high) if full else (low + shrink, high - shrink)
        middle, half = (low_seen + high_seen) / 2, (high_seen - low_seen) / 2
        offset = frequency - middle
        if abs(offset) <= half:
            return True, frequency / prescaler.RATIO
        beat = skew * math.sqrt(offset ** 2 - half ** 2)
        if beat * window < 1 and not full:
            return True, frequency / prescaler.RATIO
        if beat * window < 2:
            beat = 1 / window
        return False, (frequency - math.copysign(beat, offset)) / prescaler.RATIO
    return run


def full_tests(edge):
    return [(frequency, flag) for frequency, flag, full in edge.tests if full]


def search(side, run, centre=CENTRE, **options):
    edge = prescaler.EdgeSearch(side, centre, **options)
    while not edge.done():
        frequency, full = edge.next()
        flag, f_out = run(frequency, full)
        edge.record(frequency, full, flag, f_out)
    return edge


# ---------------------------------------------------------------- edge estimate

def test_estimate_recovers_an_adler_edge():
    # half range 200 MHz about the centre: 300 MHz out beats at sqrt(300^2 - 200^2) = 223.6 MHz
    f_inj = CENTRE + 300e6
    f_out = (f_inj - math.sqrt(300e6 ** 2 - 200e6 ** 2)) / 4
    assert prescaler.edge_estimate(f_inj, f_out, CENTRE) == pytest.approx(CENTRE + 200e6, rel=1e-9)
    f_inj = CENTRE - 300e6
    f_out = (f_inj + math.sqrt(300e6 ** 2 - 200e6 ** 2)) / 4
    assert prescaler.edge_estimate(f_inj, f_out, CENTRE) == pytest.approx(CENTRE - 200e6, rel=1e-9)


def test_estimate_without_beat_below_offset_is_none():
    assert prescaler.edge_estimate(CENTRE + 100e6, (CENTRE + 100e6 - 150e6) / 4, CENTRE) is None


@pytest.mark.parametrize("values", [(float("nan"), 6e8, CENTRE), (2.5e9, -1.0, CENTRE), (2.5e9, 6e8, 0.0)])
def test_estimate_rejects_bad_input(values):
    with pytest.raises(ValueError):
        prescaler.edge_estimate(*values)


def test_secant_meets_zero_of_a_linear_squared_beat():
    # beat^2 = 4e8 Hz * (f - 2.57 GHz): 30 and 60 MHz past the edge beat at 109.5 and 154.9 MHz
    near = (2.60e9, math.sqrt(4e8 * 30e6))
    far = (2.63e9, math.sqrt(4e8 * 60e6))
    assert prescaler.secant_estimate(near, far) == pytest.approx(2.57e9, rel=1e-9)
    assert prescaler.secant_estimate(far, near) == pytest.approx(2.57e9, rel=1e-9)
    low_near, low_far = (2.10e9, near[1]), (2.07e9, far[1])
    assert prescaler.secant_estimate(low_near, low_far) == pytest.approx(2.13e9, rel=1e-9)


def test_secant_without_slope_is_none_and_garbled_input_fails():
    assert prescaler.secant_estimate((2.6e9, 50e6), (2.63e9, 50e6)) is None
    with pytest.raises(ValueError):
        prescaler.secant_estimate((2.6e9, float("nan")), (2.63e9, 50e6))


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("low, high", [(2.159e9, 2.555e9), (1.772e9, 2.907e9), (2.273e9, 2.612e9)])
@pytest.mark.parametrize("skew", [0.8, 1.0, 1.3])
def test_search_brackets_both_edges(low, high, skew):
    run = adler(low, high, skew)
    found_low, found_high = search(-1, run), search(1, run)
    for found, edge in ((found_low, low), (found_high, high)):
        assert found.done()
        assert abs(found.outside - found.inside) <= prescaler.RESOLUTION
        assert min(found.inside, found.outside) <= edge <= max(found.inside, found.outside)
    # the reported edges are locked points, on the inner side of the true edges
    assert low <= found_low.inside < low + prescaler.RESOLUTION
    assert high - prescaler.RESOLUTION < found_high.inside <= high
    assert len([test for test in found_low.tests + found_high.tests if test[2]]) <= 12


def test_short_probe_verdicts_never_set_the_edge():
    # short probes call lock up to 15 MHz past the edge; the edge still comes from full tests
    truth = adler(2.2e9, 2.6e9)

    def run(frequency, full):
        return truth(frequency, True) if full or frequency > 2.615e9 else (True, frequency / 4)
    edge = search(1, run)
    assert 2.6e9 - prescaler.RESOLUTION < edge.inside <= 2.6e9


def test_search_extends_past_a_locked_reach():
    edge = search(1, adler(2.0e9, CENTRE * 1.36))
    assert CENTRE * 1.36 - prescaler.RESOLUTION < edge.inside <= CENTRE * 1.36


def test_search_fails_when_still_locked_at_its_end():
    with pytest.raises(measure.RangeNotBounded):
        search(1, adler(1.0e9, 4.0e9))


def test_search_fails_when_nothing_locks():
    with pytest.raises(ngspice.SimulationError):
        search(-1, lambda frequency, full: (False, float("nan")))


def test_search_fails_on_a_verdict_against_the_bracket():
    edge = prescaler.EdgeSearch(1, CENTRE)
    edge.record(2.60e9, True, False, float("nan"))
    with pytest.raises(ngspice.SimulationError):
        edge.record(2.65e9, True, True, 2.65e9 / 4)


@pytest.mark.parametrize("side, centre", [(0, CENTRE), (1, float("nan")), (-1, -1.0)])
def test_search_rejects_bad_setup(side, centre):
    with pytest.raises(ValueError):
        prescaler.EdgeSearch(side, centre)


# ---------------------------------------------------------------- lock test

def square(frequency, stop, phase_step=0.0, step_at=None, samples=40):
    time = np.arange(0, stop, 1 / frequency / samples)
    phase = frequency * time + (phase_step * (time > step_at) if step_at is not None else 0)
    return time, 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * phase + 0.1))


def test_lock_test_on_known_waveforms():
    time, clk = square(2.4e9 / 4, 60e-9)
    flag, f_out = prescaler.lock_test(time, clk, 2.4e9, 20e-9, 0.9)
    assert flag and f_out == pytest.approx(600e6, rel=1e-3)
    # a quarter-cycle slip inside the window is a loss of lock
    time, clk = square(2.4e9 / 4, 60e-9, 0.25, 40e-9)
    flag, _ = prescaler.lock_test(time, clk, 2.4e9, 20e-9, 0.9)
    assert not flag
    # the right output at twice the injection is not locked
    time, clk = square(2.4e9 / 4, 60e-9)
    assert not prescaler.lock_test(time, clk, 4.8e9, 20e-9, 0.9)[0]


def test_lock_test_with_a_stalled_ring():
    time = np.linspace(0, 60e-9, 1000)
    flag, f_out = prescaler.lock_test(time, np.full(time.size, 0.9), 2.4e9, 20e-9, 0.9)
    assert not flag and math.isnan(f_out)


@pytest.mark.parametrize("lie", [+12e6, -12e6])
def test_short_probes_wrong_near_the_edge_do_not_trap_the_search(lie):
    # short probes move the edge by 12 MHz either way; full tests must still bracket it
    truth = adler(2.2e9, 2.6e9)
    shifted = adler(2.2e9, 2.6e9 + lie)

    def run(frequency, full):
        return truth(frequency, True) if full else shifted(frequency, False)
    edge = search(1, run)
    assert 2.6e9 - prescaler.RESOLUTION < edge.inside <= 2.6e9


# ---------------------------------------------------------------- short probes in the way

def test_false_short_lock_at_slow_125c_costs_one_full_test():
    # Close to the slow 125 C run. A short probe reads lock 0.4 MHz below the low edge, and the
    # full tests near it see one slip a window. Halving toward that probe used up the run's ten
    # full tests.
    low, high = 2.2362e9, 2.554e9
    edge = search(-1, slipping(low, high, 0.96), centre=SLOW_HOT)
    traps = [frequency for frequency, flag, full in edge.tests if not full and flag and frequency < low]
    assert len(traps) == 1
    assert full_tests(edge).count((traps[0], False)) == 1
    assert low <= edge.inside < low + prescaler.RESOLUTION
    assert edge.outside < low
    assert len(full_tests(edge)) <= 5

    high_edge = search(1, slipping(low, high, 0.96), centre=SLOW_HOT)
    assert high - prescaler.RESOLUTION < high_edge.inside <= high
    assert len(full_tests(high_edge)) <= 5


def test_false_short_unlock_inside_the_edge_costs_one_full_test():
    # Short probes read a settling ring up to 8 MHz inside the low edge as unlocked. The walk out
    # from the first lock must not halve its way toward such a probe.
    low = 2.2975e9
    edge = search(-1, slipping(low, 2.5975e9, 0.9, shrink=8e6), centre=SLOW_HOT)
    assert low <= edge.inside < low + prescaler.RESOLUTION
    assert len(full_tests(edge)) <= 5


@pytest.mark.parametrize("shrink", [-12e6, -8e6, 0.0, 8e6, 12e6])
@pytest.mark.parametrize("skew", [0.8, 0.95, 1.1])
@pytest.mark.parametrize("low, high", [(2.2362e9, 2.554e9), (2.15e9, 2.45e9), (2.28e9, 2.60e9)])
def test_search_closes_well_within_its_budget(low, high, skew, shrink):
    run = slipping(low, high, skew, shrink)
    for side, truth in ((-1, low), (1, high)):
        edge = search(side, run, centre=SLOW_HOT)
        assert min(edge.inside, edge.outside) <= truth <= max(edge.inside, edge.outside)
        assert abs(edge.outside - edge.inside) <= prescaler.RESOLUTION
        assert len(full_tests(edge)) <= 8


def test_no_short_probe_after_the_first_full_test():
    edge = search(-1, slipping(2.2362e9, 2.554e9, 0.96), centre=SLOW_HOT)
    first = [index for index, test in enumerate(edge.tests) if test[2]][0]
    assert all(full for _, _, full in edge.tests[first:])


# ---------------------------------------------------------------- estimates from few slips

def test_flat_beats_near_the_edge_keep_the_estimate_near():
    # The last two full misses of the slow 125 C run each held one slip, so their beats are flat
    # and the secant through them lands 36 MHz inside the edge. Adler's relation is kept instead.
    edge = prescaler.EdgeSearch(-1, 2.3634014e9)
    for frequency, beat in ((2.23312e9, 26.35e6), (2.23410e9, 26.00e6)):
        edge.record(frequency, True, False, (frequency + beat) / prescaler.RATIO)
    assert prescaler.secant_estimate((2.23410e9, 26.00e6), (2.23312e9, 26.35e6)) > 2.265e9
    assert edge.estimate == pytest.approx(prescaler.adler_edge(2.23410e9, 26.00e6, 2.3634014e9), rel=1e-12)
    assert edge.estimate == pytest.approx(2.23674e9, abs=10e3)


def test_secant_past_the_centre_is_not_taken():
    # two short probes of three slips each, whose secant meets zero beyond the centre
    edge = prescaler.EdgeSearch(-1, 2.38e9)
    for frequency, beat in ((2.06076e9, 120.0e6), (2.10069e9, 119.9999e6)):
        edge.record(frequency, False, False, (frequency + beat) / prescaler.RATIO)
    assert prescaler.secant_estimate((2.10069e9, 119.9999e6), (2.06076e9, 120.0e6)) > 2.38e9
    assert 2.10069e9 < edge.estimate < 2.38e9
    assert edge.estimate == pytest.approx(prescaler.adler_edge(2.10069e9, 119.9999e6, 2.38e9), rel=1e-12)


def test_adler_edge_matches_the_estimate_from_an_output():
    f_inj, f_out = CENTRE - 300e6, (CENTRE - 300e6 + 223.6e6) / prescaler.RATIO
    assert prescaler.adler_edge(f_inj, 223.6e6, CENTRE) == pytest.approx(
        prescaler.edge_estimate(f_inj, f_out, CENTRE), rel=1e-12)
    assert prescaler.adler_edge(f_inj, 300e6, CENTRE) is None
