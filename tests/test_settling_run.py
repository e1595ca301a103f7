# ------------------------------------------------------------------
# test_settling_run.py: phase-domain VCO model and settling deck
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gomlock import characterise, ngspice
from gomlock import measure
from gomlock.benches.loop import (CHECK_VECTORS, EDGE_TOLERANCE, FB_FIRST, N_DIV, PERIOD, SETTLE_EVERY, SETTLE_FIRST,
                                  SETTLE_LIMIT, STEP, TMAX_SETTLE, PausedRun, capacitor_nodes, fb_edge_error, fb_ramp,
                                  idle_start, model_edges, node_drift, settle_loop, settling_deck, settling_errors,
                                  started_nodes)
from gomlock.characterise import load

ROOT = Path(__file__).resolve().parent.parent
CHAR = load(ROOT / "tests" / "cases" / "characterisation_loop.json")
VDD  = 1.8
NS   = 1e-9
PS   = 1e-12


def context(folder):
    return {"header": Path("header.spice"), "netlist": Path("cells.spice"), "folder": Path(folder),
            "corner": "typical", "vdd": VDD, "root": ROOT}


# ---------------------------------------------------------------- model phase, synthetic

def clock_table(lead, end=200 * NS, step=5 * PS, char=CHAR):
    """What the model writes with a constant lead: slip falls by lead ns each ns, and fb_clk follows
    the model's own ramp, sampled every step."""
    time = np.arange(0, end, step)
    slip = -lead * 1e9 * time
    ramp = fb_ramp(char) * (1 + lead)
    place = 1e9 * (time - FB_FIRST) - slip - 1e9 * char["delay_fb_s"] * lead
    phase = np.mod(place, 1e9 * PERIOD)
    level = np.clip(np.minimum(phase / (1e9 * ramp), (1e9 * (PERIOD / 2 + ramp) - phase) / (1e9 * ramp)), 0, 1)
    level[place < 0] = 0
    return {"time": time, "v(fb_clk)": VDD * level, "v(xvco.slip)": slip, "v(xvco.lead)": np.full_like(time, lead)}


@pytest.mark.parametrize("lead", [0.0, 2e-3, -5e-3])
def test_model_edges_with_constant_lead(lead):
    edges = model_edges(clock_table(lead), CHAR)

    # the divided clock runs (1 + lead) times fast, from the first edge's half-swing point
    first = (FB_FIRST + CHAR["delay_fb_s"] * lead + fb_ramp(CHAR) * (1 + lead) / 2) / (1 + lead)
    expected = first + np.arange(edges.size) * PERIOD / (1 + lead)
    assert edges.size >= 19
    assert edges == pytest.approx(expected, abs=1e-3 * PS)


@pytest.mark.parametrize("lead", [0.0, 3e-3])
def test_edges_read_on_the_model_phase(lead):
    assert fb_edge_error(clock_table(lead), CHAR, VDD) < 1e-3 * PS


def test_edges_stepped_over_fail():
    # steps longer than the ramp cut its corners, which moves the half-swing crossing
    coarse = clock_table(1e-3, step=0.23 * NS)
    assert fb_edge_error(coarse, CHAR, VDD) > EDGE_TOLERANCE


def test_missing_edge_fails():
    table = clock_table(0.0)
    late = table["time"] > 100 * NS
    table["v(fb_clk)"] = np.where(late & (table["time"] < 112 * NS), 0.0, table["v(fb_clk)"])
    with pytest.raises(ngspice.SimulationError):
        fb_edge_error(table, CHAR, VDD)


@pytest.mark.parametrize("column", ["v(xvco.slip)", "v(xvco.lead)"])
def test_missing_phase_column_fails(column):
    table = clock_table(0.0)
    del table[column]
    with pytest.raises(ngspice.SimulationError):
        fb_edge_error(table, CHAR, VDD)


# ---------------------------------------------------------------- phase errors

def square(time, edges, width=5 * NS, rise=0.1 * NS):
    level = np.zeros_like(time)
    for edge in edges:
        level = np.maximum(level, np.clip((time - edge) / rise + 0.5, 0, 1) * np.clip((edge + width - time) / rise + 0.5, 0, 1))
    return VDD * level


