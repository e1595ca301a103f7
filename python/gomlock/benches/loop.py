# ------------------------------------------------------------------
# loop.py: settling run and transistor run of the loop
# ------------------------------------------------------------------

import os
import re
import sys

import numpy as np

from gomlock import characterise, measure, ngspice

F_VCO  = characterise.F_VCO
F_REF  = characterise.F_REF
PERIOD = 1 / F_REF
N_DIV  = characterise.N_DIV
STEP   = 0.5e-9
EDGE   = 100e-12
LAST_CYCLES    = 20
SETTLE_BOUND   = 0.1 * STEP
FIRST_CYCLES   = 10

TMAX_RF     = characterise.TMAX_RF
TMAX_SETTLE = 500e-12
SETTLE_END  = 2.0e-6

# At slow the tank starts about 20 ns after vco_en and the prescaler locks within two fb_clk
# periods after that, so the reference waits for START_END and the count is checked from START_MIN.
START_MIN   = 25e-9
START_END   = 52e-9
AFTER_STEP  = 300e-9
CHARGE_END  = 25e-9
WIRE_VCTRL  = 40e-15
SWING_MIN   = 0.4
POWER_SPAN  = 100e-9

FULL_END    = 1.5e-6

CONTROLS = ["band[2]", "band[1]", "band[0]", "trim[2]", "trim[1]", "trim[0]", "p[1]", "p[0]",
            "icp[1]", "icp[0]", "inj_en", "vco_en", "bias_en", "cp_en", "hold"]


# ---------------------------------------------------------------- shared pieces

def clock_source(name, node, first, vdd_expr="{vdd}"):
    """A 100 MHz clock with 100 ps edges through 50 ohm."""
    return [f"v{name} {name}_src 0 pulse(0 {vdd_expr} {first:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
            f"r{name} {name}_src {node} 50"]


def enable_source(node, at):
    return f"v{node} {node} 0 pwl(0 0 {at:.6g} 0 {at + 100e-12:.6g} {{vdd}})"


def filter_ics(nodes, volts):
    return ".ic " + " ".join(f"v({node})={volts:.6g}" for node in nodes)


def pairing(ref, fb):
    """Phase errors from the first reference edge after which every edge pairs within half a period."""
    for start in range(len(ref) - 1):
        try:
            return start, measure.phase_errors(ref[start:], fb)
        except ValueError:
            continue
    raise ngspice.SimulationError("no reference edge pairs with a feedback edge")


# ---------------------------------------------------------------- settling run


def settling_deck(ctx, char):
    volts, freqs = char["tune_vctrl_v"], char["tune_freq_hz"]
    if len(volts) != 5:
        raise ngspice.SimulationError(f"the VCO model takes 5 tuning points, got {len(volts)}")
    curve = " ".join(f"v{index + 1}={v:.6g} f{index + 1}={f:.8g}" for index, (v, f) in enumerate(zip(volts, freqs)))
    # the model's oscillator starts at phase 0, so its first rising edge comes half a period in
    first_fb = PERIOD / 2 + char["delay_fb_s"] + char["fb_rise_s"] / 1.2
    first_ref = first_fb + STEP
    enable = first_ref + 3e-9
    lines = [f"* gomlock settling run, corner {ctx['corner']}",
             f".include {ctx['header']}",
             f".include {ctx['netlist']}",
             f".include {ctx['root'] / 'spice/vco_model.spice'}",
             ".option method=trap klu",
             "",
             "* supply and controls",
             "vdd   vdd   0  {vdd}",
             "von   on    0  {vdd}",
             "voff  off   0  0",
             enable_source("cp_en", enable),
             "",
             "* reference, placed the step after the first feedback edge",
             *clock_source("ref", "ref_in", first_ref - char["delay_ref_s"] - EDGE / 2),
             "",
             "* reference path, pump, filter and bias on transistors",
             "xref  ref_in ref_clk vdd 0 ref_buf",
             "xpfd  ref_clk fb_clk up upb dn dnb vdd 0 pfd",
             "xcp   up upb dn dnb cp_out off cp_en off on iref_cp vdd 0 cp",
             "xlf   cp_out vctrl 0 loop_filter",
             "xbias on iref_cp iref_vco iref_div iref_psc vdd 0 bias",
             characterise.diode_load("iref_vco", "vcoin"),
             characterise.diode_load("iref_div", "divin"),
             characterise.diode_load("iref_psc", "pscin"),
             "",
             "* VCO and dividers, fitted at this corner",
             f"xvco  vctrl fb_clk 0 gomlock_vco_model {curve}",
             f"+ cload={char['vctrl_load_f']:.4g} ndiv={N_DIV} delay={char['delay_fb_s']:.4g} phase=0",
             f"+ rise={char['fb_rise_s'] / 0.6:.4g} vhigh={ctx['vdd']:.4g}",
             "",
             "* wire loads, as in the top cell",
             "cw_fb_clk fb_clk 0  20f",
             "cw_up     up     0  5f",
             "cw_dn     dn     0  5f",
             "cw_cp_out cp_out 0  20f",
             "cw_vctrl  vctrl  0  20f",
             filter_ics(["cp_out", "vctrl", "xlf.z"], char["vctrl_preset_v"])]
    control = [f"tran {TMAX_SETTLE:.3g} {SETTLE_END:.3g} 0 {TMAX_SETTLE:.3g}",
               "wrdata settle.txt v(ref_clk) v(fb_clk) v(vctrl)"]
    return ngspice.deck(lines, control), enable


