# ------------------------------------------------------------------
# loop.py: settling run and transistor run of the loop
# ------------------------------------------------------------------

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

# The top starts from its operating point with the VCO enabled and its tank kicked. The tank swings
# within 5 ns at every corner, but at slow the prescaler is still pulling in at the first fb_clk edge
# (23 tank cycles in the characterisation's tuning run), so the stepped reference edge follows the
# second fb_clk edge.
#
# As the swing builds, the varactor gates (vg0p to vg2n) shift by 80 to 95 mV against their levels
# and return through the bias resistors over tens of ns, pulling their levels with them, which moved
# the tank 9 MHz between 5 and 40 ns at typical. A short run of the VCO and its loads at the preset
# gives each gate's largest shift, and the top starts with every gate set against it. That leaves
# 0.85 MHz of drift after 15 ns against 3.4 MHz without (typical, VCO and its loads alone).
GATES     = [f"vg{bit}{side}" for bit in range(3) for side in "pn"]
GATE_SPAN = 7e-9

FIRST_HOLD   = PERIOD + 1e-9
PLACEHOLDER  = 0.15e-9
KICK_AT      = 0.1e-9
ENABLE_AFTER = 3e-9
AFTER_STEP   = 300e-9
WIRE_VCTRL   = 40e-15
SWING_MIN    = 0.4
POWER_SPAN   = 100e-9
FULL_SPAN    = 1.45e-6

# Operating point against the last POWER_SPAN of the run, which is in lock. Wrong states seen before
# (VCO enable inverter half on, generator off, bias kick stuck) are 0.3 V or more away. The VCO's gate
# levels are left out, because the gate presets pull them by 20 to 40 mV at the operating point, and
# they return within about 6 ns of the kick.
OP_TOLERANCE = 0.05
OP_NODES = {
    "bias":      ["xtop.xbias.pgate", "xtop.xbias.ntb", "xtop.xbias.nset", "xtop.xbias.sense", "xtop.xbias.kick",
                  "xtop.iref_cp", "xtop.iref_vco", "xtop.iref_div", "xtop.iref_psc"],
    "vco":       ["xtop.xvco.en_b", "xtop.xvco.pbias"],
    "pump":      ["xtop.xcp.vbn", "xtop.xcp.vbp", "xtop.xcp.vcp", "xtop.xcp.dummy", "xtop.xcp.gp", "xtop.xcp.gn"],
    "filter":    ["xtop.cp_out", "vctrl", "xtop.xlf.z"],
    "generator": ["xtop.xpsc.vctrl", "xtop.xpsc.pb"],
}
OP_VECTORS = [f"v({node})" for group in OP_NODES.values() for node in group]

TOP_VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(xtop.tank_p)", "v(xtop.tank_n)", "i(vdd)"] + OP_VECTORS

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
             characterise.pmos_diode_load("iref_vco", "vcoin"),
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
    levels.update({"p[1]": 1, "icp[0]": 1, "bias_en": 1, "inj_en": 1, "vco_en": 1})
    for bit in range(3):
        levels[f"band[{bit}]"] = (char["band_code"] >> bit) & 1
        levels[f"trim[{bit}]"] = (char["trim_code"] >> bit) & 1
    return levels


def held_enable(node, at):
    """A level that rises once at `at`, written as a pulse so that its edge can be moved mid-run."""
    return f"v{node} {node} 0 pulse(0 {{vdd}} {at:.6g} 100p 100p 1 2)"


def gate_deck(ctx, char):
    """The VCO and every load of its tank from the operating point at the preset vctrl, kicked as the
    top is kicked."""
    lines = (characterise.preamble(ctx, "varactor gates at the start")
             + characterise.code_sources("band", char["band_code"])
             + characterise.code_sources("trim", char["trim_code"])
             + [f"vhold vctrl 0 {char['vctrl_preset_v']:.6g}"]
             + characterise.oscillator("vctrl"))
    lines = [line for line in lines if not line.startswith("ikick ")]
    lines.append(f"ikick 0 tank_p pulse(0 5m {KICK_AT:.3g} 20p 20p 100p)")
    vectors = "gates.txt v(tank_p) v(tank_n) " + " ".join(f"v(xvco.{gate})" for gate in GATES)
    control = [f"tran {TMAX_RF:.3g} {GATE_SPAN:.3g} 0 {TMAX_RF:.3g}", f"wrdata {vectors}"]
    return ngspice.deck(lines, control)