def test_settling_errors_known_offset():
    time = np.arange(0, 400 * NS, 10 * PS)
    ref = 15.3 * NS + PERIOD * np.arange(39)
    table = {"time": time, "v(ref_clk)": square(time, ref), "v(fb_clk)": square(time, ref - 32 * PS)}
    edges, first, errors = settling_errors({"vdd": VDD}, table)
    assert first == 0
    assert edges[0] == pytest.approx(15.3 * NS, abs=0.01 * PS)
    assert errors.size == 38
    assert errors == pytest.approx(np.full(errors.size, -32 * PS), abs=0.01 * PS)


def test_settling_errors_too_short():
    time = np.arange(0, 150 * NS, 10 * PS)
    ref = 15.3 * NS + PERIOD * np.arange(13)
    table = {"time": time, "v(ref_clk)": square(time, ref), "v(fb_clk)": square(time, ref)}
    with pytest.raises(ngspice.SimulationError):
        settling_errors({"vdd": VDD}, table)


def test_settling_errors_missing_clock():
    time = np.arange(0, 400 * NS, 10 * PS)
    with pytest.raises(ngspice.SimulationError):
        settling_errors({"vdd": VDD}, {"time": time, "v(ref_clk)": square(time, [15.3 * NS])})


# ---------------------------------------------------------------- start of the run

@pytest.mark.parametrize("up, down, idle", [(0.0, 0.0, True), (1.8, 0.0, False), (0.0, 1.2, False)])
def test_idle_start(up, down, idle):
    time = np.arange(0, 10 * NS, 10 * PS)
    table = {"time": time, "v(up)": np.where(time < 5 * NS, up, 0.0), "v(dn)": np.where(time < 5 * NS, down, 0.0)}
    if idle:
        assert idle_start(table, VDD) == (up, down)
    else:
        with pytest.raises(ngspice.SimulationError):
            idle_start(table, VDD)


def test_node_drift_known_answer():
    time = np.arange(0, 2000 * NS, 1 * NS)
    table = {"time": time, "v(vctrl)": 0.98 + 4e-3 * (1 - np.exp(-time / (300 * NS))),
             "v(xcp.dummy)": np.full_like(time, 0.97)}
    drift = node_drift(table, ["vctrl", "xcp.dummy"], 200 * NS)
    assert drift["vctrl"] == pytest.approx(4e-3, abs=2e-5)
    assert drift["xcp.dummy"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ngspice.SimulationError):
        node_drift(table, ["xbias.filtered"], 200 * NS)


CELLS = """* two cells
.subckt cp up upb dn dnb out hold cp_en icp[1] icp[0] iref vdd vss
XC1 gp dummy sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
XC3 dummy vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XM1 vbn iref nr vss sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1
+ mult=2 m=2
XMcap vdd
+ rep_amp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=10 nf=1 m=1
Chold out vss 1p
Cfilt vbp_f vbp 200f
x6 up en vss vss vdd vdd upg1 sky130_fd_sc_hd__einvp_2
.ends
.subckt bias bias_en iref_cp iref_vco iref_div iref_psc vdd vss
XR1 d1 dtop vss sky130_fd_pr__res_high_po W=0.35 L=100 mult=1 m=1
.ends
"""


def test_capacitor_nodes_found_by_their_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    assert capacitor_nodes(netlist, "cp") == ["gp", "dummy", "rep_amp", "vbp_f", "vbp"]
    assert capacitor_nodes(netlist, "bias") == []
    assert started_nodes(netlist) == ["xcp.gp", "xcp.dummy", "xcp.rep_amp", "xcp.vbp_f", "xcp.vbp"]


def test_capacitor_nodes_of_the_pump():
    netlist = ROOT / "build" / "netlist" / "cp.spice"
    if not netlist.exists():
        pytest.skip("netlists not built (make netlists)")
    assert {"gp", "gn", "dummy"} <= set(capacitor_nodes(netlist, "cp"))


