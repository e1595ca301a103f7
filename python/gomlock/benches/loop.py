# ------------------------------------------------------------------
# loop.py: settling run and transistor run of the loop
# ------------------------------------------------------------------

import concurrent.futures
import os
import re
import resource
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

TMAX_RF       = characterise.TMAX_RF
TMAX_SETTLE   = 500e-12
SETTLE_SPAN   = 2.0e-6

# At slow the tank starts about 20 ns after vco_en, and the drawn prescaler pulls in by about
# 43 ns, so the count is checked from START_MIN. The varactor gates' bias then settles for about
# 60 ns more (the tank 15 MHz low at 42 ns at slow, at its curve by about 90 ns), so the
# reference follows the first fb_clk edge after START_CHECK.
START_MIN    = 60e-9
START_CHECK  = 100e-9
PLACEHOLDER  = 0.1e-9
ENABLE_AFTER = 3e-9
AFTER_STEP   = 300e-9
WIRE_VCTRL   = 40e-15
RIPPLE_PERIODS = 5
SWING_MIN    = 0.4
POWER_SPAN   = 100e-9
FULL_SPAN    = 1.45e-6

TOP_VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xtop.xlf.z)", "v(xtop.tank_p)", "v(xtop.tank_n)", "i(vdd)"]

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

# The model's first fb_clk ramp starts here, within its first half period. Each run checks that the
# edges it read lie on the model's phase within EDGE_TOLERANCE.
FB_FIRST       = 3e-9
EDGE_TOLERANCE = 0.5e-12
SETTLE_VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xvco.slip)", "v(xvco.lead)"]


def mirror_input(node, name):
    """Diode-connected pfet to vdd, sized as the VCO's mirror input, for a bias output that sinks."""
    return (f"x{name} {node} {node} vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 "
            "ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1")


def fb_ramp(char):
    """Full swing time of the fitted fb_clk edge, from its 20 to 80 % rise time."""
    return char["fb_rise_s"] / 0.6


def settling_deck(ctx, char, span=SETTLE_SPAN):
    volts, freqs = char["tune_vctrl_v"], char["tune_freq_hz"]
    if len(volts) != 5:
        raise ngspice.SimulationError(f"the VCO model takes 5 tuning points, got {len(volts)}")
    curve = " ".join(f"v{index + 1}={v:.6g} f{index + 1}={f:.8g}" for index, (v, f) in enumerate(zip(volts, freqs)))
    ramp = fb_ramp(char)
    first_ref = FB_FIRST + ramp / 2 + STEP
    enable = first_ref + ENABLE_AFTER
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
             "",
             "* mirror inputs of the blocks that are not simulated (iref_vco is sunk by the bias cell)",
             mirror_input("iref_vco", "vcoin"),
             characterise.diode_load("iref_div", "divin"),
             characterise.diode_load("iref_psc", "pscin"),
             "",
             "* VCO and dividers in the phase domain, fitted at this corner",
             f"xvco  vctrl fb_clk 0 gomlock_vco_model {curve}",
             f"+ cload={char['vctrl_load_f']:.4g} fnom={F_VCO:.6g} ndiv={N_DIV} delay={char['delay_fb_s']:.6g}",
             f"+ first={FB_FIRST:.6g} rise={ramp:.6g} vhigh={ctx['vdd']:.4g}",
             "",
             "* wire loads, as in the top cell",
             "cw_fb_clk fb_clk 0  20f",
             "cw_up     up     0  5f",
             "cw_dn     dn     0  5f",
             "cw_cp_out cp_out 0  20f",
             "cw_vctrl  vctrl  0  20f",
             filter_ics(["cp_out", "vctrl", "xlf.z"], char["vctrl_preset_v"])]
    control = [f"tran {TMAX_SETTLE:.3g} {first_ref + span:.6g} 0 {TMAX_SETTLE:.3g}",
               "wrdata settle.txt " + " ".join(SETTLE_VECTORS)]
    return ngspice.deck(lines, control), enable


def model_edges(table, char):
    """Times at which the VCO model's own phase puts fb_clk through half swing, read from the slip
    and lead that the run wrote."""
    missing = [name for name in ("time", "v(xvco.slip)", "v(xvco.lead)") if name not in table]
    if missing:
        raise ngspice.SimulationError(f"settling run wrote no {', '.join(missing)}")
    time, slip, lead = table["time"], table["v(xvco.slip)"], table["v(xvco.lead)"]

    # the divided clock's own time past the half-swing point of the first edge, in ns
    place = (1e9 * (time - FB_FIRST) - slip - 1e9 * char["delay_fb_s"] * lead
             - 1e9 * fb_ramp(char) * (1 + lead) / 2)
    period = 1e9 * PERIOD
    cycles = np.floor(place / period)
    index = np.nonzero(np.diff(cycles) > 0)[0]
    below = place[index] - cycles[index + 1] * period
    above = place[index + 1] - cycles[index + 1] * period
    return time[index] - below * (time[index + 1] - time[index]) / (above - below)