def settling_run(ctx, char):
    deck, enable = settling_deck(ctx, char)
    ngspice.run(deck, ctx["folder"], "settle")
    table = ngspice.read_table(ctx["folder"] / "settle.txt")
    time, half = table["time"], ctx["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 * PERIOD)]
    if ref.size < LAST_CYCLES + 1:
        raise ngspice.SimulationError(f"settling run: {ref.size} reference edges after the pump was enabled")

    first, errors = pairing(ref, fb)
    lock_error = measure.lock_error(errors, LAST_CYCLES)
    settle = ref[first] - ref[0] + measure.settle_time(ref[first:], errors, SETTLE_BOUND)
    np.savetxt(ctx["folder"] / "settle_phase_error.txt", np.column_stack([ref[first:], errors]),
               header="ref_edge_s error_s")
    return {"lock_error_ps": lock_error * 1e12, "settle_ns": settle * 1e9, "settle_first_error_ps": errors[0] * 1e12,
            "settle_slipped_cycles": first}


# ---------------------------------------------------------------- whole top

def param_name(port):
    return "c_" + re.sub(r"\W", "", port)


def levels_for(char):
    levels = {port: 0 for port in CONTROLS}
    levels.update({"p[1]": 1, "icp[0]": 1, "bias_en": 1, "inj_en": 1})
    for bit in range(3):
        levels[f"band[{bit}]"] = (char["band_code"] >> bit) & 1
        levels[f"trim[{bit}]"] = (char["trim_code"] >> bit) & 1
    return levels


def top_deck(ctx, char, reference, enable, end, tmax, preset=None):
    """The top cell started from its operating point with the VCO disabled, then enabled at once,
    as the sequencer enables it in BAND. With vco_en low the operating point is unique; with it high
    gmin stepping has landed in a state with the VCO's enable inverter half on."""
    levels = levels_for(char)
    lines = [f"* gomlock transistor run, corner {ctx['corner']}",
             f".include {ctx['header']}",
             f".include {ctx['netlist']}",
             f".include {ctx['root'] / 'spice/coil.spice'}",
             f".include {ctx['root'] / 'spice/gomlock_top.spice'}",
             ".option method=trap klu",
             "",
             "* supply and controls",
             "vdd vdd 0 {vdd}",
             "xtop ref_in ck_i ck_q ck_ib ck_qb " + " ".join(CONTROLS)
             + " ref_clk fb_clk up dn vctrl vdd 0 gomlock"]
    for port in CONTROLS:
        if port == "cp_en":
            lines.append(enable_source("cp_en", enable) if enable is not None else "vcp_en cp_en 0 0")
        elif port == "vco_en":
            lines.append(enable_source("vco_en", 0.2e-9))
        else:
            lines.append(f"v{param_name(port)} {port} 0 {levels[port] * ctx['vdd']:.4g}")
    lines += ["",
              "* reference through 50 ohm",
              *clock_source("ref", "ref_in", reference if reference is not None else 1.0),
              "",
              "* output loads",
              "cload_i  ck_i  0 100f",
              "cload_q  ck_q  0 100f",
              "cload_ib ck_ib 0 100f",
              "cload_qb ck_qb 0 100f",
              "",
              "* 0.5 pC into one side starts the tank",
              "ikick 0 xtop.tank_p pulse(0 5m 0.3n 20p 20p 100p)",
              characterise.prescaler_nodeset("xtop.xpsc"),
              ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in (preset or start_charge(char)).items())]
    control = [f"tran {tmax:.3g} {end:.6g} 0 {tmax:.3g}",
               "wrdata top.txt v(ref_clk) v(fb_clk) v(vctrl) v(xtop.xlf.z) v(xtop.tank_p) v(xtop.tank_n) i(vdd)"]
    return ngspice.deck(lines, control)


