# ------------------------------------------------------------------
# vco.py: VCO bands, swing, gain and vctrl load
# ------------------------------------------------------------------

import re
import sys

import numpy as np

from gomlock import measure, ngspice

F_TARGET = 2.4e9
BANDS    = 8
POINTS   = 7            # tuning points a band
MARGIN   = 0.3          # tuning window is MARGIN to vdd - MARGIN (V)
TMAX     = 1 / F_TARGET / 50

START    = 20e-9        # start-up at each tuning point
SEGMENT  = 5e-9         # measured after the start-up
SETTLE   = 1.5e-9       # left out at the start of a segment
RAMP     = 0.1e-9

STEP     = 25e-3        # vctrl steps v0 - STEP, v0 + STEP, v0 - STEP
LEAD     = 4e-9         # extra start-up before the first hold
HOLD     = 30e-9
WINDOW   = 8e-9         # measured at the end of each hold

TRIM_MID  = 4
RAMP_ENDS = (-40, 125)  # temperature ends for the frozen lock band
RAMP_FROM = 27          # the run that chooses the frozen band


# ---------------------------------------------------------------- decks

def bits(code, width=3):
    return [(code >> index) & 1 for index in reversed(range(width))]


def circuit(ctx, band, vctrl, header=None, filtered=False):
    """The VCO with its coil, fed by the bias cell and loaded by both dividers."""
    band_levels = bits(band)
    trim_levels = bits(TRIM_MID)
    lines = [f"* vco bench, corner {ctx['corner']}",
             f".include {header or ctx['header']}",
             f".include {ctx['netlist']}",
             f".include {ctx['root'] / 'spice/coil.spice'}",
             ".option method=trap",
             "",
             "* supply and controls",
             "vdd     vdd     0  {vdd}",
             "vddvco  vdd_vco 0  {vdd}",
             "vbiasen bias_en 0  {vdd}",
             "vvcoen  vco_en  0  {vdd}",
             "vinjen  inj_en  0  {vdd}"]
    lines += [f"vband{2 - index}  band{2 - index}   0  {{{level}*vdd}}" for index, level in enumerate(band_levels)]
    lines += [f"vtrim{2 - index}  trim{2 - index}   0  {{{level}*vdd}}" for index, level in enumerate(trim_levels)]
    if filtered:
        # the pump's output node is held, so vctrl sees R3, C3 and the rest of the filter as in the loop
        lines += [f"vvctrl  vpump   0  {vctrl}",
                  "xlf vpump vctrl 0 loop_filter",
                  ""]
    else:
        lines += [f"vvctrl  vctrl   0  {vctrl}",
                  ""]
    lines += ["* bias, with the charge pump's diode-connected input as the load of iref_cp",
              "xbias bias_en iref_cp iref_vco iref_div iref_psc vdd 0 bias",
              "xcpin iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1",
              "",
              "* VCO, coil and dividers",
              "viref iref_vco iref_in 0",
              "xvco tank_p tank_n vctrl band2 band1 band0 vco_en iref_in vdd_vco 0 vco",
              "xcoil tank_p tank_n 0 coil",
              "xdiv tank_p tank_n i_p i_n q_p q_n iref_div vdd 0 div2_cml",
              "xpsc tank_p tank_n inj_en trim2 trim1 trim0 iref_psc clk600 vdd 0 prescaler",
              "",
              "* next stages: output buffers and the TSPC divider",
              "cip  i_p    0  20f",
              "cin  i_n    0  20f",
              "cqp  q_p    0  20f",
              "cqn  q_n    0  20f",
              "cclk clk600 0  10f",
              "",
              "* start-up kick, 0.5 pC into one side",
              "ikick 0 tank_p pulse(0 5m 0.1n 20p 20p 100p)"]
    return lines


