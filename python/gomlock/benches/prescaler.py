# ------------------------------------------------------------------
# prescaler.py: trim at 27 C, then lock range at the corner
# ------------------------------------------------------------------

import sys

import numpy as np

from gomlock import measure, ngspice

F_CLK      = 600e6          # clk600 target
RATIO      = 4
DIVIDE     = 6              # mmd setting during trim, p[1:0] = 2'b10
CODES      = 8
TRIM_TEMP  = 27

AMPLITUDE  = 0.4            # V per side, 0.8 Vpp
SOURCE     = 200            # ohm per side
TANK_CM    = 0.9
TMAX       = 1 / (3e9 * 50)

FREE_STOP  = 70e-9
FREE_START = 25e-9
LOCK_STOP  = 80e-9
LOCK_START = 40e-9

COARSE     = np.linspace(0.70, 1.30, 13)
FINE       = 5              # points inside each edge bracket


# ---------------------------------------------------------------- decks

def bits(code):
    return [(code >> index) & 1 for index in (2, 1, 0)]


def circuit(ctx, trim_temp):
    """Bias cell, prescaler and mmd, with the injection from a 200 ohm source per side."""
    lines = [f"* prescaler bench, corner {ctx['corner']}",
             f".include {ctx['header']}"]
    if trim_temp:
        lines.append(f".temp {TRIM_TEMP}")
    lines += [f".include {ctx['netlist']}",
              ".option method=trap",
              ".param b2=0 b1=0 b0=0 en=0 amp=0 finj=2.4g",
              "",
              "* supplies and controls",
              "vdd     vdd     0  {vdd}",
              "vpsc    vdd_psc 0  {vdd}",
              "vbiasen bias_en 0  {vdd}",
              "vinjen  inj_en  0  {en*vdd}",
              "vtrim2  trim2   0  {b2*vdd}",
              "vtrim1  trim1   0  {b1*vdd}",
              "vtrim0  trim0   0  {b0*vdd}",
              "vp1     p1      0  {vdd}",
              "vp0     p0      0  0",
              "",
              "* bias cell, other outputs into their blocks' diode-connected inputs",
              "xbias bias_en iref_cp iref_vco iref_div iref_psc vdd 0 bias",
              "xcpin  iref_cp  iref_cp  0   0   sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1",
              "xdivin iref_div iref_div 0   0   sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1",
              "xvcoin iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 "
              "nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1",
              "",
              "* injection, antiphase sines at the tank common mode",
              f"vinjp src_p 0 dc {TANK_CM} sin({TANK_CM} {{amp}} {{finj}})",
              f"vinjn src_n 0 dc {TANK_CM} sin({TANK_CM} {{-amp}} {{finj}})",
              f"rinjp src_p inj_p {SOURCE}",
              f"rinjn src_n inj_n {SOURCE}",
              "",
              "* prescaler, mmd at divide-by-6, a flip-flop clock input as the mmd load",
              "xpsc inj_p inj_n inj_en trim2 trim1 trim0 iref_psc clk600 vdd_psc 0 prescaler",
              "xmmd clk600 p1 p0 fb_clk vdd 0 mmd",
              "xpfd fb_clk 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1",
              "",
              "* start-up kick into one ring node, 30 uA for 0.3 ns",
              "ikick xpsc.o1p 0 pulse(0 30u 0.1n 0.1n 0.1n 0.3n)"]
    return lines


def point(settings, stop, name):
    """Control lines for one transient with the given parameters."""
    lines = [f"alterparam {key}={value}" for key, value in settings.items()]
    lines += ["reset", f"tran {TMAX / 4:.4g} {stop:.6g} 0 {TMAX:.4g}",
              f"wrdata {name}.txt v(clk600) v(fb_clk) i(vpsc)"]
    return lines


def waveform(ctx, name):
    table = ngspice.read_table(ctx["folder"] / f"{name}.txt")
    return table["time"], table["v(clk600)"], table["v(fb_clk)"], -table["i(vpsc)"]


# ---------------------------------------------------------------- trim at 27 C

