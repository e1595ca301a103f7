# ------------------------------------------------------------------
# test_prescaler_bench.py: beat, edge estimates and edge search
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from gomlock import measure, ngspice
from gomlock.benches import prescaler

# The six corner points of the extracted prescaler at typical, slow and fast, -40 and 125 C:
# the search centre (four times the free-running ring at that temperature), the centre of the
# lock range, its half widths and how far the beats far out depart from Adler's relation
POINTS = {
    "typical -40":  (2.4870e9, 2.5075e9, 442e6, 442e6, -0.2, 0.0),
    "typical 125":  (2.3535e9, 2.3583e9, 182e6, 182e6, -0.2, 0.0),
    "slow -40":     (2.4913e9, 2.4925e9, 499e6, 499e6, 0.0, 0.2),
    "slow 125":     (2.3922e9, 2.3910e9, 180e6, 180e6, 0.2, -0.2),
    "fast -40":     (2.4404e9, 2.4625e9, 376e6, 376e6, -0.2, 0.2),
    "fast 125":     (2.4129e9, 2.4220e9, 145e6, 145e6, 0.0, 0.0),
}


# ---------------------------------------------------------------- a ring by Adler's equation

def ring(f_inj, stop, middle, half, shape=0.0, phase=1.0, step=2e-12):
    """clk600 of a ring injection-locked by Adler's equation: locked within half of middle, and
    outside it a beat of sqrt(offset^2 - half^2), scaled far out by up to (1 + shape)."""
    offset = f_inj - middle
    if abs(offset) > half:
        stretch = 1 + shape * min(abs(offset) / half - 1, 1.0)
        offset = math.copysign(math.sqrt(half ** 2 + (offset ** 2 - half ** 2) * stretch), offset)
    pull, push = 2 * math.pi * offset, 2 * math.pi * half
    count = int(stop / step) + 1
    phases = np.empty(count)
    for index in range(count):
        phases[index] = phase
        k1 = pull - push * math.sin(phase)
        k2 = pull - push * math.sin(phase + step * k1 / 2)
        k3 = pull - push * math.sin(phase + step * k2 / 2)
        k4 = pull - push * math.sin(phase + step * k3)
        phase += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    time = np.arange(count) * step
    cycles = (f_inj * time - phases / (2 * math.pi)) / prescaler.RATIO
    return time, np.where(cycles % 1.0 < 0.5, 1.8, 0.0)


def bench(middle, low_half, high_half, low_shape=0.0, high_shape=0.0, liar=None):
    """A run function for the search. liar(frequency) may overturn a probe's verdict."""

    def run(frequency, full):
        low = frequency < middle
        settle = prescaler.LOCK_SETTLE if full else prescaler.PROBE_SETTLE
        window = prescaler.LOCK_WINDOW if full else prescaler.PROBE_WINDOW
        time, clk = ring(frequency, settle + window, middle, low_half if low else high_half,
                         low_shape if low else high_shape, phase=(frequency * 1e-6) % (2 * math.pi))
        flag, beat = prescaler.lock_test(time, clk, frequency, settle, 0.9)
        if not full and liar is not None and liar(frequency):
            return not flag, float("nan")
        return flag, beat
    return run


def search(side, run, centre):
    edge = prescaler.EdgeSearch(side, centre)
    while not edge.done():
        frequency, full = edge.next()
        flag, beat = run(frequency, full)
        edge.record(frequency, full, flag, beat)
    return edge


def counts(edge):
    full = edge.full_count()
    return len(edge.tests) - full, full


# ---------------------------------------------------------------- beat

def test_beat_of_a_steady_slip():
    # the output runs 40 MHz slow against a quarter of the injection, so the beat is 160 MHz
    f_inj = 2.4e9
    time = np.arange(0, 60e-9, 2e-12)
    clk = np.where((time * (f_inj - 160e6) / 4) % 1.0 < 0.5, 1.8, 0.0)
    assert prescaler.beat(time, clk, f_inj, 10e-9, 0.9) == pytest.approx(160e6, rel=2e-3)


@pytest.mark.parametrize("offset", [-230e6, 195e6, 420e6])
def test_beat_of_an_adler_ring_near_the_edge(offset):
    # Near an edge the slips come in bursts. Timing whole cycles reads Adler's beat, where the
    # mean output frequency over the window can read 10 to 20 % off.
    middle, half = 2.36e9, 182e6
    time, clk = ring(middle + offset, 55e-9, middle, half)
    expected = math.sqrt(offset ** 2 - half ** 2)
    assert prescaler.beat(time, clk, middle + offset, 15e-9, 0.9) == pytest.approx(expected, rel=0.01)


