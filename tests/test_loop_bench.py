# ------------------------------------------------------------------
# test_loop_bench.py: closed-run control and checks of the loop bench
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gomlock import ngspice
from gomlock.benches.loop import (GATES, OP_TOLERANCE, OP_VECTORS, PERIOD, PLACEHOLDER, POWER_SPAN, WIRE_VCTRL,
                                  closed_control, filter_level, gate_presets, operating_point, pairing, placed,
                                  start_check)
from gomlock.characterise import load

CHAR = load(Path(__file__).parent / "cases" / "characterisation_loop.json")
FILTER = CHAR["filter"]
NEAR = FILTER["c2_f"] + FILTER["c3_f"] + CHAR["vctrl_load_f"] + WIRE_VCTRL
C1 = FILTER["c1_f"]
PRESET = CHAR["vctrl_preset_v"]


# ---------------------------------------------------------------- edge pairing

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
    log = ("run_fb_start        =  3.769000e-09\nrun_hold = 1.392e-08\nrun_first           =  1.3770e-08\n"
           "run_cp = 1.727e-08\nrun_end = 3.278e-07\n")
    assert placed(log) == pytest.approx((3.769e-09, 1.377e-08, 1.727e-08, 3.278e-07))


@pytest.mark.parametrize("log", ["run_fb_start = 3.7e-09\nrun_first = 1.377e-08\nrun_cp = 1.727e-08\n",
                                 "run_fb_start = 3.7e-09\nrun_first = 1.377e-08\nrun_cp = garbled\nrun_end = 3.3e-07\n",
                                 "Index   time   run_hold   run_cp   run_end\n0   4.2e-08   5.1e-08   5.4e-08   3.6e-07\n",
                                 ""])
def test_placed_missing_time(log):
    with pytest.raises(ngspice.SimulationError):
        placed(log)


@pytest.mark.parametrize("start, first", [(12e-9, 22e-9), (3.7e-9, 9e-9), (-1e-9, 13e-9)])
def test_placed_edges_against_the_hold(start, first):
    # the first edge must come before the sources' hold and the stepped one after it
    log = f"run_fb_start = {start}\nrun_first = {first}\nrun_cp = {first + 3.5e-9}\nrun_end = {first + 312e-9}\n"
    with pytest.raises(ngspice.SimulationError):
        placed(log)


def test_closed_control_places_the_second_edge():
    control = closed_control({"vdd": 1.8}, CHAR, 312e-9, 8.33e-12)
    assert control[0] == "stop when v(fb_clk) < 0.9"
    assert control[1].startswith("tran 8.33e-12 ")
    moves = [line for line in control if line.startswith("alter")]
    assert moves == ["alter @vref[pulse] = [ 0 1.8 $&run_hold 1e-10 1e-10 4.9e-09 1e-08 ]",
                     "alter @vcp_en[pulse] = [ 0 1.8 $&run_hold 1e-10 1e-10 1 2 ]",
                     "alter @vref[pulse] = [ 0 1.8 $&run_ref 1e-10 1e-10 4.9e-09 1e-08 ]",
                     "alter @vcp_en[pulse] = [ 0 1.8 $&run_cp 1e-10 1e-10 1 2 ]"]
    hold = [line for line in control if line.startswith("let run_hold")][0]
    assert float(hold.split("+")[1]) == pytest.approx(PERIOD + PLACEHOLDER)
    assert control.index(moves[0]) > control.index("meas tran run_fb_start when v(fb_clk)=0.9 rise=last")
    assert control.index(moves[2]) > control.index("meas tran run_first when v(fb_clk)=0.9 rise=last")
    lead = [line for line in control if line.startswith("let run_ref")][0]
    assert float(lead.split("+")[1]) == pytest.approx(0.5e-9 - CHAR["delay_ref_s"] - 50e-12)
    assert control[-1] == "resume"


# ---------------------------------------------------------------- start and filter

def tank_table(swing, stop=40e-9):
    time = np.arange(0, stop, 1 / 2.4e9 / 40)
    wave = np.sin(2 * np.pi * 2.4e9 * time)
    return {"time": time, "v(xtop.tank_p)": 0.9 + swing / 2 * wave, "v(xtop.tank_n)": 0.9 - swing / 2 * wave}