def gate_presets(table):
    """Each varactor gate's start: its operating point less the largest shift of its cycle mean that
    the swing gives it."""
    time = table["time"]
    tank = measure.edges(time, table["v(tank_p)"] - table["v(tank_n)"], 0.0)
    presets = {}
    for gate in GATES:
        column = table.get(f"v(xvco.{gate})")
        if column is None:
            raise ngspice.SimulationError(f"gate run: no column v(xvco.{gate})")
        try:
            shift = measure.peak_offset(time, column, tank, column[0])
        except ValueError as error:
            raise ngspice.SimulationError(f"gate run: {gate}: {error}") from None
        presets[f"xtop.xvco.{gate}"] = float(column[0]) - shift
    return presets


def gate_run(ctx, char):
    ngspice.run(gate_deck(ctx, char), ctx["folder"], "transistor_gates")
    return gate_presets(ngspice.read_table(ctx["folder"] / "gates.txt"))


def top_deck(ctx, char, gates, control):
    """The top cell from its operating point in the locked state, with the filter at the preset, the
    varactor gates at their presets and the pump disabled, and a kick that starts the tank."""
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
            lines.append(held_enable("cp_en", FIRST_HOLD))
        else:
            lines.append(f"v{param_name(port)} {port} 0 {levels[port] * ctx['vdd']:.4g}")
    lines += ["",
              "* reference through 50 ohm, held low until the run places its first edge",
              *clock_source("ref", "ref_in", FIRST_HOLD),
              "",
              "* output loads",
              "cload_i  ck_i  0 100f",
              "cload_q  ck_q  0 100f",
              "cload_ib ck_ib 0 100f",
              "cload_qb ck_qb 0 100f",
              "",
              "* 0.5 pC into one side starts the tank",
              f"ikick 0 xtop.tank_p pulse(0 5m {KICK_AT:.3g} 20p 20p 100p)",
              characterise.prescaler_nodeset("xtop.xpsc"),
              filter_ics(["xtop.cp_out", "vctrl", "xtop.xlf.z"], char["vctrl_preset_v"]),
              ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in gates.items())]
    return ngspice.deck(lines, control + ["wrdata top.txt " + " ".join(TOP_VECTORS)])


def next_rise(half):
    """Run on to the next rising fb_clk edge."""
    return [f"stop when v(fb_clk) < {half:.6g}", "resume", "delete all",
            f"stop when v(fb_clk) > {half:.6g}", "resume", "delete all"]


def closed_control(ctx, char, span, tmax):
    """Run to the second rising fb_clk edge, place the reference STEP after it and the pump enable
    ENABLE_AFTER later, and stop span after that edge.

    ngspice keeps a pulse's breakpoints only from one that is still pending when the pulse is
    altered, and otherwise steps over the new edges. The sources' first edges therefore sit at
    FIRST_HOLD in the deck, between the first two fb_clk edges, and are moved twice: at the first
    edge to PLACEHOLDER after the second one predicted a reference period later, which is still
    ahead when the second edge is seen, and then to their places.

    At slow the first fb_clk period holds 23 tank cycles, so the placeholder lands 0.57 ns after
    the second edge and the stepped reference edge alone is taken without breakpoints. Its 100 ps
    ramp still gets twelve steps at TMAX_RF, and its error read -500.0 ps."""
    vdd, half = ctx["vdd"], ctx["vdd"] / 2
    lead = STEP - char["delay_ref_s"] - EDGE / 2

    def move(when):
        return [f"alter @vref[pulse] = [ 0 {vdd:.4g} $&{when['ref']} {EDGE:.3g} {EDGE:.3g} "
                f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g} ]",
                f"alter @vcp_en[pulse] = [ 0 {vdd:.4g} $&{when['cp']} 1e-10 1e-10 1 2 ]"]

    # control vectors carry a prefix, since a name such as hold is also a node of the top cell
    return [f"stop when v(fb_clk) < {half:.6g}",
            f"tran {tmax:.3g} {FIRST_HOLD + 2 * PERIOD + span:.6g} 0 {tmax:.3g}",
            "delete all",
            f"stop when v(fb_clk) > {half:.6g}",
            "resume",
            "delete all",
            "",
            "* first feedback edge, and both sources held just past the next one",
            f"meas tran run_fb_start when v(fb_clk)={half:.6g} rise=last",
            f"let run_hold = run_fb_start + {PERIOD + PLACEHOLDER:.6g}",
            "print run_hold",
            *move({"ref": "run_hold", "cp": "run_hold"}),
            "",
            "* second feedback edge",
            *next_rise(half),
            f"meas tran run_first when v(fb_clk)={half:.6g} rise=last",
            "",
            "* reference and pump enable placed from it",
            f"let run_ref = run_first + {lead:.6g}",
            f"let run_cp = run_first + {STEP + ENABLE_AFTER:.6g}",
            f"let run_end = run_first + {span:.6g}",
            "print run_cp",
            "print run_end",
            *move({"ref": "run_ref", "cp": "run_cp"}),
            "stop when time > $&run_end",
            "resume"]


