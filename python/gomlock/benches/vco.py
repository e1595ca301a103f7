# ------------------------------------------------------------------
# vco.py: VCO bands, swing, gain and vctrl load
# ------------------------------------------------------------------

import resource
import sys

import numpy as np

from gomlock import measure, ngspice

F_TARGET = 2.4e9
BANDS    = 8
POINTS   = 7            # tuning points a band
MARGIN   = 0.3          # tuning window is MARGIN to vdd - MARGIN (V)
TMAX     = 1 / F_TARGET / 50

# Band sweep run lengths. The tank is still settling at FULL, 0.2 MHz a ns at typical, so every
# read that sets a row or the lock band's curve keeps FULL and reads exactly as before. A SHORT read
# less the mean start tail of the two FULL reads lies within 1.5 MHz of its FULL read at typical
# 27 C, slow -40 C and fast 125 C, which moves the least overlap by under 0.1 percentage points.
FULL     = 25e-9
SHORT    = 10e-9
READ     = 3.5e-9       # frequency and swing over the last READ of a run
SPREAD   = 2e6          # largest difference between the start tails of the FULL reads (Hz)
RAMP     = 0.1e-9

STEP     = 25e-3        # vctrl steps v0 - STEP, v0 + STEP, v0 - STEP
LEAD     = 4e-9         # extra start-up before the first hold
HOLD     = 30e-9
WINDOW   = 8e-9         # measured at the end of each hold

TRIM_MID = 4


# ---------------------------------------------------------------- decks

def bits(code, width=3):
    return [(code >> index) & 1 for index in reversed(range(width))]