def test_start_check_reads_the_swing():
    fb = np.array([3.8e-9, 13.8e-9])
    assert start_check(tank_table(1.1), fb, 14.1e-9) == pytest.approx(1.1, rel=1e-3)


def test_start_check_no_swing():
    with pytest.raises(ngspice.SimulationError):
        start_check(tank_table(0.1), np.array([3.8e-9, 13.8e-9]), 14.1e-9)


def test_start_check_reference_before_the_first_edge():
    with pytest.raises(ngspice.SimulationError):
        start_check(tank_table(1.1), np.array([13.8e-9]), 13.8e-9)


def filter_table(near, zero, ripple=0.0):
    time = np.arange(0, 60e-9, 5e-12)
    wave = ripple * np.sin(2 * np.pi * 4.8e9 * time)
    return {"time": time, "v(xtop.cp_out)": near + 0 * time, "v(vctrl)": near + wave, "v(xtop.xlf.z)": zero + 0 * time}


@pytest.mark.parametrize("ripple", [0.0, 0.041])
def test_filter_level_weights_each_node_by_its_capacitance(ripple):
    level, total = filter_level(CHAR, filter_table(PRESET + 0.05, PRESET - 0.01, ripple), [10e-9, 30e-9])
    assert total == pytest.approx(NEAR + C1)
    assert level == pytest.approx([PRESET + (0.05 * NEAR - 0.01 * C1) / (NEAR + C1)] * 2, abs=2e-5)


def test_filter_level_keeps_the_charge_shared_through_r1():
    table = filter_table(PRESET, PRESET)
    tau = FILTER["r1_ohm"] * NEAR * C1 / (NEAR + C1)
    spread = 0.08 * np.exp(-table["time"] / tau)
    for name in ("v(xtop.cp_out)", "v(vctrl)"):
        table[name] = PRESET + spread * C1 / (NEAR + C1)
    table["v(xtop.xlf.z)"] = PRESET - spread * NEAR / (NEAR + C1)
    level, _ = filter_level(CHAR, table, [0.0, 20e-9, 40e-9])
    assert level == pytest.approx([PRESET] * 3, abs=1e-9)


def test_filter_level_missing_node():
    table = filter_table(PRESET, PRESET)
    del table["v(xtop.xlf.z)"]
    with pytest.raises(ngspice.SimulationError):
        filter_level(CHAR, table, [10e-9])


def test_filter_level_past_the_run():
    with pytest.raises(ngspice.SimulationError):
        filter_level(CHAR, filter_table(PRESET, PRESET), [59.99e-9])


# ---------------------------------------------------------------- operating point

def op_table(offsets=None):
    time = np.arange(0, 400e-9, 50e-12)
    table = {"time": time}
    for index, vector in enumerate(OP_VECTORS):
        table[vector] = 0.3 + 0.05 * index + 0 * time
    for vector, offset in (offsets or {}).items():
        table[vector] = table[vector] + offset * np.exp(-time / 20e-9)
    return table