def fb_edge_error(table, char, vdd):
    """Largest distance of a read fb_clk rising edge from the model's own phase."""
    read = measure.edges(table["time"], table["v(fb_clk)"], vdd / 2)
    expected = model_edges(table, char)
    if read.size != expected.size or read.size < 2:
        raise ngspice.SimulationError(f"settling run: {read.size} fb_clk edges read, {expected.size} in the model's phase")
    return float(np.abs(read - expected).max())


def settling_errors(ctx, table, enable):
    """Reference edges and phase errors from the first edge that pairs after the pump is enabled."""
    time, half = table["time"], ctx["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 * PERIOD)]
    if ref.size < LAST_CYCLES + 1:
        raise ngspice.SimulationError(f"settling run: {ref.size} reference edges after the pump was enabled")
    first, errors = pairing(ref, fb)
    return ref, first, errors


def settling_run(ctx, char):
    deck, enable = settling_deck(ctx, char)
    ngspice.run(deck, ctx["folder"], "settle")
    table = ngspice.read_table(ctx["folder"] / "settle.txt")
    edge_error = fb_edge_error(table, char, ctx["vdd"])
    if edge_error > EDGE_TOLERANCE:
        raise ngspice.SimulationError(f"settling run: fb_clk edges {edge_error * 1e12:.3g} ps from the model's phase")

    ref, first, errors = settling_errors(ctx, table, enable)
    lock_error = measure.lock_error(errors, LAST_CYCLES)
    settle = ref[first] - ref[0] + measure.settle_time(ref[first:], errors, SETTLE_BOUND)
    np.savetxt(ctx["folder"] / "settle_phase_error.txt", np.column_stack([ref[first:], errors]),
               header="ref_edge_s error_s")
    return {"lock_error_ps": lock_error * 1e12, "settle_ns": settle * 1e9, "settle_first_error_ps": errors[0] * 1e12,
            "settle_slipped_cycles": first, "settle_edge_error_ps": edge_error * 1e12}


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


def held_enable(node, at):
    """A level that rises once at `at`, written as a pulse so that its edge can be moved mid-run."""
    return f"v{node} {node} 0 pulse(0 {{vdd}} {at:.6g} 100p 100p 1 2)"


def top_deck(ctx, char, preset, control):
    """The top cell started from its operating point with the VCO disabled, then enabled at once,
    as the sequencer enables it in BAND. With vco_en low the operating point is unique; with it high
    gmin stepping has landed in a state with the VCO's enable inverter half on."""
    levels = levels_for(char)
    placeholder = START_CHECK + PLACEHOLDER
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
            lines.append(held_enable("cp_en", placeholder))
        elif port == "vco_en":
            lines.append(enable_source("vco_en", 0.2e-9))
        else:
            lines.append(f"v{param_name(port)} {port} 0 {levels[port] * ctx['vdd']:.4g}")
    lines += ["",
              "* reference through 50 ohm, held low until the run places its first edge",
              *clock_source("ref", "ref_in", placeholder),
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
              ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in preset.items())]
    return ngspice.deck(lines, control + ["wrdata top.txt " + " ".join(TOP_VECTORS)])


def closed_control(ctx, char, span, tmax):
    """Run to START_CHECK, wait for the next rising fb_clk edge, place the reference STEP after it
    and the pump enable ENABLE_AFTER later, and stop span after that edge.

    ngspice keeps a pulse's breakpoints only from one that is still pending when the pulse is
    altered, and otherwise steps over the new edges. The sources' first edges therefore sit
    PLACEHOLDER after START_CHECK in the deck and are moved twice: first to PLACEHOLDER after the
    edge extrapolated from the last two, which is still ahead when the edge itself is seen, and
    then to their places."""
    vdd, half = ctx["vdd"], ctx["vdd"] / 2
    lead = STEP - char["delay_ref_s"] - EDGE / 2

    def move(when):
        return [f"alter @vref[pulse] = [ 0 {vdd:.4g} $&{when['ref']} {EDGE:.3g} {EDGE:.3g} "
                f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g} ]",
                f"alter @vcp_en[pulse] = [ 0 {vdd:.4g} $&{when['cp']} 1e-10 1e-10 1 2 ]"]

    # control vectors carry a prefix, since a name such as hold is also a node of the top cell
    return [f"stop when time > {START_CHECK:.6g}",
            f"tran {tmax:.3g} {START_CHECK + 2 * PERIOD + span:.6g} 0 {tmax:.3g}",
            "delete all",
            "",
            "* hold both edges just past the extrapolated feedback edge",
            f"meas tran run_fb_last when v(fb_clk)={half:.6g} rise=last",
            f"let run_cut = run_fb_last - {PERIOD / 2:.6g}",
            f"meas tran run_fb_prev when v(fb_clk)={half:.6g} rise=last to=$&run_cut",
            f"let run_hold = 2 * run_fb_last - run_fb_prev + {PLACEHOLDER:.6g}",
            *move({"ref": "run_hold", "cp": "run_hold"}),
            "",
            "* next rising feedback edge",
            f"stop when v(fb_clk) < {half:.6g}",
            "resume",
            "delete all",
            f"stop when v(fb_clk) > {half:.6g}",
            "resume",
            "delete all",
            f"meas tran run_first when v(fb_clk)={half:.6g} rise=last",
            "",
            "* reference and pump enable placed from it",
            f"let run_ref = run_first + {lead:.6g}",
            f"let run_cp = run_first + {STEP + ENABLE_AFTER:.6g}",
            f"let run_end = run_first + {span:.6g}",
            "print run_hold",
            "print run_cp",
            "print run_end",
            *move({"ref": "run_ref", "cp": "run_cp"}),
            "stop when time > $&run_end",
            "resume"]