def circuit(ctx, band, vctrl, filtered=False):
    """The VCO with its coil, fed by the bias cell and loaded by both dividers."""
    band_levels = bits(band)
    trim_levels = bits(TRIM_MID)
    lines = [f"* vco bench, corner {ctx['corner']}",
             f".include {ctx['header']}",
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


# ---------------------------------------------------------------- band sweep

def window(time, tank_p, tank_n, end):
    """Frequency and the smaller node swing over the last READ before end."""
    inside = (time >= end - READ) & (time <= end)
    frequency = measure.frequency(time[inside], tank_p[inside] - tank_n[inside], 0.0)
    return frequency, float(min(np.ptp(tank_p[inside]), np.ptp(tank_n[inside])))


def sweep(ctx, tuning, lengths, tag=""):
    """Frequency, swing and start tail of each (code, point) read, run for its length in lengths.
    The tail is how far the run's own SHORT window reads above its last window, NaN for a SHORT run."""
    # Every read starts from its own operating point. The tank's start pulls the varactor gates and
    # their level string, which take tens of ns to return, and a staircase with 8 ns holds read up
    # to 0.4 % low.
    control = ["save v(tank_p) v(tank_n)"]
    for (code, point), length in lengths.items():
        control += [f"alter vband{2 - index} dc = {level * ctx['vdd']:.6g}" for index, level in enumerate(bits(code))]
        control += [f"alter vvctrl dc = {tuning[point]:.6g}",
                    f"tran {TMAX / 4:.4g} {length:.6g} 0 {TMAX:.4g}",
                    f"wrdata band{code}_{point}{tag}.txt v(tank_p) v(tank_n)",
                    "destroy all"]
    code, point = next(iter(lengths))
    ngspice.run(ngspice.deck(circuit(ctx, code, tuning[point]), control), ctx["folder"], f"vco_sweep{tag}")

    reads = {}
    for (code, point), length in lengths.items():
        table = ngspice.read_table(ctx["folder"] / f"band{code}_{point}{tag}.txt")
        time, tank_p, tank_n = table["time"], table["v(tank_p)"], table["v(tank_n)"]
        if time[-1] < length - TMAX:
            raise ngspice.SimulationError(f"band {code} point {point} ends at {time[-1]:.4g} s of {length:.4g}")
        frequency, swing = window(time, tank_p, tank_n, length)
        tail = window(time, tank_p, tank_n, SHORT)[0] - frequency if length > SHORT else np.nan
        reads[code, point] = (frequency, swing, tail)
    return reads


def start_tail(reads):
    """Mean start tail of the full-length reads (Hz)."""
    tails = [tail for _, _, tail in reads.values() if np.isfinite(tail)]
    if not tails:
        raise ngspice.SimulationError("no full-length read to take the start tail from")
    if np.ptp(tails) > SPREAD:
        raise ngspice.SimulationError("start tails " + ", ".join(f"{tail / 1e6:.2f}" for tail in tails)
                                      + f" MHz differ by more than {SPREAD / 1e6:g} MHz")
    return float(np.mean(tails))


def corrected(read, tail):
    """Frequency of a read, a SHORT one moved down by the start tail."""
    frequency, _, own = read
    return frequency if np.isfinite(own) else frequency - tail


def remaining(reads, band):
    """Reads still wanted: the lock band at every point in full, the other bands' window ends."""
    full = {key for key, read in reads.items() if np.isfinite(read[2])}
    lengths = {(band, point): FULL for point in range(POINTS) if (band, point) not in full}
    lengths.update({(code, point): SHORT for code in range(BANDS) for point in (0, POINTS - 1)
                    if code != band and (code, point) not in reads})
    return lengths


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


def gain_and_load(ctx, band, centre):
    levels = [centre - STEP, centre + STEP, centre - STEP]
    end = LEAD + len(levels) * HOLD
    control = ["save v(tank_p) v(tank_n) i(vvctrl) i(vddvco) i(viref)",
               f"tran {TMAX / 4:.4g} {end:.6g} 0 {TMAX:.4g}",
               "wrdata step.txt v(tank_p) v(tank_n) i(vvctrl) i(vddvco) i(viref)"]
    ngspice.run(ngspice.deck(circuit(ctx, band, pwl(levels, HOLD, LEAD)), control), ctx["folder"], "vco_step")

    table = ngspice.read_table(ctx["folder"] / "step.txt")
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
    control = ["save v(tank_p) v(tank_n) v(vctrl)",
               f"tran {TMAX / 4:.4g} {end:.6g} 0 {TMAX:.4g}",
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

def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    vdd = ctx["vdd"]
    tuning = np.linspace(MARGIN, vdd - MARGIN, POINTS)
    middle, last = POINTS // 2, POINTS - 1
    try:
        # Mid-rail of every band picks the lock band. The lowest band at the bottom of the window
        # sets the low cover edge and the least swing, and the highest band at the top sets the
        # high edge. A SHORT read swings 2 to 23 mV more than the same point at FULL, so it cannot
        # set the least swing low.
        cover = {(0, 0): FULL, (BANDS - 1, last): FULL}
        reads = sweep(ctx, tuning, {**{(code, middle): SHORT for code in range(BANDS)}, **cover}, "_mid")
        tail = start_tail(reads)
        band = int(np.argmin([abs(corrected(reads[code, middle], tail) - F_TARGET) for code in range(BANDS)]))


        # the lock band at every point and the other bands' window ends
        reads.update(sweep(ctx, tuning, remaining(reads, band), "_ends"))

        curves = np.full((BANDS, POINTS), np.nan)
        for (code, point), read in reads.items():
            curves[code, point] = corrected(read, tail)
        swing = min(read[1] for read in reads.values())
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
    ngspice.report("start_tail_mhz", tail / 1e6)

    # gain over the tuning window of the lock band
    ngspice.report("gain_window_min_mhz_per_v", steps.min() / 1e6)
    ngspice.report("gain_window_max_mhz_per_v", steps.max() / 1e6)
    ngspice.report("gain_window_ratio", steps.max() / steps.min())

    # 4.8 GHz on vctrl with the filter in place
    ngspice.report("vctrl_ripple_mv", ripple_amplitude * 1e3)
    ngspice.report("vctrl_ripple_pp_mv", ripple_pp * 1e3)

    # CPU of one core
    own = resource.getrusage(resource.RUSAGE_SELF)
    ngspice.report("cpu_sweep_min", ngspice.cpu_minutes("vco_sweep"))
    ngspice.report("cpu_step_min", ngspice.cpu_minutes("vco_step") + ngspice.cpu_minutes("vco_ripple"))
    ngspice.report("cpu_total_min", (own.ru_utime + own.ru_stime + ngspice.child_cpu()) / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
