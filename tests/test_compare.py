# ------------------------------------------------------------------
# test_compare.py: model agreement figure on known trajectories
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gomlock.compare import agreement, model_error_pct, start_state, transistor_start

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


# ---------------------------------------------------------------- start state of a transistor run

F_VCO  = 2.4e9
VOLTS  = [0.6, 0.9, 1.2]
FREQS  = [2.37e9, 2.40e9, 2.43e9]
GAIN   = 100e6


def transistor_run(near, zero, vco_offset, ripple=0.04):
    """Filter held near + lock and zero + lock, vctrl carrying the tank's ripple, and fb_clk edges
    from a VCO that runs vco_offset above the tuning curve. Lock is where that VCO makes F_VCO."""
    lock = 0.9 - vco_offset / GAIN
    time = np.arange(0, 200 * NS, 5e-12)
    vctrl = lock + near + ripple * np.sin(2 * np.pi * 2 * F_VCO * time)
    zero_node = np.full_like(time, lock + zero)
    made = np.interp(lock + near, VOLTS, FREQS) + vco_offset
    edges = np.arange(1, 200 * NS * made / 24) * 24 / made
    return time, vctrl, zero_node, edges


@pytest.mark.parametrize("near, zero, offset", [(15e-3, 5e-3, 0.6e6), (-8e-3, 3e-3, -0.6e6), (3e-3, -12e-3, 1.2e6)])
def test_start_state_known_answer(near, zero, offset):
    time, vctrl, zero_node, edges = transistor_run(near, zero, offset)
    found = start_state(time, vctrl, zero_node, edges, 100 * NS, VOLTS, FREQS, 24, F_VCO)
    assert found == pytest.approx((near, zero), abs=0.2e-3)


def test_start_state_takes_the_vco_offset_from_vctrl():
    """With the two nodes swapped the VCO seems 1 MHz fast at the held voltage, which moves the
    lock point 10 mV down."""
    time, vctrl, zero_node, edges = transistor_run(15e-3, 5e-3, 0.0)
    found = start_state(time, zero_node, vctrl, edges, 100 * NS, VOLTS, FREQS, 24, F_VCO)
    assert found == pytest.approx((15e-3, 25e-3), abs=0.2e-3)


@pytest.mark.parametrize("change", ["few_edges", "late", "early", "falling_curve", "nan", "short_zero"])
def test_start_state_bad_input_fails(change):
    time, vctrl, zero_node, edges = transistor_run(15e-3, 5e-3, 0.6e6)
    volts, freqs, at = VOLTS, FREQS, 100 * NS
    if change == "few_edges":
        edges = edges[:5]
    elif change == "late":
        at = 300 * NS
    elif change == "early":
        at = 0.1 * NS
    elif change == "falling_curve":
        freqs = FREQS[::-1]
    elif change == "nan":
        vctrl = np.where(time > 50 * NS, np.nan, vctrl)
    elif change == "short_zero":
        zero_node = zero_node[:-1]
    with pytest.raises(ValueError):
        start_state(time, vctrl, zero_node, edges, at, volts, freqs, 24, F_VCO)


@pytest.mark.parametrize("missing", ["transistor.txt", "phase_error.txt"])
def test_agreement_needs_each_file(tmp_path, missing):
    (tmp_path / "characterisation.json").write_text((Path(__file__).parent / "cases" / "model_typical.json").read_text())
    np.savetxt(tmp_path / "phase_error.txt", np.column_stack([TIMES, response()]))
    (tmp_path / "transistor.txt").write_text("time v(ref_clk)\n0 0\n1e-9 1.8\n")
    (tmp_path / missing).unlink()
    with pytest.raises((ValueError, RuntimeError), match=missing.split(".")[0]):
        agreement(tmp_path)


def test_transistor_start_reads_half_a_period_before_the_first_reference_edge():
    """vctrl falls 1 mV/ns until 60 ns and then holds. The first reference edge is at 50 ns, so the
    state is read over the 1.04 ns before 45 ns, where vctrl is 15.52 mV above lock on average."""
    time, _, zero_node, edges = transistor_run(0.0, 5e-3, 0.6e6)
    lock = 0.9 - 0.6e6 / GAIN
    vctrl = lock + np.where(time < 60 * NS, (60 * NS - time) * 1e6, 0.0) + 0.04 * np.sin(2 * np.pi * 2 * F_VCO * time)
    ref_clk = np.where((time > 50 * NS) & ((time - 50 * NS) % (10 * NS) < 5 * NS), 1.8, 0.0)
    fb_clk = np.zeros_like(time)
    for edge in edges:
        fb_clk[(time > edge) & (time < edge + 5 * NS)] = 1.8
    table = {"time": time, "v(ref_clk)": ref_clk, "v(fb_clk)": fb_clk, "v(vctrl)": vctrl, "v(xtop.xlf.z)": zero_node}
    char = {"vdd": 1.8, "tune_vctrl_v": VOLTS, "tune_freq_hz": FREQS, "n_div": 24}
    assert transistor_start(table, char, 100e6) == pytest.approx((15.52e-3, 5e-3), abs=0.2e-3)


def test_transistor_table_without_the_zero_node_fails():
    time, vctrl, zero_node, edges = transistor_run(15e-3, 5e-3, 0.0)
    table = {"time": time, "v(ref_clk)": vctrl, "v(fb_clk)": vctrl, "v(vctrl)": vctrl}
    with pytest.raises(ValueError):
        transistor_start(table, {"vdd": 1.8}, 100e6)