def test_beat_under_one_cycle_is_nan():
    middle, half = 2.36e9, 182e6
    time, clk = ring(middle - 183e6, 55e-9, middle, half)
    assert math.isnan(prescaler.beat(time, clk, middle - 183e6, 15e-9, 0.9))


def test_beat_of_a_stalled_ring_is_nan_and_garbled_input_fails():
    time = np.linspace(0, 60e-9, 1000)
    assert math.isnan(prescaler.beat(time, np.full(time.size, 0.9), 2.4e9, 20e-9, 0.9))
    clk = np.where((time * 6e8) % 1.0 < 0.5, 1.8, 0.0)
    clk[500] = np.nan
    with pytest.raises(ValueError):
        prescaler.beat(time, clk, 2.4e9, 20e-9, 0.9)


# ---------------------------------------------------------------- lock test

def square(frequency, stop, phase_step=0.0, step_at=None, samples=40):
    time = np.arange(0, stop, 1 / frequency / samples)
    phase = frequency * time + (phase_step * (time > step_at) if step_at is not None else 0)
    return time, 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * phase + 0.1))


def test_lock_test_on_known_waveforms():
    time, clk = square(2.4e9 / 4, 60e-9)
    flag, beat = prescaler.lock_test(time, clk, 2.4e9, 20e-9, 0.9)
    assert flag and math.isnan(beat)
    # a quarter-cycle slip inside the window is a loss of lock
    time, clk = square(2.4e9 / 4, 60e-9, 0.25, 40e-9)
    assert not prescaler.lock_test(time, clk, 2.4e9, 20e-9, 0.9)[0]
    # the right output at twice the injection is not locked
    time, clk = square(2.4e9 / 4, 60e-9)
    assert not prescaler.lock_test(time, clk, 4.8e9, 20e-9, 0.9)[0]


def test_lock_test_with_a_stalled_ring():
    time = np.linspace(0, 60e-9, 1000)
    flag, beat = prescaler.lock_test(time, np.full(time.size, 0.9), 2.4e9, 20e-9, 0.9)
    assert not flag and math.isnan(beat)


# ---------------------------------------------------------------- edge estimates

def test_adler_edge_known_answer():
    # half range 200 MHz about the centre: 300 MHz out beats at sqrt(300^2 - 200^2)
    centre = 2.38e9
    beat = math.sqrt(300e6 ** 2 - 200e6 ** 2)
    assert prescaler.adler_edge(centre + 300e6, beat, centre) == pytest.approx(centre + 200e6, rel=1e-9)
    assert prescaler.adler_edge(centre - 300e6, beat, centre) == pytest.approx(centre - 200e6, rel=1e-9)
    assert prescaler.adler_edge(centre + 100e6, 150e6, centre) is None


@pytest.mark.parametrize("values", [(float("nan"), 6e8, 2.38e9), (2.5e9, -1.0, 2.38e9), (2.5e9, 6e7, 0.0)])
def test_adler_edge_rejects_bad_input(values):
    with pytest.raises(ValueError):
        prescaler.adler_edge(*values)


@pytest.mark.parametrize("side", [-1, 1])
def test_fitted_edge_recovers_centre_and_half_range(side):
    middle, half = 2.41e9, 150e6
    points = [(middle + side * distance, math.sqrt(distance ** 2 - half ** 2)) for distance in (170e6, 240e6)]
    assert prescaler.fitted_edge(points[0], points[1], side) == pytest.approx(middle + side * half, rel=1e-9)
    assert prescaler.fitted_edge(points[1], points[0], side) == pytest.approx(middle + side * half, rel=1e-9)


def test_fitted_edge_on_beats_of_a_simulated_ring():
    # Beats of two unlocked full tests below the low edge of the extracted prescaler (typical,
    # 125 C), where full tests locked at 2177.09 MHz and not at 2174.75 MHz
    edge = prescaler.fitted_edge((2125.51e6, 132.65e6), (2167.74e6, 49.14e6), -1)
    assert 2174.75e6 < edge < 2177.09e6


