# ------------------------------------------------------------------
# loop.py: closed loop of gomlock on transistors
# ------------------------------------------------------------------

import re
import sys

import numpy as np

from gomlock import measure, ngspice

F_VCO = 2.4e9
F_REF = 100e6
N_DIV = 24
STEP = 0.5e-9
RUN_END = 1.5e-6
LAST_CYCLES = 20
TMAX_RF = 1 / F_VCO / 50
TMAX_TRIM = 20e-12
# the tank's start-up pulls vctrl away from its preset, and the filter needs about 150 ns to recover
CLOSE = 150e-9

CONTROLS = ["band[2]", "band[1]", "band[0]", "trim[2]", "trim[1]", "trim[0]", "p[1]", "p[0]",
            "icp[1]", "icp[0]", "inj_en", "vco_en", "bias_en", "cp_en", "hold"]


# ---------------------------------------------------------------- decks

def param_name(port):
    return "c_" + re.sub(r"\W", "", port)


def top_deck(ctx, levels, body, control, ics=()):
    """The top cell with its controls as parameters (0 or 1, times vdd) and the given analyses."""
    lines = [f"* gomlock loop bench, corner {ctx['corner']}",
             f".include {ctx['header']}",
             f".include {ctx['netlist']}",
             f".include {ctx['root'] / 'spice/coil.spice'}",
             f".include {ctx['root'] / 'spice/gomlock_top.spice'}",
             ".option method=trap klu"]
    lines += [f".param {param_name(port)}={levels[port]}" for port in CONTROLS]
    lines += ["vdd vdd 0 {vdd}",
              "xtop ref_in ck_i ck_q ck_ib ck_qb " + " ".join(CONTROLS) + " ref_clk fb_clk up dn vctrl vdd 0 gomlock"]
    lines += [f"v{param_name(port)} {port} 0 {{{param_name(port)}*vdd}}" for port in CONTROLS if port != "cp_en"]
    lines += ["cload_i  ck_i  0 100f", "cload_q  ck_q  0 100f", "cload_ib ck_ib 0 100f", "cload_qb ck_qb 0 100f"]
    # 0.5 pC into one side starts the tank; an initial condition there upset the tail's operating point
    lines += ["ikick 0 xtop.tank_p pulse(0 5m 0.1n 20p 20p 100p)"]
    lines += list(body)
    lines.append(f".nodeset {prescaler_nodeset('xtop.xpsc')} {vco_nodeset(levels)}")
    if ics:
        lines.append(".ic " + " ".join(f"v({node})={value if isinstance(value, str) else f'{value:.6g}'}" for node, value in ics))
    return ngspice.deck(lines, control)


def prescaler_nodeset(instance):
    """The compensation generator has an off state as well, and the operating point can land in it,
    after which the ring takes about 200 ns to start. This steers the operating point to the on state."""
    return f"v({instance}.vctrl)=0.85 v({instance}.pb)=0.66"


def vco_nodeset(levels):
    """Without it the whole-loop deck's operating point is taken after gmin stepping fails, with the
    VCO's enable inverter half on and its tail starved, and the tank rings down for tens of ns."""
    if not levels["vco_en"]:
        return ""
    return "v(xtop.xvco.en_b)=0 v(xtop.iref_vco)=1.1 v(xtop.xvco.pbias)=1.1"


def filter_nodes(ctx):
    """Every node of the loop filter but ground, so that vctrl can be preset with the filter charged."""
    text = ctx["netlist"].read_text()
    block = re.search(r"(?ims)^\.subckt\s+loop_filter\s+(.*?)$(.*?)^\.ends", text)
    if not block:
        raise ngspice.SimulationError("the netlist has no loop_filter")
    ports = block[1].split()
    nodes = set()
    for line in block[2].replace("\n+", " ").split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xXrRcC":
            nodes.update(words[1:-1] if words[0][0] in "xX" else words[1:3])
    inner = sorted(node for node in nodes if node not in ports and node != ports[-1])
    return ["xtop.cp_out", "vctrl"] + [f"xtop.xlf.{node}" for node in inner]


