# ------------------------------------------------------------------
# characterise.py: block figures of the loop at one corner
# ------------------------------------------------------------------

import json
import sys

import numpy as np

from gomlock import measure, ngspice

F_VCO    = 2.4e9
F_REF    = 100e6
N_DIV    = 24
CODES    = 8
TRIM_MID = 4

TMAX_RF   = 1 / F_VCO / 50
TMAX_TRIM = 30e-12
# 50 ps read the effective pump current 1.8 % high at typical, so the pump keeps 25 ps
TMAX_PUMP = 25e-12

# The ring is still speeding up by about 0.1 % when the window closes. The trim rates read up to
# 0.19 MHz below the fb_clk count over 12 to 45 ns at all three corners (measured), against a code
# step of 3.5 to 3.9 MHz, and every corner picks the same code.
TRIM_END   = 25e-9
TRIM_START = 12e-9
MMD_RATIO  = N_DIV // 4

BAND_END   = 7e-9
BAND_START = 3e-9

# The varactor gates sit on bias levels that the tank's start throws by tens of mV, and they return
# over about 40 ns. After a step, vctrl and the gates settle to 1 % in about 20 ns through R3.
TUNE_STEPS   = (-0.5, -0.25, 0.0, 0.25, 0.5)
TUNE_FIRST   = 45e-9
TUNE_HOLD    = 25e-9
TUNE_WINDOW  = 5e-9
TUNE_RAMP    = 0.2e-9
TANK_STARTED = 6e-9

PUMP_OFFSET = 0.5e-9
PUMP_CYCLES = 7
PUMP_SKIP   = 2

SWING_MIN = 0.4

KEYS = ("corner", "process", "vdd", "temp", "n_div", "trim_code", "trim_rates_hz", "band_code", "band_rates_hz",
        "tune_vctrl_v", "tune_freq_hz", "vctrl_preset_v", "kvco_hz_per_v", "vctrl_load_f", "vctrl_ripple_v",
        "icp_a", "icp_up_a", "icp_dn_a", "icp_offset_a", "filter", "delay_ref_s", "delay_fb_s", "fb_rise_s")
FILTER_KEYS = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")


# ---------------------------------------------------------------- deck pieces

def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def preamble(ctx, title):
    return [f"* gomlock characterisation: {title}, corner {ctx['corner']}",
            f".include {ctx['header']}",
            f".include {ctx['netlist']}",
            f".include {ctx['root'] / 'spice/coil.spice'}",
            ".option method=trap klu",
            "",
            "* supply and fixed levels",
            "vdd   vdd   0  {vdd}",
            "von   on    0  {vdd}",
            "voff  off   0  0"]


def code_sources(name, code):
    """Three control bits as parameters, so alterparam can step the code."""
    lines = [f".param {name}{bit}={level}" for bit, level in enumerate(bits(code))]
    lines += [f"v{name}{bit}  {name}{bit}  0  {{{name}{bit}*vdd}}" for bit in range(3)]
    return lines


def alter_code(name, code):
    return [f"alterparam {name}{bit}={level}" for bit, level in enumerate(bits(code))]


def diode_load(node, name):
    """Diode-connected nfet as the mirror input that a bias output feeds."""
    return (f"x{name} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
            "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1")


def pmos_diode_load(node, name):
    """Diode-connected pfet to VDD, sized as the VCO's tail mirror input (MBIAS), for iref_vco
    where no VCO takes it. iref_vco is the bias cell's only sink output."""
    return (f"x{name} {node} {node} vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 "
            "ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1")


def fb_clk_load():
    """The detector's feedback flop, which is all that fb_clk drives in the top cell besides its wire."""
    return ["* the detector's fb flop as the load of fb_clk",
            "xfbflop fb_clk vdd vdd 0 0 vdd vdd fb_q sky130_fd_sc_hd__dfrtp_1",
            "cw_fb_clk fb_clk 0 20f"]


