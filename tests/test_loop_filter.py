# ------------------------------------------------------------------
# test_loop_filter.py: crossover and margin on known loops
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from gomlock.loop_filter import Filter, crossover, open_loop, spread, window

R1   = 5e3
C1   = 70e-12
N    = 24
ICP  = 440e-6


def second_order(margin_deg):
    """Filter with C2 = C3 = 0 and the kvco that puts the crossover where the margin is margin_deg."""
    tau = R1 * C1
    omega = math.tan(math.radians(margin_deg)) / tau
    gain = omega ** 2 * C1 / math.sqrt(1 + (omega * tau) ** 2)
    return Filter(R1, C1, 0.0, 0.0, 0.0), gain * N / ICP, omega / (2 * math.pi)


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("margin", [45.0, 60.0, 75.0])
def test_second_order_crossover_and_margin(margin):
    part, kvco, expected = second_order(margin)
    freq, phase = crossover(part, ICP, kvco, N)
    assert freq == pytest.approx(expected, rel=1e-4)
    assert phase == pytest.approx(margin, abs=0.01)


def test_delay_takes_phase_only():
    part, kvco, expected = second_order(60.0)
    delay = 5e-9
    freq, phase = crossover(part, ICP, kvco, N, delay)
    assert freq == pytest.approx(expected, rel=1e-4)
    assert phase == pytest.approx(60.0 - 360 * expected * delay, abs=0.01)


def test_third_order_at_the_optimum():
    # with R3 = 0, C2 and C3 add, and the margin peaks where omega = 1 / sqrt(tau_z tau_p)
    c2 = 7e-12
    tau_z = R1 * C1
    tau_p = R1 * C1 * c2 / (C1 + c2)
    omega = 1 / math.sqrt(tau_z * tau_p)
    gain = omega ** 2 * (C1 + c2) * math.sqrt(1 + (omega * tau_p) ** 2) / math.sqrt(1 + (omega * tau_z) ** 2)
    kvco = gain * N / ICP
    expected = math.degrees(math.atan(omega * tau_z) - math.atan(omega * tau_p))

    for part in (Filter(R1, C1, c2, 0.0, 0.0), Filter(R1, C1, 4e-12, 0.0, 3e-12)):
        freq, phase = crossover(part, ICP, kvco, N)
        assert freq == pytest.approx(omega / (2 * math.pi), rel=1e-4)
        assert phase == pytest.approx(expected, abs=0.01)


def test_r3_pole_costs_margin():
    part = Filter(R1, C1, 3.5e-12, 2e3, 1.57e-12)
    freq, phase = crossover(part, ICP, 150e6, N, 5e-9)
    assert freq == pytest.approx(2.0e6, rel=0.01)
    assert phase == pytest.approx(55.0, abs=0.5)
    assert phase < crossover(Filter(R1, C1, 3.5e-12 + 1.57e-12, 0.0, 0.0), ICP, 150e6, N, 5e-9)[1]


def test_gain_scales_with_icp_and_n():
    part = Filter(R1, C1, 3.5e-12, 2e3, 1.57e-12)
    low = crossover(part, ICP, 150e6, N)[0]
    high = crossover(part, 2 * ICP, 150e6, N)[0]
    assert high / low == pytest.approx(crossover(part, ICP, 150e6, N / 2)[0] / low, rel=1e-6)
    assert 1.5 < high / low < 2.0


def test_open_loop_falls_with_frequency():
    part = Filter(R1, C1, 3.5e-12, 2e3, 1.57e-12)
    magnitude = np.abs(open_loop(np.geomspace(1e4, 1e8, 50), part, ICP, 150e6, N))
    assert np.all(np.diff(magnitude) < 0)


# ---------------------------------------------------------------- spread and window

@pytest.mark.parametrize("kvcos", [[100e6, 200e6], [200e6, 100e6]])
def test_spread_takes_the_ends_in_either_order(kvcos):
    part = Filter(R1, C1, 3.5e-12, 2e3, 1.57e-12)
    low = crossover(part, ICP, 100e6, N)
    high = crossover(part, ICP, 200e6, N)
    found = spread(part, [ICP], kvcos, [N])
    assert found[0] == pytest.approx(low[0])
    assert found[1] == pytest.approx(high[0])
    assert found[2] == pytest.approx(min(low[1], high[1]))


def test_window_of_the_plan_filter():
    part = Filter(R1, C1, 3.5e-12, 2e3, 1.89e-12)
    low, high = window(part, ICP, N, delay=5e-9)
    assert low == pytest.approx(110e6, rel=0.02)
    assert high == pytest.approx(204e6, rel=0.02)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("field, value", [("r1", -5e3), ("c1", 0.0), ("c2", float("nan")), ("r3", "2k"), ("c3", None)])
def test_bad_filter_values_fail(field, value):
    values = dict(r1=R1, c1=C1, c2=3.5e-12, r3=2e3, c3=1e-12)
    values[field] = value
    with pytest.raises(ValueError):
        crossover(Filter(**values), ICP, 150e6, N)


@pytest.mark.parametrize("icp, kvco, n", [(0.0, 150e6, N), (ICP, -150e6, N), (ICP, 150e6, float("inf")), (ICP, None, N)])
def test_bad_loop_values_fail(icp, kvco, n):
    with pytest.raises(ValueError):
        crossover(Filter(R1, C1, 3.5e-12, 2e3, 1e-12), icp, kvco, n)


def test_not_a_filter_fails():
    with pytest.raises(ValueError):
        crossover((R1, C1, 3.5e-12, 2e3, 1e-12), ICP, 150e6, N)


def test_empty_spread_fails():
    with pytest.raises(ValueError):
        spread(Filter(R1, C1, 3.5e-12, 2e3, 1e-12), [ICP], [], [N])


def test_crossover_out_of_span_fails():
    with pytest.raises(ValueError):
        crossover(Filter(R1, C1, 3.5e-12, 2e3, 1e-12), 1e-15, 1.0, N)
