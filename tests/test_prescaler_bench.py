# ------------------------------------------------------------------
# test_prescaler_bench.py: lock-edge search of the prescaler bench
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from gomlock import measure, ngspice
from gomlock.benches import prescaler

CENTRE = 2.38e9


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
    edge.stage = "full"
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