def pwl(levels, hold, start):
    """Steps through levels: the first for start + hold, each next one for hold."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        edge = start + index * hold
        points += [(edge, levels[index - 1]), (edge + RAMP, levels[index])]
    points.append((start + len(levels) * hold, levels[-1]))
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


# ---------------------------------------------------------------- sweep of every band

def sweep(ctx, tuning, codes=range(BANDS), header=None, tag="", points=None):
    """Tank frequency of each band at the given points of tuning (every point by default; the
    others are NaN), and the smallest swing met."""
    # Every point starts from its own operating point. The tank's start pulls the varactor gates
    # through their coupling capacitors, and they take about 15 ns to return to their levels; a
    # staircase with 8 ns holds read up to 0.4 % low.
    points = range(len(tuning)) if points is None else points
    end = START + SEGMENT
    control = []
    for code in codes:
        for index, level in enumerate(bits(code)):
            control.append(f"alter vband{2 - index} dc = {level * ctx['vdd']:.6g}")
        for point in points:
            control += [f"alter vvctrl dc = {tuning[point]:.6g}",
                        f"tran {TMAX / 4:.4g} {end:.6g} 0 {TMAX:.4g}",
                        f"wrdata band{code}_{point}{tag}.txt v(tank_p) v(tank_n)"]
    ngspice.run(ngspice.deck(circuit(ctx, 0, tuning[points[0]], header), control), ctx["folder"], f"vco_sweep{tag}")

    curves, swings = np.full((len(codes), len(tuning)), np.nan), []
    for row, code in enumerate(codes):
        for point in points:
            table = ngspice.read_table(ctx["folder"] / f"band{code}_{point}{tag}.txt")
            time, tank_p, tank_n = table["time"], table["v(tank_p)"], table["v(tank_n)"]
            inside = time >= START + SETTLE
            curves[row, point] = measure.frequency(time[inside], tank_p[inside] - tank_n[inside], 0.0)
            swings.append(min(np.ptp(tank_p[inside]), np.ptp(tank_n[inside])))
    return curves, min(swings)


def header_at(ctx, temp):
    """A copy of the corner's header at another temperature."""
    text = ctx["header"].read_text()
    changed, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    if count != 1:
        raise ngspice.SimulationError(f"{ctx['header']} holds {count} .temp lines, expected one")
    path = ctx["folder"] / f"header_{temp:g}.spice"
    path.write_text(changed)
    return path


def lock_point(curve, tuning):
    """vctrl where a band's curve crosses F_TARGET, or None when it stays out of the window."""
    order = np.argsort(curve)
    if not curve[order[0]] <= F_TARGET <= curve[order[-1]]:
        return None
    return float(np.interp(F_TARGET, curve[order], tuning[order]))


def window_gains(curve, tuning):
    """Gain of each step of the tuning curve (Hz/V)."""
    return np.diff(curve) / np.diff(tuning)


# ---------------------------------------------------------------- gain and vctrl load at 2.4 GHz

def whole_cycles(time, tank, start, stop):
    """Mask from the first to the last rising edge between start and stop."""
    inside = (time >= start) & (time <= stop)
    edges = measure.edges(time[inside], tank[inside], 0.0)
    if edges.size < 3:
        raise ngspice.SimulationError(f"{edges.size} rising edges between {start:g} and {stop:g} s")
    return (time >= edges[0]) & (time <= edges[-1]), edges


def mean_over(time, value, mask):
    return np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0])


def gain_and_load(ctx, band, centre, header=None, tag=""):
    levels = [centre - STEP, centre + STEP, centre - STEP]
    end = LEAD + len(levels) * HOLD
    control = [f"tran {TMAX / 4:.4g} {end:.6g} 0 {TMAX:.4g}",
               f"wrdata step{tag}.txt v(tank_p) v(tank_n) i(vvctrl) i(vddvco) i(viref)"]
    ngspice.run(ngspice.deck(circuit(ctx, band, pwl(levels, HOLD, LEAD), header), control), ctx["folder"], f"vco_step{tag}")

    table = ngspice.read_table(ctx["folder"] / f"step{tag}.txt")
    time, tank_p, tank_n = table["time"], table["v(tank_p)"], table["v(tank_n)"]
    tank = tank_p - tank_n

    # charge delivered into vctrl, averaged over whole cycles at each level
    current = -table["i(vvctrl)"]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    frequencies, charges, modes, supplies, biases = [], [], [], [], []
    for index in range(len(levels)):
        stop = LEAD + (index + 1) * HOLD
        mask, edges = whole_cycles(time, tank, stop - WINDOW, stop)
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        charges.append(mean_over(time, charge, mask))
        modes.append(mean_over(time, (tank_p + tank_n) / 2, mask))
        supplies.append(mean_over(time, -table["i(vddvco)"], mask))
        biases.append(mean_over(time, -table["i(viref)"], mask))

    # the two low levels bracket the high one, so a slow drift of the bias cancels
    gain = (frequencies[1] - (frequencies[0] + frequencies[2]) / 2) / (2 * STEP)
    load = (charges[1] - (charges[0] + charges[2]) / 2) / (2 * STEP)
    return gain, load, float(np.mean(modes)), float(np.mean(supplies)), float(np.mean(biases))


# ---------------------------------------------------------------- ripple on vctrl through the filter

def ripple(ctx, band, centre):
    """Amplitude at twice the tank frequency and peak-to-peak of vctrl fed through the loop filter (V)."""
    end = LEAD + HOLD
    control = [f"tran {TMAX / 4:.4g} {end:.6g} 0 {TMAX:.4g}",
               "wrdata ripple.txt v(tank_p) v(tank_n) v(vctrl)"]
    ngspice.run(ngspice.deck(circuit(ctx, band, centre, filtered=True), control), ctx["folder"], "vco_ripple")

    table = ngspice.read_table(ctx["folder"] / "ripple.txt")
    time, vctrl = table["time"], table["v(vctrl)"]
    mask, edges = whole_cycles(time, table["v(tank_p)"] - table["v(tank_n)"], end - WINDOW, end)
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    phase = 2 * np.pi * 2 * frequency * time[mask]
    span = time[mask][-1] - time[mask][0]
    cosine = np.trapezoid(vctrl[mask] * np.cos(phase), time[mask]) * 2 / span
    sine = np.trapezoid(vctrl[mask] * np.sin(phase), time[mask]) * 2 / span
    return float(np.hypot(cosine, sine)), float(np.ptp(vctrl[mask]))