def placed(log):
    """First feedback edge, stepped feedback edge, pump enable and end time that the run printed."""
    found = ngspice.measures(log)
    names = ("run_fb_start", "run_first", "run_cp", "run_end")
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"transistor run printed no {', '.join(missing)}")
    start, first, enable, end = (found[name] for name in names)
    if not 0 < start < FIRST_HOLD < first < enable < end:
        raise ngspice.SimulationError(f"transistor run: feedback edges at {start:.4g} and {first:.4g} s, pump enable at "
                                      f"{enable:.4g} s and end at {end:.4g} s, against the sources' hold at {FIRST_HOLD:.4g} s")
    return start, first, enable, end


def filter_level(char, table, starts):
    """The filter's charge over its whole capacitance (V), averaged over a reference period from each
    of starts. C2 sits on cp_out, the VCO's load on vctrl and C1 on the zero node."""
    values = char["filter"]
    parts = [(values["c2_f"] + WIRE_VCTRL / 2, "v(xtop.cp_out)"),
             (values["c3_f"] + char["vctrl_load_f"] + WIRE_VCTRL / 2, "v(vctrl)"),
             (values["c1_f"], "v(xtop.xlf.z)")]
    missing = [name for _, name in parts if name not in table]
    if missing:
        raise ngspice.SimulationError(f"transistor run: no column {', '.join(missing)}")
    time = table["time"]
    total = sum(capacitance for capacitance, _ in parts)
    charge = sum(capacitance * table[name] for capacitance, name in parts)
    level = []
    for start in starts:
        inside = (time >= start) & (time <= start + PERIOD)
        if np.count_nonzero(inside) < 4:
            raise ngspice.SimulationError(f"transistor run: fewer than four samples after {start:.4g} s")
        level.append(float(np.trapezoid(charge[inside], time[inside]) / (time[inside][-1] - time[inside][0]) / total))
    return np.array(level), total


def operating_point(table):
    """Each listed node's value at the operating point less its mean over the last POWER_SPAN, in lock.
    Any node beyond OP_TOLERANCE fails the run."""
    columns = {vector: table[vector] for vector in OP_VECTORS if vector in table}
    missing = [vector for vector in OP_VECTORS if vector not in columns]
    if missing:
        raise ngspice.SimulationError(f"transistor run: no column {', '.join(missing)}")
    offsets = measure.settled_offsets(table["time"], columns, POWER_SPAN)
    far = {vector: offset for vector, offset in offsets.items() if abs(offset) > OP_TOLERANCE}
    if far:
        listed = ", ".join(f"{vector} {offset * 1e3:+.1f} mV" for vector, offset in far.items())
        raise ngspice.SimulationError(f"transistor run: operating point away from lock at {listed}")
    return offsets


def start_check(table, fb, first_ref):
    """The tank swings before the stepped reference edge."""
    time = table["time"]
    late = (time >= fb[0]) & (time <= first_ref)
    if np.count_nonzero(late) < 4:
        raise ngspice.SimulationError("transistor run: no samples between the first fb_clk edge and the reference")
    swing = min(np.ptp(table["v(xtop.tank_p)"][late]), np.ptp(table["v(xtop.tank_n)"][late]))
    if swing < SWING_MIN:
        raise ngspice.SimulationError(f"transistor run: tank swing {swing:.3g} Vpp after the first fb_clk edge")
    return swing


def closed_run(ctx, char, span, name):
    """The closed run from its operating point, and the times that it placed."""
    gates = gate_run(ctx, char)
    log = ngspice.run(top_deck(ctx, char, gates, closed_control(ctx, char, span, TMAX_RF)), ctx["folder"], name)
    times = placed(log)
    table = ngspice.read_table(ctx["folder"] / "top.txt")
    return table, times


def transistor_run(ctx, char):
    table, times = closed_run(ctx, char, PERIOD + AFTER_STEP + 2e-9, "transistor")
    (ctx["folder"] / "top.txt").rename(ctx["folder"] / "transistor.txt")
    return judge_transistor(ctx, char, table, times)