def oscillator(vctrl_node):
    """VCO, coil and the blocks that load the tank: prescaler with the mmd, and div2_cml."""
    return ["",
            "* bias",
            "xbias on iref_cp iref_vco iref_div iref_psc vdd 0 bias",
            diode_load("iref_cp", "cpin"),
            "",
            "* VCO and its loads",
            f"xvco   tank_p tank_n {vctrl_node} band2 band1 band0 on iref_vco vdd 0 vco",
            "xcoil  tank_p tank_n 0 coil",
            "xpsc   tank_p tank_n on trim2 trim1 trim0 iref_psc clk600 vdd 0 prescaler",
            "xmmd   clk600 on off fb_clk vdd 0 mmd",
            "xdiv   tank_p tank_n i_p i_n q_p q_n iref_div vdd 0 div2_cml",
            *fb_clk_load(),
            "",
            "* Each div2_cml output drives two out_buf inputs, which are replaced by 17 fF each (their",
            "* input capacitance at 1.2 GHz, typical corner) plus the 15 fF wire. Band and tuning",
            "* frequencies read within 60 kHz of the deck with the buffers at all three corners.",
            "cl_i_p    i_p    0  49f",
            "cl_i_n    i_n    0  49f",
            "cl_q_p    q_p    0  49f",
            "cl_q_n    q_n    0  49f",
            "cw_tank_p tank_p 0  30f",
            "cw_tank_n tank_n 0  30f",
            "",
            "* 0.5 pC into one side starts the tank",
            "ikick 0 tank_p pulse(0 5m 0.1n 20p 20p 100p)",
            prescaler_nodeset("xpsc")]


def prescaler_nodeset(instance):
    """The compensation generator also has an off state, and the operating point can land in it,
    after which the ring takes about 200 ns to start. This steers the operating point to the on state."""
    return f".nodeset v({instance}.vctrl)=0.85 v({instance}.pb)=0.66"


def check_swing(tank_p, tank_n, what):
    swing = min(np.ptp(tank_p), np.ptp(tank_n))
    if swing < SWING_MIN:
        raise ngspice.SimulationError(f"{what}: tank swing {swing:.3g} Vpp, the VCO did not start")


# ---------------------------------------------------------------- trim

def trim_rates(ctx):
    """fb_clk rate of the free-running ring for every trim code, VCO off and injection off as in TRIM."""
    lines = preamble(ctx, "trim count") + code_sources("trim", TRIM_MID) + [
        "",
        "* bias, idle VCO, prescaler and divider",
        "xbias on iref_cp iref_vco iref_div iref_psc vdd 0 bias",
        diode_load("iref_cp", "cpin"),
        diode_load("iref_div", "divin"),
        "",
        "* The idle VCO, coil and detector stay in this deck although the count needs only the",
        "* prescaler and the mmd. Without them the operating point at fast, trim code 4, failed",
        "* and ngspice sat in its transient operating point.",
        "xvco  tank_p tank_n vhalf off off off off iref_vco vdd 0 vco",
        "vhalf vhalf 0 {vdd/2}",
        "xcoil tank_p tank_n 0 coil",
        "xpsc  tank_p tank_n off trim2 trim1 trim0 iref_psc clk600 vdd 0 prescaler",
        "xmmd  clk600 on off fb_clk vdd 0 mmd",
        "xpfd  off fb_clk up upb dn dnb vdd 0 pfd",
        "cw_fb_clk fb_clk 0 20f",
        "",
        "* 30 uA for 0.3 ns into one ring node, since a balanced ring with no injection can sit still",
        "ikick xpsc.o1p 0 pulse(0 30u 0.1n 0.1n 0.1n 0.3n)",
        prescaler_nodeset("xpsc")]
    control = []
    for code in range(CODES):
        control += alter_code("trim", code)
        control += ["reset", f"tran {TMAX_TRIM:.3g} {TRIM_END:.3g} 0 {TMAX_TRIM:.3g}",
                    f"wrdata trim_{code}.txt v(clk600) v(fb_clk)", "destroy all"]
    ngspice.run(ngspice.deck(lines, control), ctx["folder"], "char_trim")

    rates = []
    for code in range(CODES):
        table = ngspice.read_table(ctx["folder"] / f"trim_{code}.txt")
        rates.append(trim_rate(table["time"], table["v(clk600)"], table["v(fb_clk)"], ctx["vdd"] / 2, f"trim {code}"))
    return rates