# ---------------------------------------------------------------- figures

def frozen_band(ctx, band, tuning, temp, centre):
    """Lock point and gain of the 27 C lock band at another temperature, with the tuning curve's slope
    at the 27 C lock point for comparison."""
    header = header_at(ctx, temp)
    tag = f"_{temp:g}".replace("-", "m")
    curve = sweep(ctx, tuning, [band], header, tag)[0][0]
    point = lock_point(curve, tuning)
    slope = float(np.interp(centre, (tuning[1:] + tuning[:-1]) / 2, window_gains(curve, tuning)))
    if point is None:
        return None, None, slope
    gain = gain_and_load(ctx, band, point, header, tag)[0]
    return point, gain, slope


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    vdd = ctx["vdd"]
    tuning = np.linspace(MARGIN, vdd - MARGIN, POINTS)
    middle = POINTS // 2
    try:
        # Every band at the window's ends and at mid-rail, which give the coverage, the overlap and
        # the band search, and then the rest of the lock band's curve for its gain
        reach = [0, middle, POINTS - 1]
        curves, swing = sweep(ctx, tuning, points=reach)
        band = int(np.argmin(np.abs(curves[:, middle] - F_TARGET)))
        rest = [point for point in range(POINTS) if point not in reach]
        filled, filled_swing = sweep(ctx, tuning, [band], tag="_lock", points=rest)
        curves[band, rest] = filled[0, rest]
        swing = min(swing, filled_swing)
        np.savetxt(ctx["folder"] / "curves.txt", np.column_stack([tuning, curves.T]),
                   header="vctrl_v " + " ".join(f"band{code}_hz" for code in range(BANDS)))
        bands = [(np.nanmin(curve), np.nanmax(curve)) for curve in curves]
        cover_low, cover_high, overlap = measure.band_overlap(bands, F_TARGET)
        centre = lock_point(curves[band], tuning)
        if centre is None:
            raise ngspice.SimulationError(f"band {band} does not reach {F_TARGET:g} Hz in the tuning window")
        gain, load, tank_cm, supply, bias = gain_and_load(ctx, band, centre)
        steps = window_gains(curves[band], tuning)
        ripple_amplitude, ripple_pp = ripple(ctx, band, centre)

        # the band chosen here is frozen and taken to both temperature ends
        ends = {}
        if np.isclose(ctx["temp"], RAMP_FROM):
            ends = {temp: frozen_band(ctx, band, tuning, temp, centre) for temp in RAMP_ENDS}
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        return 1

    width = min(high - low for low, high in bands)
    ngspice.report("cover_low_ghz", cover_low / 1e9)
    ngspice.report("cover_high_ghz", cover_high / 1e9)
    ngspice.report("overlap_min_pct", overlap)
    ngspice.report("swing_min_vpp", swing)
    ngspice.report("tank_cm_v", tank_cm)
    ngspice.report("gain_mhz_per_v", gain / 1e6)
    ngspice.report("vctrl_load_pf", load * 1e12)
    ngspice.report("band_width_min_pct", 100 * width / F_TARGET)
    ngspice.report("lock_band", band)
    ngspice.report("lock_vctrl_v", centre)
    ngspice.report("supply_ma", supply * 1e3)
    ngspice.report("iref_ua", bias * 1e6)

    # gain over the tuning window of the lock band
    ngspice.report("gain_window_min_mhz_per_v", steps.min() / 1e6)
    ngspice.report("gain_window_max_mhz_per_v", steps.max() / 1e6)
    ngspice.report("gain_window_ratio", steps.max() / steps.min())

    # 4.8 GHz on vctrl with the filter in place
    ngspice.report("vctrl_ripple_mv", ripple_amplitude * 1e3)
    ngspice.report("vctrl_ripple_pp_mv", ripple_pp * 1e3)

    # frozen band at the temperature ends: a lock point outside the window prints as 0 in reach
    gains = [gain]
    for temp, (point, end_gain, slope) in ends.items():
        name = "cold" if temp < RAMP_FROM else "hot"
        ngspice.report(f"frozen_in_window_{name}", float(point is not None))
        ngspice.report(f"frozen_slope_{name}_mhz_per_v", slope / 1e6)
        if point is not None:
            ngspice.report(f"frozen_vctrl_{name}_v", point)
            ngspice.report(f"frozen_gain_{name}_mhz_per_v", end_gain / 1e6)
            gains.append(end_gain)
    if len(gains) == 3:
        ngspice.report("frozen_gain_ratio", max(gains) / min(gains))
    return 0


if __name__ == "__main__":
    sys.exit(main())