def placed(log):
    """First reference edge, pump enable and end time that the closed run printed."""
    found = ngspice.measures(log)
    missing = [name for name in ("run_first", "run_cp", "run_end") if name not in found]
    if missing:
        raise ngspice.SimulationError(f"transistor run printed no {', '.join(missing)}")
    return found["run_first"], found["run_cp"], found["run_end"]


def near_capacitance(char):
    """C2, C3, the VCO's load and the wire on vctrl, which R3 joins into one node at the loop's rates."""
    values = char["filter"]
    return values["c2_f"] + values["c3_f"] + char["vctrl_load_f"] + WIRE_VCTRL


def start_charge(char, drift=(0.0, 0.0), at=0.0):
    """Filter node voltages at t = 0. drift is how far vctrl and C1 stand above the preset at time at
    in a run started with every node at the preset. Each node starts against it, so that both sit at
    the preset at that time. Their common level moves by the charge alone. Their difference is shared
    out through R1 meanwhile, so it starts larger by exp(at / tau)."""
    near, c1 = near_capacitance(char), char["filter"]["c1_f"]
    near_drift, zero_drift = (float(value) for value in drift)
    if not (np.isfinite(near_drift) and np.isfinite(zero_drift) and np.isfinite(at) and at >= 0):
        raise ngspice.SimulationError(f"start against drift {drift!r} at {at!r} s")
    tau = char["filter"]["r1_ohm"] * near * c1 / (near + c1)
    common = -(near * near_drift + c1 * zero_drift) / (near + c1)
    spread = -(near_drift - zero_drift) * np.exp(at / tau)
    preset = char["vctrl_preset_v"]
    near_v = preset + common + spread * c1 / (near + c1)
    return {"xtop.cp_out": near_v, "vctrl": near_v, "xtop.xlf.z": preset + common - spread * near / (near + c1)}


def filter_drift(char, table):
    """Volts that vctrl and C1 stand above the preset at the end of a run. vctrl carries the tank's
    common mode at twice the VCO frequency, so each node is averaged over the last RIPPLE_PERIODS
    periods of that ripple."""
    time = table["time"]
    last = time >= time[-1] - RIPPLE_PERIODS / (2 * F_VCO)
    if np.count_nonzero(last) < 4:
        raise ngspice.SimulationError("charge run: fewer than four samples in its last ripple periods")

    def mean(node):
        return float(np.trapezoid(table[node][last], time[last]) / (time[last][-1] - time[last][0]))

    preset = char["vctrl_preset_v"]
    return mean("v(vctrl)") - preset, mean("v(xtop.xlf.z)") - preset