def trim_rate(time, clk600, fb_clk, level, what):
    """fb_clk rate as clk600's mean rate after TRIM_START over MMD_RATIO. fb_clk has only one or two
    edges in the window, so it serves to check that the mmd divides by MMD_RATIO."""
    ring = measure.edges(time, clk600, level)
    fb = measure.edges(time, fb_clk, level)
    if fb.size < 2:
        raise ngspice.SimulationError(f"{what}: {fb.size} fb_clk edges, the mmd is not dividing")
    counts = [np.count_nonzero((ring > first) & (ring <= second)) for first, second in zip(fb[:-1], fb[1:])]
    if any(count != MMD_RATIO for count in counts):
        raise ngspice.SimulationError(f"{what}: {counts} clk600 cycles between fb_clk edges, not {MMD_RATIO}")
    return measure.frequency(time, clk600, level, start=TRIM_START) / MMD_RATIO


# ---------------------------------------------------------------- band

def band_rates(ctx, trim):
    """Tank frequency of every band with vctrl held at VDD/2, as the band search holds it."""
    lines = (preamble(ctx, "band frequencies") + code_sources("band", 0) + code_sources("trim", trim)
             + ["vhold vctrl 0 {vdd/2}"] + oscillator("vctrl"))
    control = []
    for code in range(CODES):
        control += alter_code("band", code)
        control += ["reset", f"tran {TMAX_RF:.3g} {BAND_END:.3g} 0 {TMAX_RF:.3g}",
                    f"wrdata band_{code}.txt v(tank_p) v(tank_n)", "destroy all"]
    ngspice.run(ngspice.deck(lines, control), ctx["folder"], "char_band")

    rates = []
    for code in range(CODES):
        table = ngspice.read_table(ctx["folder"] / f"band_{code}.txt")
        late = table["time"] >= BAND_START
        check_swing(table["v(tank_p)"][late], table["v(tank_n)"][late], f"band {code}")
        tank = table["v(tank_p)"] - table["v(tank_n)"]
        rates.append(measure.frequency(table["time"], tank, 0.0, start=BAND_START))
    return rates


# ---------------------------------------------------------------- tuning curve

def step_times(count):
    """Times at which the staircase leaves each of its count levels, which end their windows."""
    return [TUNE_FIRST + index * TUNE_HOLD for index in range(count)]