@pytest.mark.parametrize("body", [CELLS.replace(".subckt bias", ".subckt other"), CELLS.replace(".ends\n.subckt bias", ".subckt bias")[:-6]])
def test_capacitor_nodes_missing_cell(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(body)
    with pytest.raises(ngspice.SimulationError):
        capacitor_nodes(netlist, "bias")


# ---------------------------------------------------------------- pauses

class Paused:
    """Stands for the paused ngspice run: each pause makes errors up to the time it was paused at."""

    def __init__(self, trace):
        self.trace, self.sent, self.at = trace, [], None

    def send(self, *commands):
        self.sent.append(commands)
        stop = next(command for command in commands if command.startswith("stop when v(clock) > "))
        self.at = float(stop.split()[-1])
        return ""

    def read(self, path):
        return self.trace[:int(round((self.at - 3.5 * NS) / PERIOD))]


def test_settle_loop_pauses_until_settled(tmp_path):
    # R34's fast corner settles at the sixth pause, 300 cycles
    time = PERIOD * np.arange(1, SETTLE_LIMIT + 1)
    ratio = 0.7 / 1.1
    trace = (-49.4 - 0.7 * ratio / (1 - ratio) + 1.225 * ratio ** ((time - 2e-6) / 0.2e-6)) * PS
    run = Paused(trace)
    cycles, state, failure = settle_loop(run, tmp_path / "check.txt", lambda count: 3.5 * NS + count * PERIOD, run.read)
    assert (cycles, failure) == (300, None)
    assert 50.4 * PS < state["lock_error"] < 51.2 * PS
    assert len(run.sent) == 6
    assert run.sent[0][1].startswith("tran ") and run.sent[0][2].endswith(" ".join(CHECK_VECTORS))
    assert all(sent[:3] == ("delete all", sent[1], "resume") for sent in run.sent[1:])
    assert [float(sent[0 if index == 0 else 1].split()[-1]) for index, sent in enumerate(run.sent)] == \
        pytest.approx([3.5 * NS + count * PERIOD for count in (200, 220, 240, 260, 280, 300)])


def test_settle_loop_fails_at_its_limit(tmp_path):
    time = PERIOD * np.arange(1, SETTLE_LIMIT + 1)
    run = Paused((-30 + 13 * np.exp(-(time - 2e-6) / 5e-6)) * PS)
    cycles, state, failure = settle_loop(run, tmp_path / "check.txt", lambda count: 3.5 * NS + count * PERIOD, run.read)
    assert cycles == SETTLE_LIMIT
    assert len(run.sent) == (SETTLE_LIMIT - SETTLE_FIRST) // SETTLE_EVERY + 1
    assert "not settled after 460 reference cycles" in failure
    assert not state["settled"] and state["remainder"] < -5 * PS


# ---------------------------------------------------------------- deck

def test_vco_mirror_load_is_a_pfet_diode_to_vdd():
    name, drain, gate, source, bulk, model = characterise.pmos_diode_load("iref_vco", "vcoin").split()[:6]
    assert (name, drain, gate, source, bulk) == ("xvcoin", "iref_vco", "iref_vco", "vdd", "vdd")
    assert model == "sky130_fd_pr__pfet_01v8"


def test_settling_deck(tmp_path):
    ctx = context(tmp_path)
    lines, first_ref = settling_deck(ctx, CHAR)
    deck = "\n".join(lines)
    loads = [line for line in lines if line.split()[1:3] == ["iref_vco", "iref_vco"]]
    assert loads == [characterise.pmos_diode_load("iref_vco", "vcoin")]
    assert first_ref == pytest.approx(FB_FIRST + fb_ramp(CHAR) / 2 + STEP)
    assert f"first={FB_FIRST:.6g}" in deck
    assert "fnom=2.4e+09" in deck

    # pump enabled from the operating point, detector steered idle
    assert "xcp   up upb dn dnb cp_out off on off on iref_cp vdd 0 cp" in lines
    assert not any(line.startswith("vcp_en") for line in lines)
    assert ".nodeset v(up)=0 v(dn)=0 v(upb)=1.8 v(dnb)=1.8" in lines

    # every wire load of the top cell on the deck's nets
    wires = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cw_")}
    assert wires["upb"] == wires["up"] and wires["dnb"] == wires["dn"]
    assert {"fb_clk", "cp_out", "vctrl", "iref_cp", "iref_vco", "iref_div", "iref_psc"} <= set(wires)


def test_settling_limits_hold_the_budget():
    # 460 cycles at 1.31 CPU-minutes a us, the dearest corner, is 6.0 minutes
    assert SETTLE_FIRST * PERIOD == pytest.approx(2e-6)
    assert SETTLE_LIMIT * PERIOD * 1.31e6 <= 6.05
    assert (SETTLE_LIMIT - SETTLE_FIRST) % SETTLE_EVERY == 0


# ---------------------------------------------------------------- model in ngspice

def exact_edges(time, vctrl, char, count):
    """Rising half-swing times from the tuning curve integrated on a 0.1 ps grid."""
    grid = np.arange(0, time[-1], 0.1 * PS)
    volts, freqs = np.array(char["tune_vctrl_v"]), np.array(char["tune_freq_hz"])
    rate = np.interp(np.interp(grid, time, vctrl), volts, freqs) / N_DIV
    phase = np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(grid))])

    # the edge k belongs to the phase one divider delay earlier
    delay = char["delay_fb_s"]
    start = (FB_FIRST - delay) / PERIOD
    return np.interp(start + np.arange(count), phase, grid) + delay + fb_ramp(char) / 2