def trim(ctx):
    control = []
    for code in range(CODES):
        b2, b1, b0 = bits(code)
        control += point({"b2": b2, "b1": b1, "b0": b0, "en": 0, "amp": 0}, FREE_STOP, f"trim{code}")
    ngspice.run(ngspice.deck(circuit(ctx, True), control), ctx["folder"], "prescaler_trim")

    level = ctx["vdd"] / 2
    frequencies, powers = [], []
    for code in range(CODES):
        time, clk, fb, current = waveform(ctx, f"trim{code}")
        f_clk = measure.frequency(time, clk, level, FREE_START)
        f_fb = measure.frequency(time, fb, level, FREE_START)
        if abs(f_clk / f_fb / DIVIDE - 1) > 0.01:
            raise ngspice.SimulationError(f"trim code {code}: fb_clk is clk600 / {f_clk / f_fb:.2f}, not / {DIVIDE}")
        frequencies.append(f_clk)
        after = time >= FREE_START
        powers.append(ctx["vdd"] * np.trapezoid(current[after], time[after]) / (time[after][-1] - time[after][0]))

    # the code nearest the target, as the logic keeps the nearer of a code and its neighbour
    code = int(np.argmin(np.abs(np.array(frequencies) - F_CLK)))
    return code, np.array(frequencies), powers[code]


# ---------------------------------------------------------------- lock at the corner temperature

def sweep(ctx, code, f_inj, name):
    b2, b1, b0 = bits(code)
    control = []
    for index, frequency in enumerate(f_inj):
        control += point({"b2": b2, "b1": b1, "b0": b0, "en": 1, "amp": AMPLITUDE, "finj": f"{frequency:.6e}"},
                         LOCK_STOP, f"{name}{index}")
    ngspice.run(ngspice.deck(circuit(ctx, False), control), ctx["folder"], f"prescaler_{name}")

    flags = []
    for index, frequency in enumerate(f_inj):
        time, clk, _, _ = waveform(ctx, f"{name}{index}")
        try:
            flags.append(measure.locked(time, clk, frequency, RATIO, LOCK_START, level=ctx["vdd"] / 2))
        except ValueError:
            flags.append(False)         # too few output edges: the ring stalled
    return flags


def free_running(ctx, code):
    b2, b1, b0 = bits(code)
    control = point({"b2": b2, "b1": b1, "b0": b0, "en": 0, "amp": 0}, FREE_STOP, "free")
    ngspice.run(ngspice.deck(circuit(ctx, False), control), ctx["folder"], "prescaler_free")
    time, clk, _, _ = waveform(ctx, "free")
    return measure.frequency(time, clk, ctx["vdd"] / 2, FREE_START)


def lock_edges(ctx, code, centre):
    coarse = centre * COARSE
    flags = sweep(ctx, code, coarse, "coarse")
    step = coarse[1] - coarse[0]

    # widen the sweep on a side that is still locked at its end
    outer = []
    if flags[0]:
        outer += list(coarse[0] - step * np.arange(1, 4))
    if flags[-1]:
        outer += list(coarse[-1] + step * np.arange(1, 4))
    if outer:
        flags += sweep(ctx, code, outer, "outer")
        coarse = np.concatenate((coarse, outer))
    low, high = measure.lock_range(coarse, flags, centre)

    # refine between each edge and its unlocked neighbour
    inside = np.arange(1, FINE + 1) / (FINE + 1) * step
    fine = np.concatenate((low - step + inside, high + inside))
    flags += sweep(ctx, code, fine, "fine")
    return measure.lock_range(np.concatenate((coarse, fine)), flags, centre)


# ---------------------------------------------------------------- main

def main():
    ctx = ngspice.context()
    code, frequencies, power = trim(ctx)
    f_free = frequencies[code]
    centre = RATIO * f_free

    f_hot = free_running(ctx, code)
    low, high = lock_edges(ctx, code, centre)

    steps = np.diff(frequencies) / frequencies[:-1] * 100
    ngspice.report("trim_code", code)
    ngspice.report("free_running_mhz", f_free / 1e6)
    ngspice.report("free_running_mid_mhz", (frequencies[3] + frequencies[4]) / 2e6)
    ngspice.report("trim_step_pct", steps.mean())
    ngspice.report("trim_range_pct", (frequencies[-1] / frequencies[0] - 1) * 100)
    ngspice.report("drift_pct", (f_hot / f_free - 1) * 100)
    ngspice.report("lock_low_ghz", low / 1e9)
    ngspice.report("lock_high_ghz", high / 1e9)
    ngspice.report("center_offset_pct", ((low + high) / 2 / centre - 1) * 100)
    ngspice.report("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)