def start_check(ctx, table, fb, first_ref):
    """The tank swings and every fb_clk period holds 24 tank cycles before the reference starts."""
    time = table["time"]
    late = (time >= START_MIN) & (time <= first_ref)
    swing = min(np.ptp(table["v(xtop.tank_p)"][late]), np.ptp(table["v(xtop.tank_n)"][late]))
    if swing < SWING_MIN:
        raise ngspice.SimulationError(f"transistor run: tank swing {swing:.3g} Vpp after {START_MIN:g} s")
    tank = measure.edges(time, table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"], 0.0)
    ready = fb[(fb >= START_MIN) & (fb <= first_ref + PERIOD / 2)]
    if ready.size < 2:
        raise ngspice.SimulationError(f"transistor run: {ready.size} fb_clk edges after {START_MIN:g} s")
    counts = measure.cycle_counts(tank, ready)
    if np.any(counts != N_DIV):
        raise ngspice.SimulationError(f"transistor run: fb_clk periods of {list(counts)} tank cycles before the reference")
    return swing


def closed_run(ctx, char, preset, span, name):
    """The closed run from its start, checked up to its first reference edge."""
    log = ngspice.run(top_deck(ctx, char, preset, closed_control(ctx, char, span, TMAX_RF)), ctx["folder"], name)
    first_ref, enable, _ = placed(log)
    table = ngspice.read_table(ctx["folder"] / "top.txt")
    fb = measure.edges(table["time"], table["v(fb_clk)"], ctx["vdd"] / 2)
    swing = start_check(ctx, table, fb, first_ref)
    start_vctrl = float(np.interp(first_ref, table["time"], table["v(vctrl)"]))
    return table, enable, swing, start_vctrl


def transistor_run(ctx, char):
    # The tank's start moves charge through the varactors for longer than the run waits for its
    # reference. A charge run with every filter node at the preset, stopped at its first reference
    # edge, gives the state to start against.
    table, _, _, _ = closed_run(ctx, char, start_charge(char), STEP, "charge")
    drift, at = filter_drift(char, table), float(table["time"][-1])

    # start against that drift, then the step and AFTER_STEP of closed loop
    table, enable, swing, start_vctrl = closed_run(ctx, char, start_charge(char, drift, at),
                                                   PERIOD + AFTER_STEP + 2e-9, "transistor")
    (ctx["folder"] / "top.txt").rename(ctx["folder"] / "transistor.txt")
    figures, ref, errors = judge_transistor(ctx, char, table, enable, swing, start_vctrl)
    near, c1 = near_capacitance(char), char["filter"]["c1_f"]
    figures["start_charge_pc"] = (near * drift[0] + c1 * drift[1]) * 1e12
    figures["start_spread_mv"] = (drift[0] - drift[1]) * 1e3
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
    """The closed loop on transistors for FULL_SPAN after the step, from the transistor run's start
    but without its charge correction."""
    table, enable, _, _ = closed_run(ctx, char, start_charge(char), FULL_SPAN, "full")
    time, half = table["time"], ctx["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 * PERIOD)]
    first, errors = pairing(ref, fb)
    settle = ref[first] - ref[0] + measure.settle_time(ref[first:], errors, SETTLE_BOUND)
    return {"full_lock_error_ps": measure.lock_error(errors, LAST_CYCLES) * 1e12, "full_settle_ns": settle * 1e9}


# ---------------------------------------------------------------- model agreement

def model_agreement(ctx):
    """model_error_pct, with the model started from the transistor run's own filter state, and
    that state (volts beyond the lock point on vctrl and on C1)."""
    from gomlock import compare
    return compare.agreement(ctx["folder"], window_s=AFTER_STEP, step_s=STEP)


# ---------------------------------------------------------------- main

def report_cpu():
    """CPU minutes of one core by stage, and of the whole bench with its own Python."""
    ngspice.report("cpu_characterisation_min", ngspice.cpu_minutes("char_") + ngspice.cpu_minutes("range_"))
    ngspice.report("cpu_settling_min", ngspice.cpu_minutes("settle"))
    ngspice.report("cpu_transistor_min", ngspice.cpu_minutes("charge") + ngspice.cpu_minutes("transistor"))
    own = resource.getrusage(resource.RUSAGE_SELF)
    ngspice.report("cpu_total_min", (own.ru_utime + own.ru_stime + ngspice.child_cpu()) / 60)


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    char = characterise.characterise(ctx)
    print(f"trim_code = {char['trim_code']}")
    print(f"band_code = {char['band_code']}")
    for key in ("vctrl_preset_v", "kvco_hz_per_v", "vctrl_load_f", "vctrl_ripple_v", "icp_a", "icp_up_a", "icp_dn_a",
                "icp_offset_a", "delay_ref_s", "delay_fb_s", "psc_lock_low_hz", "psc_lock_high_hz"):
        ngspice.report(key, char[key])

    if os.environ.get("GOMLOCK_LOOP") == "full":
        for name, value in full_run(ctx, char).items():
            ngspice.report(name, value)
        ngspice.report("cpu_full_min", ngspice.cpu_minutes("full"))
        return 0

    # the settling and transistor runs share only the characterisation, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        settled = pool.submit(settling_run, ctx, char)
        figures, ref, errors = transistor_run(ctx, char)
        settled = settled.result()
    for name, value in settled.items():
        ngspice.report(name, value)
    for name, value in figures.items():
        ngspice.report(name, value)

    # the model is another block's code, so any failure of it fails the bench after the other figures
    try:
        agreement, (near, zero) = model_agreement(ctx)
    except Exception as error:
        print(f"loop bench failed: model agreement: {error}", file=sys.stderr)
        return 1
    ngspice.report("start_near_mv", near * 1e3)
    ngspice.report("start_zero_mv", zero * 1e3)
    ngspice.report("model_error_pct", agreement)
    report_cpu()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