MODEL_CHAR = dict(CHAR, delay_fb_s=0.3 * NS, fb_rise_s=0.12 * NS, tune_freq_hz=[2.30e9, 2.35e9, 2.40e9, 2.46e9, 2.50e9])
MODEL_VECTORS = "v(fb_clk) v(vctrl) v(xvco.slip) v(xvco.lead)"


def model_lines(char):
    """The VCO model alone, with vctrl held, then ramped across a knot of the curve, then held again."""
    points = [(0, 0.9), (100 * NS, 0.9), (200 * NS, 1.2), (300 * NS, 1.2)]
    curve = " ".join(f"v{index + 1}={v:.6g} f{index + 1}={f:.8g}"
                     for index, (v, f) in enumerate(zip(char["tune_vctrl_v"], char["tune_freq_hz"])))
    return ["* phase-domain VCO model alone",
            f".include {ROOT / 'spice/vco_model.spice'}",
            "vctrl vctrl 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")",
            f"xvco  vctrl fb_clk 0 gomlock_vco_model {curve}",
            f"+ fnom=2.4e9 ndiv=24 delay={char['delay_fb_s']:.6g} first={FB_FIRST:.6g}",
            f"+ rise={fb_ramp(char):.6g} vhigh={VDD}",
            "cw fb_clk 0 20f"]


def test_model_follows_the_tuning_curve(tmp_path):
    char = MODEL_CHAR
    control = [f"tran {TMAX_SETTLE:.3g} 300n 0 {TMAX_SETTLE:.3g}", f"wrdata model.txt {MODEL_VECTORS}"]
    ngspice.write_init(tmp_path)
    ngspice.run(ngspice.deck(model_lines(char), control), tmp_path, "model")
    table = ngspice.read_table(tmp_path / "model.txt")

    read = model_edges(table, char)
    expected = exact_edges(table["time"], table["v(vctrl)"], char, read.size)
    assert read.size >= 29
    assert read == pytest.approx(expected, abs=0.1 * PS)
    assert fb_edge_error(table, char, VDD) < 0.1 * PS


def test_paused_run_gives_the_same_run(tmp_path):
    """The model run in one go, and paused and resumed three times on the way, across the ramp."""
    char = MODEL_CHAR
    lines = model_lines(char) + ["vclock clock 0 pwl(0 0 1 1)"]
    ngspice.write_init(tmp_path)
    control = [f"tran {TMAX_SETTLE:.3g} 300n 0 {TMAX_SETTLE:.3g}", f"wrdata whole.txt {MODEL_VECTORS}"]
    ngspice.run(ngspice.deck(lines, control), tmp_path, "whole")
    with PausedRun(lines, tmp_path, "paused") as run:
        run.send("stop when v(clock) > 90e-9", f"tran {TMAX_SETTLE:.3g} 300n 0 {TMAX_SETTLE:.3g}")
        for stop in ("150e-9", "230e-9"):
            run.send("delete all", f"stop when v(clock) > {stop}", "resume")
        printed = run.send("delete all", "resume", f"wrdata paused.txt {MODEL_VECTORS}")
    assert "No. of Data Rows" in printed
    whole = ngspice.read_table(tmp_path / "whole.txt")
    paused = ngspice.read_table(tmp_path / "paused.txt")
    assert np.array_equal(paused["time"], whole["time"])
    assert np.array_equal(paused["v(fb_clk)"], whole["v(fb_clk)"])
    assert ngspice.CPU_SECONDS["paused"] > 0


def test_paused_run_reports_a_bad_command(tmp_path):
    ngspice.write_init(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        with PausedRun(model_lines(MODEL_CHAR), tmp_path, "bad") as run:
            run.send("tran 1p 1n", "wrdata bad.txt v(no_such_node)")