def test_fitted_edge_without_a_range_is_none_and_garbled_input_fails():
    assert prescaler.fitted_edge((2.6e9, 50e6), (2.6e9, 60e6), 1) is None
    # beats that fall going outward admit no lock range
    assert prescaler.fitted_edge((2.6e9, 100e6), (2.7e9, 50e6), 1) is None
    with pytest.raises(ValueError):
        prescaler.fitted_edge((2.6e9, float("nan")), (2.63e9, 50e6), 1)


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("point", sorted(POINTS))
def test_search_brackets_both_edges_at_every_corner_point(point):
    centre, middle, low_half, high_half, low_shape, high_shape = POINTS[point]
    run = bench(middle, low_half, high_half, low_shape, high_shape)
    for side, half in ((-1, low_half), (1, high_half)):
        edge = search(side, run, centre)
        truth = middle + side * half
        assert abs(edge.outside - edge.inside) <= prescaler.RESOLUTION * (1 + 1e-9)
        # a ring just outside the edge slips slower than the window shows, so the bracket may
        # sit up to a resolution past Adler's edge
        assert min(edge.inside, edge.outside) - prescaler.RESOLUTION <= truth
        assert truth <= max(edge.inside, edge.outside) + prescaler.RESOLUTION
        probes, full = counts(edge)
        assert probes <= prescaler.SHORT_RUNS and full <= 5


def test_search_with_the_range_far_off_the_free_running_ring():
    # the lock range centred 4 % above four times the free-running ring, its low edge 47 MHz
    # from the search centre
    run = bench(2.454e9, 151e6, 151e6, -0.2, -0.2)
    for side, truth in ((-1, 2.303e9), (1, 2.605e9)):
        edge = search(side, run, 2.35e9)
        assert abs(edge.inside - truth) <= 2 * prescaler.RESOLUTION
        assert edge.full_count() <= 6


@pytest.mark.parametrize("lie", ["inside", "outside"])
def test_wrong_probes_do_not_trap_the_search(lie):
    # probes within 15 MHz of the edge read the opposite verdict with no beat
    centre, middle, low_half, high_half, _, _ = POINTS["slow 125"]
    edge_low = middle - low_half

    def liar(frequency):
        distance = edge_low - frequency
        return 0 < distance < 15e6 if lie == "outside" else 0 < -distance < 15e6
    edge = search(-1, bench(middle, low_half, high_half, liar=liar), centre)
    assert abs(edge.outside - edge.inside) <= prescaler.RESOLUTION * (1 + 1e-9)
    assert abs(edge.inside - edge_low) <= 2 * prescaler.RESOLUTION
    assert edge.full_count() <= 7


def test_search_extends_past_a_locked_first_probe():
    centre = 2.4e9
    run = bench(centre, 0.26 * centre, 0.26 * centre)
    edge = search(1, run, centre)
    assert edge.extensions == 1
    assert abs(edge.inside - 1.26 * centre) <= 2 * prescaler.RESOLUTION


def test_search_fails_when_still_locked_at_its_end():
    with pytest.raises(measure.RangeNotBounded):
        search(1, lambda frequency, full: (True, float("nan")), 2.4e9)


def test_search_fails_when_nothing_locks():
    with pytest.raises(ngspice.SimulationError):
        search(-1, lambda frequency, full: (False, float("nan")), 2.4e9)


def test_search_fails_on_a_verdict_against_the_bracket():
    edge = prescaler.EdgeSearch(1, 2.38e9)
    edge.record(2.60e9, True, False, float("nan"))
    with pytest.raises(ngspice.SimulationError):
        edge.record(2.65e9, True, True, float("nan"))
    edge = prescaler.EdgeSearch(-1, 2.38e9)
    edge.record(2.20e9, True, True, float("nan"))
    with pytest.raises(ngspice.SimulationError):
        edge.record(2.25e9, True, False, 30e6)


def test_bracketed_edge_takes_no_more_runs():
    edge = prescaler.EdgeSearch(1, 2.38e9)
    edge.record(2.540e9, True, True, float("nan"))
    edge.record(2.542e9, True, False, float("nan"))
    assert edge.done()
    with pytest.raises(ValueError):
        edge.next()


@pytest.mark.parametrize("side, centre", [(0, 2.38e9), (1, float("nan")), (-1, -1.0)])
def test_search_rejects_bad_setup(side, centre):
    with pytest.raises(ValueError):
        prescaler.EdgeSearch(side, centre)


def test_no_probe_after_the_first_full_test():
    centre, middle, low_half, high_half, low_shape, high_shape = POINTS["typical 125"]
    edge = search(-1, bench(middle, low_half, high_half, low_shape, high_shape), centre)
    first = [index for index, test in enumerate(edge.tests) if test[2]][0]
    assert all(full for _, _, full in edge.tests[first:])


# ---------------------------------------------------------------- trim

def test_rising_trim_passes_and_a_fold_fails():
    prescaler.check_rising({0: 534e6, 3: 598e6, 4: 611e6, 7: 681e6})
    with pytest.raises(ngspice.SimulationError, match="does not rise"):
        prescaler.check_rising({2: 590e6, 3: 598e6, 4: 596e6})