def start_charge(char, injected=0.0):
    """Filter node voltages at t = 0. The tank's start puts charge on vctrl through the varactor,
    so C2 and C3 start low by that charge, and vctrl then reaches the preset with C1 already there."""
    values = char["filter"]
    near = values["c2_f"] + values["c3_f"] + char["vctrl_load_f"] + WIRE_VCTRL
    preset = char["vctrl_preset_v"]
    return {"xtop.cp_out": preset - injected / near, "vctrl": preset - injected / near, "xtop.xlf.z": preset}


def injected_charge(char, table):
    """Charge that the start put on the filter, from its node voltages at the end of a start run."""
    values = char["filter"]
    near = values["c2_f"] + values["c3_f"] + char["vctrl_load_f"] + WIRE_VCTRL
    preset = char["vctrl_preset_v"]
    return float(near * (table["v(vctrl)"][-1] - preset) + values["c1_f"] * (table["v(xtop.xlf.z)"][-1] - preset))


def start_check(ctx, table, fb):
    """The tank swings and every fb_clk period holds 24 tank cycles before the reference starts."""
    time = table["time"]
    late = time >= START_MIN
    swing = min(np.ptp(table["v(xtop.tank_p)"][late]), np.ptp(table["v(xtop.tank_n)"][late]))
    if swing < SWING_MIN:
        raise ngspice.SimulationError(f"transistor run: tank swing {swing:.3g} Vpp after {START_MIN:g} s")
    tank = measure.edges(time, table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"], 0.0)
    ready = fb[fb >= START_MIN]
    if ready.size < 2:
        raise ngspice.SimulationError(f"transistor run: {ready.size} fb_clk edges after {START_MIN:g} s")
    counts = measure.cycle_counts(tank, ready)
    if np.any(counts != N_DIV):
        raise ngspice.SimulationError(f"transistor run: fb_clk periods of {list(counts)} tank cycles before the reference")
    return swing


def transistor_run(ctx, char):
    half = ctx["vdd"] / 2

    # charge that the tank's start puts on vctrl, with every filter node at the preset
    ngspice.run(top_deck(ctx, char, None, None, CHARGE_END, TMAX_RF), ctx["folder"], "charge")
    injected = injected_charge(char, ngspice.read_table(ctx["folder"] / "top.txt"))
    preset = start_charge(char, injected)

    # start with that charge taken off, checked before the reference starts
    ngspice.run(top_deck(ctx, char, None, None, START_END, TMAX_RF, preset), ctx["folder"], "start")
    table = ngspice.read_table(ctx["folder"] / "top.txt")
    fb = measure.edges(table["time"], table["v(fb_clk)"], half)
    swing = start_check(ctx, table, fb)
    start_vctrl = float(table["v(vctrl)"][-1])

    # The run repeats the start up to its first reference edge, so its feedback edges fall at the
    # same times. The first reference edge follows the last feedback edge seen by the step, with the
    # pump off, and the first comparison with the pump on is one period later.
    first_ref = fb[-1]
    source_edge = first_ref + STEP - char["delay_ref_s"] - EDGE / 2
    enable = first_ref + STEP + 3e-9
    end = first_ref + PERIOD + AFTER_STEP + 2e-9
    ngspice.run(top_deck(ctx, char, source_edge, enable, end, TMAX_RF, preset), ctx["folder"], "transistor")
    table = ngspice.read_table(ctx["folder"] / "top.txt")
    (ctx["folder"] / "top.txt").rename(ctx["folder"] / "transistor.txt")
    figures, ref, errors = judge_transistor(ctx, char, table, enable, swing, start_vctrl)
    figures["start_charge_pc"] = injected * 1e12
    return figures, ref, errors


def judge_transistor(ctx, char, table, enable, swing, start_vctrl):
    time, half = table["time"], ctx["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    tank = measure.edges(time, table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"], 0.0)
    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 * PERIOD)]
    errors = measure.phase_errors(ref, fb)
    np.savetxt(ctx["folder"] / "phase_error.txt", np.column_stack([ref, errors]), header="ref_edge_s error_s")

    counted = fb[(fb >= ref[0] - PERIOD) & (fb <= time[-1])]
    counts = measure.cycle_counts(tank, counted)
    vctrl = [float(np.mean(table["v(vctrl)"][(time >= edge) & (time < edge + PERIOD)]))
             for edge in ref[:FIRST_CYCLES + 1]]
    sign = measure.correction_sign(errors[:FIRST_CYCLES + 1], vctrl, char["kvco_hz_per_v"])

    last = time >= time[-1] - POWER_SPAN
    current = -np.trapezoid(table["i(vdd)"][last], time[last]) / (time[last][-1] - time[last][0])
    return {"count_error_cycles": measure.count_error(counts, N_DIV), "correction_sign": sign,
            "power_mw": current * ctx["vdd"] * 1e3, "first_error_ps": errors[0] * 1e12,
            "tank_swing_v": swing, "start_vctrl_v": start_vctrl}, ref, errors


