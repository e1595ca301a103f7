# ------------------------------------------------------------------
# test_loop_bench.py: start charge and edge pairing of the loop bench
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gomlock import ngspice
from gomlock.benches.loop import (PERIOD, START_CHECK, START_MIN, WIRE_VCTRL, closed_control, filter_drift, pairing,
                                  placed, start_charge, start_check)
from gomlock.characterise import load

CHAR = load(Path(__file__).parent / "cases" / "characterisation_loop.json")
NEAR = CHAR["filter"]["c2_f"] + CHAR["filter"]["c3_f"] + CHAR["vctrl_load_f"] + WIRE_VCTRL
C1 = CHAR["filter"]["c1_f"]
PRESET = CHAR["vctrl_preset_v"]


R1 = CHAR["filter"]["r1_ohm"]


def end_state(vctrl, z, ripple=0.0):
    """The last 2 ns of a charge run, with the tank's ripple at twice 2.4 GHz riding on vctrl."""
    time = np.linspace(48e-9, 50e-9, 4001)
    wave = ripple * np.sin(2 * np.pi * 4.8e9 * time + 0.7)
    return {"time": time, "v(vctrl)": vctrl + wave, "v(xtop.xlf.z)": np.full_like(time, z)}


@pytest.mark.parametrize("vctrl, z", [(PRESET + 0.04, PRESET + 0.002), (PRESET - 0.01, PRESET + 0.003)])
@pytest.mark.parametrize("ripple", [0.0, 0.042])
def test_filter_drift(vctrl, z, ripple):
    near, zero = filter_drift(CHAR, end_state(vctrl, z, ripple))
    assert near == pytest.approx(vctrl - PRESET, abs=2e-5)
    assert zero == pytest.approx(z - PRESET, abs=1e-9)


def test_filter_drift_needs_samples():
    state = end_state(PRESET, PRESET)
    short = {name: values[::2000] for name, values in state.items()}
    with pytest.raises(ngspice.SimulationError):
        filter_drift(CHAR, short)


def shared(start, at, steps=20000):
    """vctrl and C1 after at seconds of charge sharing through R1, from start, by small steps."""
    near, zero = start["vctrl"], start["xtop.xlf.z"]
    step = at / steps
    for _ in range(steps):
        current = (near - zero) / R1
        near, zero = near - current * step / NEAR, zero + current * step / C1
    return near, zero


@pytest.mark.parametrize("drift", [(-0.020, 0.002), (0.015, -0.004), (0.0, 0.006)])
@pytest.mark.parametrize("at", [25e-9, 52e-9])
def test_start_charge_lands_on_the_preset(drift, at):
    start = start_charge(CHAR, drift, at)
    assert start["vctrl"] == start["xtop.cp_out"]
    near, zero = shared(start, at)
    assert near + drift[0] == pytest.approx(PRESET, abs=2e-5)
    assert zero + drift[1] == pytest.approx(PRESET, abs=2e-5)


def test_start_charge_keeps_the_charge():
    drift = (-0.020, 0.002)
    start = start_charge(CHAR, drift, 52e-9)
    moved = NEAR * (start["vctrl"] - PRESET) + C1 * (start["xtop.xlf.z"] - PRESET)
    assert moved == pytest.approx(-(NEAR * drift[0] + C1 * drift[1]), rel=1e-6)
    assert start["vctrl"] > PRESET > start["xtop.xlf.z"]


def test_start_charge_without_drift():
    assert list(start_charge(CHAR).values()) == pytest.approx([PRESET] * 3)


@pytest.mark.parametrize("drift, at", [((float("nan"), 0.0), 50e-9), ((0.01, 0.0), -1e-9), (("garbled", 0.0), 50e-9)])
def test_start_charge_bad_drift(drift, at):
    with pytest.raises((ngspice.SimulationError, ValueError)):
        start_charge(CHAR, drift, at)