def staircase(levels):
    points = [(0.0, levels[0])]
    for index, stop in enumerate(step_times(len(levels))[:-1]):
        points += [(stop, levels[index]), (stop + TUNE_RAMP, levels[index + 1])]
    return "pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def mean_over(time, value, mask):
    return float(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def ripple(time, value, period):
    """Half the peak-to-peak of what is left after a running mean over one period."""
    grid = np.arange(time[0], time[-1], period / 50)
    sampled = np.interp(grid, time, value)
    slow = np.convolve(sampled, np.ones(50) / 50, mode="valid")
    fast = sampled[25:25 + slow.size] - slow
    return float(np.ptp(fast) / 2)


def fb_delay(time, tank, clk600, fb_clk, half, start):
    """Tank rising crossing to the clk600 edge that follows it, plus that edge to the fb_clk edge."""
    tank_edges = measure.edges(time, tank, 0.0)
    clk_edges = measure.edges(time, clk600, half)
    fb_edges = measure.edges(time, fb_clk, half)
    fb_edges = fb_edges[fb_edges >= start]
    delays = []
    for edge in fb_edges:
        clk = clk_edges[clk_edges < edge]
        if clk.size == 0:
            continue
        tank_before = tank_edges[tank_edges < clk[-1]]
        if tank_before.size == 0:
            continue
        delays.append(edge - tank_before[-1])
    if len(delays) < 2:
        raise ngspice.SimulationError(f"{len(delays)} fb_clk edges to time against the tank")
    return float(np.median(delays))


def rise_time(time, value, vdd, start):
    low = measure.edges(time, value, 0.2 * vdd)
    high = measure.edges(time, value, 0.8 * vdd)
    low = low[low >= start]
    rises = [high[high > edge][0] - edge for edge in low if np.any(high > edge)]
    if not rises:
        raise ngspice.SimulationError("no fb_clk rising edge to time")
    return float(np.median(rises))


def tuning_deck(ctx, band, trim, source, level, end, vectors):
    """The oscillator with vctrl fed from source through the loop filter, so that vctrl reaches the
    VCO through the filter's own impedance and carries the tank's ripple as it does in the loop."""
    lines = (preamble(ctx, "tuning curve") + code_sources("band", band) + code_sources("trim", trim)
             + ["", "* filter between the bench's source and the VCO",
                f"vstair lf_in 0 {source}",
                "xlf    lf_in vctrl 0 loop_filter",
                "cw_vctrl vctrl 0 20f",
                "vprobe vctrl vctrl_vco 0"]
             + oscillator("vctrl_vco"))
    filter_ics = ".ic " + " ".join(f"v({node})={level:.6g}" for node in ("lf_in", "vctrl", "vctrl_vco", "xlf.z"))
    control = [f"tran {TMAX_RF:.3g} {end:.6g} 0 {TMAX_RF:.3g}", f"wrdata {vectors}"]
    return ngspice.deck(lines + [filter_ics], control)


def read_staircase(time, tank, vctrl, current, count):
    """Frequency, mean vctrl, charge into the VCO and vctrl ripple over whole tank cycles in the
    window that ends each level of the staircase."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    volts, rates, charges, ripples = [], [], [], []
    for index, stop in enumerate(step_times(count)):
        inside = (time >= stop - TUNE_WINDOW) & (time <= stop)
        found = measure.edges(time[inside], tank[inside], 0.0)
        if found.size < 3:
            raise ngspice.SimulationError(f"tuning point {index}: {found.size} tank edges")
        whole = (time >= found[0]) & (time <= found[-1])
        rates.append((found.size - 1) / (found[-1] - found[0]))
        volts.append(mean_over(time, vctrl, whole))
        charges.append(mean_over(time, charge, whole))
        ripples.append(ripple(time[whole], vctrl[whole], 1 / rates[-1]))
    return np.array(volts), np.array(rates), np.array(charges), ripples


def tuning(ctx, band, trim):
    """Tank frequency along a staircase of vctrl levels about VDD/2, each held until the varactor
    gates have settled."""
    half = ctx["vdd"] / 2
    levels = [half + step for step in TUNE_STEPS]
    end = step_times(len(levels))[-1]
    vectors = "tune.txt v(tank_p) v(tank_n) v(vctrl) i(vprobe) v(clk600) v(fb_clk)"
    ngspice.run(tuning_deck(ctx, band, trim, staircase(levels), levels[0], end, vectors), ctx["folder"], "char_tune")

    table = ngspice.read_table(ctx["folder"] / "tune.txt")
    time, vctrl = table["time"], table["v(vctrl)"]
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    check_swing(table["v(tank_p)"][time > TANK_STARTED], table["v(tank_n)"][time > TANK_STARTED], "tuning")
    volts, rates, charges, ripples = read_staircase(time, tank, vctrl, table["i(vprobe)"], len(levels))

    loads = np.diff(charges) / np.diff(volts)
    middle = len(levels) // 2
    delay = fb_delay(time, tank, table["v(clk600)"], table["v(fb_clk)"], half, TANK_STARTED)
    rise = rise_time(time, table["v(fb_clk)"], ctx["vdd"], TANK_STARTED)
    return {"tune_vctrl_v": volts, "tune_freq_hz": rates, "vctrl_load_f": float(np.median(loads)),
            "vctrl_ripple_v": ripples[middle], "delay_fb_s": delay, "fb_rise_s": rise}


def frequency_at_half(ctx, band, trim):
    """Tank frequency with vctrl held at VDD/2 through the filter, read where the staircase reads
    its first level."""
    vectors = "half.txt v(tank_p) v(tank_n) v(vctrl) i(vprobe)"
    half = ctx["vdd"] / 2
    ngspice.run(tuning_deck(ctx, band, trim, f"dc {half:.6g}", half, TUNE_FIRST, vectors), ctx["folder"], "char_half")
    table = ngspice.read_table(ctx["folder"] / "half.txt")
    time = table["time"]
    check_swing(table["v(tank_p)"][time > TANK_STARTED], table["v(tank_n)"][time > TANK_STARTED], "vctrl at VDD/2")
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    return float(read_staircase(time, tank, table["v(vctrl)"], table["i(vprobe)"], 1)[1][0])


def preset(volts, rates, target=F_VCO):
    """vctrl where the curve crosses target, and the slope of that segment."""
    for index in range(len(volts) - 1):
        low, high = sorted(rates[index:index + 2])
        if low <= target <= high:
            slope = (rates[index + 1] - rates[index]) / (volts[index + 1] - volts[index])
            return float(volts[index] + (target - rates[index]) / slope), float(slope)
    raise ngspice.SimulationError(f"the chosen band does not reach {target:g} Hz: {list(rates)}")


# ---------------------------------------------------------------- pump and reference buffer

def pump_deck(ctx, vctrl, vctrl_load, runs):
    """ref_buf, pfd, cp and the filter with fb_clk a set time after ref_in, one transient a run."""
    period = 1 / F_REF
    first = 5e-9
    end = first + (PUMP_CYCLES + 0.5) * period
    lines = preamble(ctx, "pump current") + [
        ".param offset=0",
        "",
        "* reference and feedback through 50 ohm",
        f"vref  ref_src 0 pulse(0 {{vdd}} {first:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "rref  ref_src ref_in 50",
        f"vfb   fb_src  0 pulse(0 {{vdd}} {{{first:.6g}+offset}} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "rfb   fb_src  fb_clk 50",
        "",
        "* reference path, pump and filter",
        "xref  ref_in ref_clk vdd 0 ref_buf",
        "xpfd  ref_clk fb_clk up upb dn dnb vdd 0 pfd",
        "xcp   up upb dn dnb cp_out off on off on iref_cp vdd 0 cp",
        "vprobe cp_out lf_in 0",
        "xlf   lf_in vctrl 0 loop_filter",
        "xbias on iref_cp iref_vco iref_div iref_psc vdd 0 bias",
        pmos_diode_load("iref_vco", "vcoin"),
        diode_load("iref_div", "divin"),
        diode_load("iref_psc", "pscin"),
        "",
        "* the VCO's measured load on vctrl, and wire loads",
        f"cvco     vctrl   0  {vctrl_load:.4g}",
        "cw_vctrl vctrl   0  20f",
        "cw_cp    cp_out  0  20f",
        "cw_up    up      0  5f",
        "cw_dn    dn      0  5f",
        "cw_fb    fb_clk  0  20f",
        ".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in ("cp_out", "lf_in", "vctrl", "xlf.z"))]
    control = []
    for name, offset in runs:
        control += [f"alterparam offset={offset:.6g}", "reset",
                    f"tran {TMAX_PUMP:.3g} {end:.6g} 0 {TMAX_PUMP:.3g}",
                    f"wrdata pump_{name}.txt v(ref_in) v(ref_clk) v(fb_clk) i(vprobe)", "destroy all"]
    return ngspice.deck(lines, control)


def pump_cycle(ctx, name):
    """Reference buffer delay, mean phase error at the detector and charge into the filter per
    reference cycle of one pump run, over whole cycles after the first PUMP_SKIP."""
    period = 1 / F_REF
    half = ctx["vdd"] / 2
    table = ngspice.read_table(ctx["folder"] / f"pump_{name}.txt")
    time = table["time"]
    ref_in = measure.edges(time, table["v(ref_in)"], half)
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    count = min(ref_in.size, ref.size, PUMP_CYCLES)
    if count < PUMP_SKIP + 3:
        raise ngspice.SimulationError(f"pump run {name}: {ref.size} reference edges")
    delay = float(np.median(ref[:count] - ref_in[:count]))
    errors = measure.phase_errors(ref[:count], fb)

    # whole cycles, each from half a period before its reference edge
    current = table["i(vprobe)"]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    start, stop = ref[PUMP_SKIP] - period / 2, ref[count - 1] - period / 2
    cycles = count - 1 - PUMP_SKIP
    return delay, float(np.mean(errors[PUMP_SKIP:count])), float((np.interp(stop, time, charge) - np.interp(start, time, charge)) / cycles)


def pump_sides(errors, charges):
    """Up current, down current and charge at zero error from three (error, charge) points, with
    Q = q0 + up * max(e, 0) + dn * min(e, 0). The secant through the outer two is kept as icp_a."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size != 3 or not (errors.max() > 0 > errors.min()):
        raise ValueError(f"pump: errors {list(errors)} do not straddle zero")
    matrix = np.column_stack([np.ones(3), np.maximum(errors, 0), np.minimum(errors, 0)])
    q0, up, down = np.linalg.solve(matrix, charges)
    if not (up > 0 and down > 0):
        raise ValueError(f"pump: up {up:.3g} A, down {down:.3g} A")
    secant = (charges[errors.argmax()] - charges[errors.argmin()]) / (errors.max() - errors.min())
    return float(up), float(down), float(q0), float(secant)


def pump(ctx, vctrl, vctrl_load):
    """Charge into the filter per reference cycle with fb_clk a known time after and before ref_clk,
    and then level with it, through ref_buf, pfd and cp as in the loop, with vctrl near the lock point.
    The level run places fb_clk by the reference buffer's delay from the first two."""
    outer = (("late", PUMP_OFFSET), ("early", -PUMP_OFFSET))
    ngspice.run(pump_deck(ctx, vctrl, vctrl_load, outer), ctx["folder"], "char_pump")
    found = [pump_cycle(ctx, name) for name, _ in outer]
    delay = float(np.mean([delay for delay, _, _ in found]))
    ngspice.run(pump_deck(ctx, vctrl, vctrl_load, [("level", delay)]), ctx["folder"], "char_pump_level")
    found.append(pump_cycle(ctx, "level"))
    up, down, q0, secant = pump_sides([error for _, error, _ in found], [charge for _, _, charge in found])
    return {"icp_a": secant, "icp_up_a": up, "icp_dn_a": down, "icp_offset_a": q0 * F_REF,
            "delay_ref_s": delay, "pump_level_error_s": found[2][1]}


# ---------------------------------------------------------------- filter

def filter_values(ctx):
    """Element values of loop_filter from two small-signal admittances and a fit."""
    lines = preamble(ctx, "filter admittance")[:5] + [
        "",
        "* admittance at the input, output open",
        "vin  a 0 dc 0 ac 1",
        "xfa  a open 0 loop_filter",
        "",
        "* admittance at the output, input grounded",
        "vout b 0 dc 0 ac 1",
        "xfb  0 b 0 loop_filter"]
    control = ["ac dec 20 10k 10g",
               "let freq = real(frequency)",
               "let yin_re = -real(i(vin))", "let yin_im = -imag(i(vin))",
               "let yout_re = -real(i(vout))", "let yout_im = -imag(i(vout))",
               "wrdata filter.txt freq yin_re yin_im yout_re yout_im"]
    ngspice.run(ngspice.deck(lines, control), ctx["folder"], "char_filter")
    table = ngspice.read_table(ctx["folder"] / "filter.txt")
    return fit_filter(table["freq"], table["yin_re"] + 1j * table["yin_im"], table["yout_re"] + 1j * table["yout_im"])


def fit_filter(freq, y_in, y_out):
    """R1, C1, C2, R3, C3 of the third-order filter from its input admittance (output open)
    and its output admittance (input grounded)."""
    from scipy.optimize import least_squares

    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    if freq.size < 10 or not (np.all(np.isfinite(y_in)) and np.all(np.isfinite(y_out))):
        raise ValueError("filter admittance is short or not finite")

    def branch(r, c):
        return s * c / (1 + s * r * c)

    def output(logs):
        r3, c3 = np.exp(logs)
        return (s * c3 + 1 / r3) / y_out - 1

    fit = least_squares(lambda x: np.concatenate([output(x).real, output(x).imag]), np.log([2e3, 1e-12]))
    r3, c3 = np.exp(fit.x)

    def inner(logs):
        r1, c1, c2 = np.exp(logs)
        return (s * c2 + branch(r1, c1) + branch(r3, c3)) / y_in - 1

    fit = least_squares(lambda x: np.concatenate([inner(x).real, inner(x).imag]), np.log([5e3, 70e-12, 3.5e-12]))
    r1, c1, c2 = np.exp(fit.x)
    worst = float(np.max(np.abs(inner(fit.x))))
    if worst > 0.1:
        raise ValueError(f"filter fit leaves {100 * worst:.0f} % error")
    return {"r1_ohm": float(r1), "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": float(r3), "c3_f": float(c3)}


# ---------------------------------------------------------------- all of it

def characterise(ctx):
    trim_hz = trim_rates(ctx)
    trim = int(np.argmin(np.abs(np.array(trim_hz) - F_REF)))

    band_hz = band_rates(ctx, trim)
    band = int(np.argmin(np.abs(np.array(band_hz) - F_VCO)))
    curve = tuning(ctx, band, trim)
    vctrl, kvco = preset(curve["tune_vctrl_v"], curve["tune_freq_hz"])
    pumped = pump(ctx, vctrl, curve["vctrl_load_f"])
    values = filter_values(ctx)

    result = {"corner": ctx["corner"], "process": ctx["process"], "vdd": ctx["vdd"], "temp": ctx["temp"],
              "n_div": N_DIV, "trim_code": trim, "trim_rates_hz": list(map(float, trim_hz)),
              "band_code": band, "band_rates_hz": list(map(float, band_hz)),
              "tune_vctrl_v": list(map(float, curve["tune_vctrl_v"])),
              "tune_freq_hz": list(map(float, curve["tune_freq_hz"])),
              "vctrl_preset_v": vctrl, "kvco_hz_per_v": kvco, "vctrl_load_f": curve["vctrl_load_f"],
              "vctrl_ripple_v": curve["vctrl_ripple_v"], "icp_a": pumped["icp_a"], "icp_up_a": pumped["icp_up_a"],
              "icp_dn_a": pumped["icp_dn_a"], "icp_offset_a": pumped["icp_offset_a"],
              "pump_level_error_s": pumped["pump_level_error_s"], "filter": values,
              "delay_ref_s": pumped["delay_ref_s"], "delay_fb_s": curve["delay_fb_s"], "fb_rise_s": curve["fb_rise_s"]}
    (ctx["folder"] / "characterisation.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def load(path):
    """characterisation.json, checked for every key and a finite value in each."""
    try:
        data = json.loads(open(path).read())
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a table of values")
    missing = [key for key in KEYS if key not in data] + [key for key in FILTER_KEYS if key not in data.get("filter", {})]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    numbers = [data[key] for key in KEYS if key not in ("corner", "process", "filter")] + list(data["filter"].values())
    try:
        flat = np.concatenate([np.atleast_1d(np.asarray(value, dtype=float)) for value in numbers])
    except (TypeError, ValueError):
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(flat)):
        raise ValueError(f"{path}: a value is not finite")
    return data


def main():
    ctx = ngspice.context()
    result = characterise(ctx)
    for key in ("trim_code", "band_code", "vctrl_preset_v", "kvco_hz_per_v", "vctrl_load_f", "vctrl_ripple_v",
                "icp_a", "icp_up_a", "icp_dn_a", "icp_offset_a", "delay_ref_s", "delay_fb_s", "fb_rise_s"):
        ngspice.report(key, result[key])
    for key, value in result["filter"].items():
        ngspice.report(key, value)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