# ---------------------------------------------------------------- whole-transistor settling run

def full_run(ctx, char):
    """The closed loop on transistors for FULL_END, from the same start as the transistor run."""
    half = ctx["vdd"] / 2
    ngspice.run(top_deck(ctx, char, None, None, START_END, TMAX_RF), ctx["folder"], "full_start")
    table = ngspice.read_table(ctx["folder"] / "top.txt")
    fb = measure.edges(table["time"], table["v(fb_clk)"], half)
    start_check(ctx, table, fb)
    first_ref = fb[-1]
    enable = first_ref + STEP + 3e-9
    deck = top_deck(ctx, char, first_ref + STEP - char["delay_ref_s"] - EDGE / 2, enable, FULL_END, TMAX_RF)
    ngspice.run(deck, ctx["folder"], "full")
    table = ngspice.read_table(ctx["folder"] / "top.txt")
    time = table["time"]
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 * PERIOD)]
    first, errors = pairing(ref, fb)
    settle = ref[first] - ref[0] + measure.settle_time(ref[first:], errors, SETTLE_BOUND)
    return {"full_lock_error_ps": measure.lock_error(errors, LAST_CYCLES) * 1e12, "full_settle_ns": settle * 1e9}


# ---------------------------------------------------------------- model agreement

def model_agreement(ctx, ref, errors):
    """model_error_pct when the real-number model and its comparison are in the tree, else None."""
    here = ctx["root"] / "python/gomlock"
    if not ((here / "rnm.py").exists() and (here / "compare.py").exists()):
        return None
    from gomlock import compare, rnm
    t_model, e_model = rnm.step_response(ctx["folder"] / "characterisation.json", ctx["folder"] / "model",
                                         step_s=STEP, length_s=AFTER_STEP)
    return compare.model_error_pct(ref, errors, t_model, e_model, window_s=AFTER_STEP)


# ---------------------------------------------------------------- main

def main():
    ctx = ngspice.context()
    char = characterise.characterise(ctx)
    print(f"trim_code = {char['trim_code']}")
    print(f"band_code = {char['band_code']}")
    for key in ("vctrl_preset_v", "kvco_hz_per_v", "vctrl_load_f", "vctrl_ripple_v", "icp_a", "delay_ref_s",
                "delay_fb_s"):
        ngspice.report(key, char[key])

    if os.environ.get("GOMLOCK_LOOP") == "full":
        for name, value in full_run(ctx, char).items():
            ngspice.report(name, value)
        return 0

    for name, value in settling_run(ctx, char).items():
        ngspice.report(name, value)
    figures, ref, errors = transistor_run(ctx, char)
    for name, value in figures.items():
        ngspice.report(name, value)

    # the model is another block's code, so any failure of it fails the bench after the other figures
    try:
        agreement = model_agreement(ctx, ref, errors)
    except Exception as error:
        print(f"loop bench failed: model agreement: {error}", file=sys.stderr)
        return 1
    if agreement is not None:
        ngspice.report("model_error_pct", agreement)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