def judge_transistor(ctx, char, table, times):
    start, first, enable, _ = times
    time, half = table["time"], ctx["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    tank = measure.edges(time, table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"], 0.0)
    if ref.size == 0 or fb.size < 2:
        raise ngspice.SimulationError(f"transistor run: {ref.size} reference and {fb.size} fb_clk edges")
    swing = start_check(table, fb[fb >= start - PERIOD / 4], ref[0])
    stepped, first_error = float(ref[0]), float(measure.phase_errors(ref[:2], fb)[0])

    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 * PERIOD)]
    errors = measure.phase_errors(ref, fb)
    np.savetxt(ctx["folder"] / "phase_error.txt", np.column_stack([ref, errors]), header="ref_edge_s error_s")

    # every fb_clk period from the stepped edge on
    counts = measure.cycle_counts(tank, fb[fb >= first - PERIOD / 4])

    level, capacitance = filter_level(char, table, ref[:FIRST_CYCLES + 1])
    sign, ratio = measure.correction_sign(errors[:FIRST_CYCLES + 1], level, char["kvco_hz_per_v"], char["icp_up_a"],
                                          char["icp_dn_a"], capacitance, char["icp_offset_a"] / F_REF)

    offsets = operating_point(table)
    with open(ctx["folder"] / "operating_point.txt", "w") as listing:
        listing.write("# node  operating point less its mean over the last "
                      f"{POWER_SPAN * 1e9:.0f} ns (mV)\n")
        for vector, offset in offsets.items():
            listing.write(f"{vector:24s} {offset * 1e3:+9.2f}\n")

    power = measure.supply_power(time, table["i(vdd)"], ctx["vdd"], POWER_SPAN)
    worst = max(abs(offset) for offset in offsets.values())
    return {"count_error_cycles": measure.count_error(counts, N_DIV), "correction_sign": sign,
            "correction_ratio": ratio, "power_mw": power * 1e3, "first_error_ps": first_error * 1e12,
            "step_edge_ns": stepped * 1e9, "tank_swing_v": swing, "op_worst_mv": worst * 1e3}, ref, errors


# ---------------------------------------------------------------- whole-transistor settling run

def full_run(ctx, char):
    """The closed loop on transistors for FULL_SPAN after the step, from the transistor run's start."""
    table, (_, _, enable, _) = closed_run(ctx, char, FULL_SPAN, "full")
    time, half = table["time"], ctx["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 * PERIOD)]
    first, errors = pairing(ref, fb)
    settle = ref[first] - ref[0] + measure.settle_time(ref[first:], errors, SETTLE_BOUND)
    return {"full_lock_error_ps": measure.lock_error(errors, LAST_CYCLES) * 1e12, "full_settle_ns": settle * 1e9}


# ---------------------------------------------------------------- model agreement

def model_agreement(ctx):
    """model_error_pct, with the model started from the filter state that the transistor run holds
    half a period before its stepped edge, and that state (volts beyond the lock point on vctrl and
    on C1)."""
    from gomlock import compare
    return compare.agreement(ctx["folder"], window_s=AFTER_STEP, step_s=STEP)


# ---------------------------------------------------------------- main

def stage_cpu():
    """CPU seconds of this process and every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + ngspice.child_cpu()


class Stages:
    """CPU minutes of each stage in turn, which holds because the stages run one after the other."""

    def __init__(self):
        self.minutes, self.mark = {}, stage_cpu()

    def done(self, name):
        now = stage_cpu()
        self.minutes[name], self.mark = (now - self.mark) / 60, now

    def report(self):
        for name, minutes in self.minutes.items():
            ngspice.report(f"cpu_{name}_min", minutes)
        ngspice.report("cpu_total_min", stage_cpu() / 60)


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    stages = Stages()
    char = characterise.characterise(ctx)
    stages.done("characterisation")
    print(f"trim_code = {char['trim_code']}")
    print(f"band_code = {char['band_code']}")
    for key in ("vctrl_preset_v", "kvco_hz_per_v", "vctrl_load_f", "vctrl_ripple_v", "icp_a", "icp_up_a", "icp_dn_a",
                "icp_offset_a", "delay_ref_s", "delay_fb_s"):
        ngspice.report(key, char[key])

    if os.environ.get("GOMLOCK_LOOP") == "full":
        for name, value in full_run(ctx, char).items():
            ngspice.report(name, value)
        stages.done("full")
        stages.report()
        return 0

    # one simulator at a time, since signoff gives the bench one core
    settled = settling_run(ctx, char)
    stages.done("settling")
    for name, value in settled.items():
        ngspice.report(name, value)

    figures, _, _ = transistor_run(ctx, char)
    stages.done("transistor")
    for name, value in figures.items():
        ngspice.report(name, value)

    # the model is another block's code, so any failure of it fails the bench after the other figures
    try:
        agreement, (near, zero) = model_agreement(ctx)
    except Exception as error:
        print(f"loop bench failed: model agreement: {error}", file=sys.stderr)
        return 1
    stages.done("model")
    ngspice.report("start_near_mv", near * 1e3)
    ngspice.report("start_zero_mv", zero * 1e3)
    ngspice.report("model_error_pct", agreement)
    stages.report()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