# ---------------------------------------------------------------- characterisation

def base_levels(band=4, trim=4):
    levels = {port: 0 for port in CONTROLS}
    levels.update({"p[1]": 1, "p[0]": 0, "icp[1]": 0, "icp[0]": 1, "bias_en": 1, "inj_en": 1, "vco_en": 1})
    levels.update(code_levels("band", band))
    levels.update(code_levels("trim", trim))
    return levels


def code_levels(name, code):
    return {f"{name}[{bit}]": (code >> bit) & 1 for bit in range(3)}


def run_codes(ctx, name, levels_of, tran, probe, ics=(), extra=()):
    """One ngspice process that runs each code in turn and writes one table per code."""
    codes = list(range(8))
    control = []
    for code in codes:
        for port, level in levels_of(code).items():
            control.append(f"alterparam {param_name(port)}={level}")
        control += ["reset", tran, f"wrdata {name}_{code}.txt {probe}", "destroy all"]
    levels = levels_of(codes[0])
    body = ["vref ref_in 0 0", "vcp_en cp_en 0 0", *extra]
    ngspice.run(top_deck(ctx, levels, body, control, ics), ctx["folder"], name)
    return {code: ngspice.read_table(ctx["folder"] / f"{name}_{code}.txt") for code in codes}


def tank_frequency(table, start):
    time = table["time"]
    return measure.frequency(time, table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"], 0.0, start=start)


def trim_deck(ctx, control):
    """Prescaler, divider and bias with the VCO off, as in TRIM; the rest of the top is idle then."""
    lines = [f"* gomlock trim count, corner {ctx['corner']}",
             f".include {ctx['header']}",
             f".include {ctx['netlist']}",
             f".include {ctx['root'] / 'spice/coil.spice'}",
             ".option method=trap klu",
             ".param t2=1 t1=0 t0=0",
             "vdd vdd 0 {vdd}",
             "ven vdd_on 0 {vdd}",
             "xbias vdd_on iref_cp iref_vco iref_div iref_psc vdd 0 bias",
             "xvco tank_p tank_n vdd_half 0 0 0 0 iref_vco vdd 0 vco",
             "vhalf vdd_half 0 {vdd/2}",
             "xcoil tank_p tank_n 0 coil",
             "xpsc tank_p tank_n 0 trim2 trim1 trim0 iref_psc clk600 vdd 0 prescaler",
             "xmmd clk600 vdd_on 0 fb_clk vdd 0 mmd",
             "cw_clk600 clk600 0 10f",
             "cw_fb_clk fb_clk 0 20f",
             "rcp iref_cp 0 10k",
             "rdiv iref_div 0 10k",
             "vt2 trim2 0 {t2*vdd}",
             "vt1 trim1 0 {t1*vdd}",
             "vt0 trim0 0 {t0*vdd}",
             f".nodeset {prescaler_nodeset('xpsc')}",
]
    return ngspice.deck(lines, control)


def choose_trim(ctx):
    """Free-running ring counted through the divide-by-6 with the VCO off and no injection."""
    control = []
    for code in range(8):
        control += [f"alterparam t{bit}={(code >> bit) & 1}" for bit in range(3)]
        control += ["reset", f"tran {TMAX_TRIM:.3g} 100n 0 {TMAX_TRIM:.3g}", f"wrdata trim_{code}.txt v(fb_clk)", "destroy all"]
    ngspice.run(trim_deck(ctx, control), ctx["folder"], "trim")
    rates = {}
    for code in range(8):
        table = ngspice.read_table(ctx["folder"] / f"trim_{code}.txt")
        rates[code] = measure.frequency(table["time"], table["v(fb_clk)"], ctx["vdd"] / 2, start=30e-9)
    code = min(rates, key=lambda c: abs(rates[c] - F_REF))
    return code, rates


def choose_band(ctx, trim):
    """Band nearest 2.4 GHz at vctrl = VDD/2, forced by the bench so that the tank's start-up cannot pull it."""
    def levels_of(code):
        return base_levels(band=code, trim=trim)

    tables = run_codes(ctx, "band", levels_of, f"tran {TMAX_RF:.3g} 20n 0 {TMAX_RF:.3g}",
                       "v(xtop.tank_p) v(xtop.tank_n)", (), ["vtune vctrl 0 {vdd/2}"])
    rates = {code: tank_frequency(t, 12e-9) for code, t in tables.items()}
    code = min(rates, key=lambda c: abs(rates[c] - F_VCO))
    return code, rates


def preset_vctrl(ctx, band, trim):
    """Tank frequency along a vctrl staircase in the chosen band, and the vctrl of 2.4 GHz on it."""
    half = ctx["vdd"] / 2
    points = half + np.array([-0.3, -0.15, 0.0, 0.15, 0.3])
    start, segment, settle = 12e-9, 5e-9, 1.5e-9
    steps = [(0.0, points[0])]
    for index in range(1, len(points)):
        edge = start + index * segment
        steps += [(edge - 100e-12, points[index - 1]), (edge, points[index])]
    end = start + len(points) * segment
    # vctrl is forced by the bench here, since the tank's start-up pulls a floating filter for tens of ns
    body = ["vref ref_in 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)", "vcp_en cp_en 0 0",
            "vtune vctrl 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in steps) + ")"]
    control = [f"tran {TMAX_RF:.3g} {end:.6g} 0 {TMAX_RF:.3g}",
               "wrdata tune.txt v(xtop.tank_p) v(xtop.tank_n) v(ref_in) v(ref_clk)"]
    ngspice.run(top_deck(ctx, base_levels(band=band, trim=trim), body, control), ctx["folder"], "tune")
    table = ngspice.read_table(ctx["folder"] / "tune.txt")
    time, tank = table["time"], table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"]
    rates = []
    for index in range(len(points)):
        inside = (time >= start + index * segment + settle) & (time <= start + (index + 1) * segment)
        rates.append(measure.frequency(time[inside], tank[inside], 0.0))
    rates = np.array(rates)
    delay = np.median(measure.edges(time, table["v(ref_clk)"], half)[:3] - measure.edges(time, table["v(ref_in)"], half)[:3])
    for index in range(len(points) - 1):
        low, high = sorted(rates[index:index + 2])
        if low <= F_VCO <= high:
            slope = (rates[index + 1] - rates[index]) / (points[index + 1] - points[index])
            volts = points[index] + (F_VCO - rates[index]) / slope
            return volts, slope, delay
    raise ngspice.SimulationError(f"band {band} does not reach 2.4 GHz inside the tuning window: {rates}")


# ---------------------------------------------------------------- closed loop

def levels_locked(band, trim):
    return base_levels(band=band, trim=trim)


def fb_edges_open(ctx, band, trim, volts):
    """Feedback edges with the pump off and no reference. The closed run is this same circuit until
    its first reference edge, so its feedback edges fall at the same times."""
    ics = [(node, volts) for node in filter_nodes(ctx)]
    body = ["vref ref_in 0 0", "vcp_en cp_en 0 0"]
    control = [f"tran {TMAX_RF:.3g} {CLOSE + 25e-9:.3g} 0 {TMAX_RF:.3g}", "wrdata open.txt v(fb_clk)"]
    ngspice.run(top_deck(ctx, levels_locked(band, trim), body, control, ics), ctx["folder"], "open")
    table = ngspice.read_table(ctx["folder"] / "open.txt")
    return measure.edges(table["time"], table["v(fb_clk)"], ctx["vdd"] / 2)


def closed_loop(ctx, band, trim, volts, fb, delay):
    levels = levels_locked(band, trim)
    ics = [(node, volts) for node in filter_nodes(ctx)]
    late = fb[fb > CLOSE]
    if len(late) < 1:
        raise ngspice.SimulationError(f"the feedback divider gave no edge after {CLOSE:g} s")
    # reference lags the feedback by the step, so the detector starts clean after the pump is enabled
    first_ref = late[0] + STEP - delay
    enable = first_ref + 3e-9
    body = [f"vref ref_in 0 pulse(0 {{vdd}} {first_ref:.6g} 100p 100p 4.9n 10n)",
            f"vcp_en cp_en 0 pwl(0 0 {enable:.6g} 0 {enable + 100e-12:.6g} {{vdd}})"]
    control = [f"tran {TMAX_RF:.3g} {RUN_END:.3g} 0 {TMAX_RF:.3g}",
               "wrdata loop.txt v(ref_clk) v(fb_clk) v(vctrl) v(xtop.tank_p) v(xtop.tank_n) i(vdd)"]
    ngspice.run(top_deck(ctx, levels, body, control, ics), ctx["folder"], "loop")
    return ngspice.read_table(ctx["folder"] / "loop.txt"), enable


def judge(ctx, table, enable):
    time, half = table["time"], ctx["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    ref = ref[(ref > enable) & (ref < time[-1] - 0.6 / F_REF)]
    window = ref[-LAST_CYCLES - 1:]
    try:
        lock_error = measure.lock_error(measure.phase_errors(window, fb), LAST_CYCLES)
    except ValueError:
        # not locked: the nearest feedback edge still gives the size of the error
        nearest = np.array([np.min(np.abs(fb - edge)) for edge in window])
        lock_error = float(np.max(nearest[-LAST_CYCLES:]))

    # the trajectory is paired edge to edge only after the last cycle slip of the acquisition
    first, errors = len(ref), np.array([])
    for start in range(len(ref) - 1):
        try:
            first, errors = start, measure.phase_errors(ref[start:], fb)
            break
        except ValueError:
            continue
    settle = ref[first] - ref[0] + measure.settle_time(ref[first:], errors, 0.1 * STEP) if errors.size else time[-1] - ref[0]

    tank = measure.edges(time, table["v(xtop.tank_p)"] - table["v(xtop.tank_n)"], 0.0)
    cycles = np.count_nonzero((tank >= window[0]) & (tank < window[-1])) / LAST_CYCLES
    last = time >= time[-1] - 100e-9
    power = -np.trapezoid(table["i(vdd)"][last], time[last]) / (time[last][-1] - time[last][0]) * ctx["vdd"]
    figures = {"lock_error_ps": lock_error * 1e12, "settle_ns": settle * 1e9, "vco_cycles_per_ref": cycles,
               "power_mw": power * 1e3, "slipped_cycles": first}
    return figures, errors, ref[first:]


# ---------------------------------------------------------------- main

def main():
    ctx = ngspice.context()
    trim, trim_rates = choose_trim(ctx)
    band, band_rates = choose_band(ctx, trim)
    volts, gain, delay = preset_vctrl(ctx, band, trim)
    fb = fb_edges_open(ctx, band, trim, volts)
    table, enable = closed_loop(ctx, band, trim, volts, fb, delay)
    figures, errors, ref = judge(ctx, table, enable)

    print(f"trim_code = {trim}")
    print(f"band_code = {band}")
    ngspice.report("free_running_mhz", trim_rates[trim] * 6 / 1e6)
    ngspice.report("band_ghz", band_rates[band] / 1e9)
    ngspice.report("vctrl_preset_v", volts)
    ngspice.report("gain_mhz_per_v", gain / 1e6)
    for name, value in figures.items():
        ngspice.report(name, value)
    np.savetxt(ctx["folder"] / "phase_error.txt", np.column_stack([ref, errors]), header="ref_edge_s error_s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
