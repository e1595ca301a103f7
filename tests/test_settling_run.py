# ------------------------------------------------------------------
# test_settling_run.py: phase-domain VCO model and settling deck
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gomlock import characterise, ngspice
from gomlock.benches.loop import (EDGE_TOLERANCE, FB_FIRST, N_DIV, PERIOD, SETTLE_SPAN, STEP, TMAX_SETTLE, fb_edge_error,
                                  fb_ramp, model_edges, settling_deck, settling_errors)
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
    edges, first, errors = settling_errors({"vdd": VDD}, table, enable=20 * NS)
    assert first == 0
    assert edges[0] == pytest.approx(25.3 * NS, abs=0.01 * PS)
    assert errors == pytest.approx(np.full(errors.size, -32 * PS), abs=0.01 * PS)


def test_settling_errors_too_short():
    time = np.arange(0, 150 * NS, 10 * PS)
    ref = 15.3 * NS + PERIOD * np.arange(13)
    table = {"time": time, "v(ref_clk)": square(time, ref), "v(fb_clk)": square(time, ref)}
    with pytest.raises(ngspice.SimulationError):
        settling_errors({"vdd": VDD}, table, enable=20 * NS)


# ---------------------------------------------------------------- deck

def test_vco_mirror_load_is_a_pfet_diode_to_vdd():
    name, drain, gate, source, bulk, model = characterise.pmos_diode_load("iref_vco", "vcoin").split()[:6]
    assert (name, drain, gate, source, bulk) == ("xvcoin", "iref_vco", "iref_vco", "vdd", "vdd")
    assert model == "sky130_fd_pr__pfet_01v8"


def test_settling_deck(tmp_path):
    deck, enable = settling_deck(context(tmp_path), CHAR)
    lines = deck.split("\n")
    loads = [line for line in lines if line.split()[1:3] == ["iref_vco", "iref_vco"]]
    assert loads == [characterise.pmos_diode_load("iref_vco", "vcoin")]

    # the run as long as before, from the first reference edge
    tran = next(line for line in lines if line.startswith("tran ")).split()
    first_ref = FB_FIRST + fb_ramp(CHAR) / 2 + STEP
    assert float(tran[1]) == float(tran[4]) == pytest.approx(TMAX_SETTLE)
    assert float(tran[2]) == pytest.approx(first_ref + SETTLE_SPAN, rel=1e-6)
    assert enable > first_ref
    assert f"first={FB_FIRST:.6g}" in deck
    assert "fnom=2.4e+09" in deck
    assert "v(xvco.slip) v(xvco.lead)" in deck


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


def test_model_follows_the_tuning_curve(tmp_path):
    """vctrl held, then ramped across a knot of the curve, then held again."""
    char = dict(CHAR, delay_fb_s=0.3 * NS, fb_rise_s=0.12 * NS, tune_freq_hz=[2.30e9, 2.35e9, 2.40e9, 2.46e9, 2.50e9])
    points = [(0, 0.9), (100 * NS, 0.9), (200 * NS, 1.2), (300 * NS, 1.2)]
    curve = " ".join(f"v{index + 1}={v:.6g} f{index + 1}={f:.8g}"
                     for index, (v, f) in enumerate(zip(char["tune_vctrl_v"], char["tune_freq_hz"])))
    tmax = TMAX_SETTLE
    lines = ["* phase-domain VCO model alone",
             f".include {ROOT / 'spice/vco_model.spice'}",
             "vctrl vctrl 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")",
             f"xvco  vctrl fb_clk 0 gomlock_vco_model {curve}",
             f"+ fnom=2.4e9 ndiv=24 delay={char['delay_fb_s']:.6g} first={FB_FIRST:.6g}",
             f"+ rise={fb_ramp(char):.6g} vhigh={VDD}",
             "cw fb_clk 0 20f"]
    control = [f"tran {tmax:.3g} 300n 0 {tmax:.3g}", "wrdata model.txt v(fb_clk) v(vctrl) v(xvco.slip) v(xvco.lead)"]
    ngspice.write_init(tmp_path)
    ngspice.run(ngspice.deck(lines, control), tmp_path, "model")
    table = ngspice.read_table(tmp_path / "model.txt")

    read = model_edges(table, char)
    expected = exact_edges(table["time"], table["v(vctrl)"], char, read.size)
    assert read.size >= 29
    assert read == pytest.approx(expected, abs=0.1 * PS)
    assert fb_edge_error(table, char, VDD) < 0.1 * PS