def test_operating_point_settled():
    found = operating_point(op_table({"v(xtop.xpsc.vctrl)": 0.012}))
    assert set(found) == set(OP_VECTORS)
    assert found["v(xtop.xpsc.vctrl)"] == pytest.approx(0.012, abs=1e-6)
    assert found["v(xtop.xbias.pgate)"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("vector", ["v(xtop.xvco.en_b)", "v(xtop.xpsc.vctrl)", "v(xtop.xcp.dummy)"])
def test_operating_point_in_a_wrong_state(vector):
    with pytest.raises(ngspice.SimulationError, match=vector.replace("(", r"\(").replace(")", r"\)")):
        operating_point(op_table({vector: 3 * OP_TOLERANCE}))


def test_operating_point_missing_node():
    table = op_table()
    del table["v(xtop.xbias.kick)"]
    with pytest.raises(ngspice.SimulationError):
        operating_point(table)


def test_operating_point_run_too_short():
    table = {name: values[: int(POWER_SPAN / 50e-12)] for name, values in op_table().items()}
    with pytest.raises(ValueError):
        operating_point(table)


# ---------------------------------------------------------------- varactor gate presets

def gate_table(shifts):
    """A gate run: the tank from 0.1 ns and each gate dipping by its shift as the swing builds."""
    period = 1 / 2.4e9
    time = np.arange(0, 7e-9, period / 60)
    wave = np.sin(2 * np.pi * (time - 0.1e-9) / period) * np.clip(time / 0.3e-9, 0, 1)
    table = {"time": time, "v(tank_p)": 0.9 + 0.5 * wave, "v(tank_n)": 0.9 - 0.5 * wave}
    build = np.clip(time / 2.5e-9, 0, 1) * np.exp(-np.clip(time - 2.5e-9, 0, None) / 12e-9)
    for index, gate in enumerate(GATES):
        table[f"v(xvco.{gate})"] = 0.4 + 0.5 * (index // 2) + shifts[index] * build + 0.25 * wave
    return table


def test_gate_presets_set_each_gate_against_its_shift():
    shifts = [-0.090, -0.084, -0.095, -0.088, -0.081, -0.076]
    presets = gate_presets(gate_table(shifts))
    assert list(presets) == [f"xtop.xvco.{gate}" for gate in GATES]
    expected = [0.4 + 0.5 * (index // 2) - shift for index, shift in enumerate(shifts)]
    assert list(presets.values()) == pytest.approx(expected, abs=4e-3)


def test_gate_presets_missing_gate():
    table = gate_table([-0.09] * 6)
    del table["v(xvco.vg2n)"]
    with pytest.raises(ngspice.SimulationError):
        gate_presets(table)


def test_gate_presets_shift_still_growing():
    table = gate_table([0.0] * 6)
    table["v(xvco.vg0p)"] = table["v(xvco.vg0p)"] - 0.09 * table["time"] / 7e-9
    with pytest.raises(ngspice.SimulationError):
        gate_presets(table)


# ---------------------------------------------------------------- main

def test_main_runs_each_stage_in_turn(monkeypatch, tmp_path, capsys):
    from gomlock.benches import loop
    order = []
    monkeypatch.setattr(loop.ngspice, "context", lambda: {"netlist": "cells.spice", "folder": tmp_path})
    monkeypatch.setattr(loop.ngspice, "extracted", lambda netlist, cell: 1)
    monkeypatch.setattr(loop.characterise, "characterise", lambda ctx: order.append("characterisation") or CHAR)
    monkeypatch.setattr(loop, "settling_run", lambda ctx, char: order.append("settling") or {"lock_error_ps": 39.4})
    figures = {"count_error_cycles": 0, "power_mw": 20.19}
    monkeypatch.setattr(loop, "transistor_run", lambda ctx, char: order.append("transistor") or (figures, None, None))
    monkeypatch.setattr(loop, "model_agreement", lambda ctx: order.append("model") or (9.7, (-0.0175, 0.0008)))
    assert loop.main() == 0
    assert order == ["characterisation", "settling", "transistor", "model"]
    printed = capsys.readouterr().out
    for name in ("lock_error_ps", "count_error_cycles", "model_error_pct", "cpu_characterisation_min",
                 "cpu_settling_min", "cpu_transistor_min", "cpu_model_min", "cpu_total_min"):
        assert f"\n{name} = " in printed


def test_main_fails_when_the_model_fails(monkeypatch, tmp_path):
    from gomlock.benches import loop
    monkeypatch.setattr(loop.ngspice, "context", lambda: {"netlist": "cells.spice", "folder": tmp_path})
    monkeypatch.setattr(loop.ngspice, "extracted", lambda netlist, cell: 1)
    monkeypatch.setattr(loop.characterise, "characterise", lambda ctx: CHAR)
    monkeypatch.setattr(loop, "settling_run", lambda ctx, char: {})
    monkeypatch.setattr(loop, "transistor_run", lambda ctx, char: ({"power_mw": 20.19}, None, None))

    def broken(ctx):
        raise RuntimeError("no model")
    monkeypatch.setattr(loop, "model_agreement", broken)
    assert loop.main() == 1