def test_pairing_after_a_slip():
    ref = 10e-9 * np.arange(1, 12)
    fb = ref - 0.3e-9
    fb = np.concatenate([[4e-9], fb[2:]])
    start, errors = pairing(ref, fb)
    assert start == 2
    assert np.allclose(errors, -0.3e-9)


def test_pairing_never():
    ref = 10e-9 * np.arange(1, 6)
    with pytest.raises(ngspice.SimulationError):
        pairing(ref, np.array([0.1e-9]))


# ---------------------------------------------------------------- closed run


def test_placed_reads_printed_times():
    log = "run_fb_last         =  4.109000e-08\nrun_first = 4.82e-08\nrun_cp = 5.17e-08\nrun_end = 3.60e-07\n"
    assert placed(log) == pytest.approx((4.82e-08, 5.17e-08, 3.60e-07))


@pytest.mark.parametrize("log", ["run_first = 4.82e-08\nrun_cp = 5.17e-08\n",
                                 "run_first = 4.82e-08\nrun_cp = garbled\nrun_end = 3.6e-07\n",
                                 "Index   time   run_hold   run_cp   run_end\n0   4.2e-08   5.1e-08   5.4e-08   3.6e-07\n", ""])
def test_placed_missing_time(log):
    with pytest.raises(ngspice.SimulationError):
        placed(log)


def test_closed_control_moves_both_edges_after_the_check():
    control = closed_control({"vdd": 1.8}, CHAR, 312e-9, 8.33e-12)
    assert control[0] == f"stop when time > {START_CHECK:.6g}"
    assert control[1].startswith("tran 8.33e-12 ")
    moves = [line for line in control if line.startswith("alter")]
    assert moves == ["alter @vref[pulse] = [ 0 1.8 $&run_hold 1e-10 1e-10 4.9e-09 1e-08 ]",
                     "alter @vcp_en[pulse] = [ 0 1.8 $&run_hold 1e-10 1e-10 1 2 ]",
                     "alter @vref[pulse] = [ 0 1.8 $&run_ref 1e-10 1e-10 4.9e-09 1e-08 ]",
                     "alter @vcp_en[pulse] = [ 0 1.8 $&run_cp 1e-10 1e-10 1 2 ]"]
    assert control.index(moves[2]) > control.index("meas tran run_first when v(fb_clk)=0.9 rise=last")
    lead = [line for line in control if line.startswith("let run_ref")][0]
    assert float(lead.split("+")[1]) == pytest.approx(0.5e-9 - CHAR["delay_ref_s"] - 50e-12)
    assert control[-1] == "resume"


def locked_start(counts, first_ref, first_fb=START_MIN - 4e-9):
    """Tank at 2.4 GHz with feedback edges from first_fb, every count of its cycles."""
    tank_period = PERIOD / 24
    time = np.arange(0, first_ref + 30e-9, tank_period / 40)
    tank = np.sin(2 * np.pi * time / tank_period + 0.3)
    fb = [first_fb]
    for count in counts:
        fb.append(fb[-1] + count * tank_period)
    table = {"time": time, "v(xtop.tank_p)": 0.9 + 0.5 * tank, "v(xtop.tank_n)": 0.9 - 0.5 * tank}
    return table, np.array(fb)


def test_start_check_counts_up_to_the_reference():
    table, fb = locked_start([26, 24, 24, 24, 25], START_MIN + 30e-9)
    assert start_check({}, table, fb, START_MIN + 30e-9) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("counts", [[24, 23, 24], [25, 24, 24]])
def test_start_check_miscount(counts):
    table, fb = locked_start(counts, START_MIN + 27e-9, START_MIN + 1e-9)
    with pytest.raises(ngspice.SimulationError):
        start_check({}, table, fb, START_MIN + 27e-9)


def test_start_check_no_swing():
    table, fb = locked_start([24, 24, 24], START_MIN + 27e-9)
    table["v(xtop.tank_p)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(ngspice.SimulationError):
        start_check({}, table, fb, START_MIN + 27e-9)
