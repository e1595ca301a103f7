# ------------------------------------------------------------------
# budget.py: phase-noise and jitter budget of the locked loop
# ------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gomlock import measure, ngspice, rnm

F_LOW     = 10e3
F_HIGH    = 50e6
F_REF     = 100e6
GRID      = 400            # offsets on the log grid from F_LOW to F_HIGH

# Twelve kicks spread evenly over the cycle fit the four harmonics as well as 24 did (jitter
# 1.478 against 1.477 ps at typical), and the kick run is the budget's longest
KICKS     = 12
KICK_AMPS = 2e-3           # 2 mA for 10 ps flat plus two 5 ps ramps, 30 fC a kick
KICK_FLAT = 10e-12
KICK_RAMP = 5e-12
GAP       = 12             # VCO cycles between kicks
SETTLE    = 6              # cycles left out after a kick while the amplitude recovers
START     = 14e-9          # tank within 3e-5 of its frequency by 12 ns
HARMONICS = 4              # ISF Fourier terms fitted besides the mean
PUSH      = 20e-6          # common current step into each tank node after the kicks
PUSH_WAIT = 12e-9          # vctrl through R3 and the tail bias recover within a few ns
PUSH_READ = 6e-9

# 100 steps a VCO cycle and a 14 ns start give 0.959 ps at typical against 0.951 ps with 200 steps
# and 20 ns (VCO 798 against 788 fs, other sources within 1 fs), in 67 s of one core against 153 s
STEPS     = 100

# Free-running VCO noise is printed at these offsets
FREE_OFFSETS = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}

REF_EDGE  = 100e-12        # rise and fall of the reference source, as in the loop bench
SOURCE    = 50             # ohm, reference source impedance

# ngspice writes noise spectra as densities (V/sqrt(Hz)); they are squared where read
NOISE_SWEEP = "dec 20 1k 100g"

# detector clock node inside the kit flip-flop, after its two clock inverters
REF_NODE  = "xpfd_ref.xflop_ref.a_193_47#"

ESTIMATE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, "
            "so every figure here combines simulated sensitivities (edge slopes, the VCO's impulse "
            "sensitivity from charge kicks) with device noise from .noise at bias points")


class BudgetError(ValueError):
    pass


# ---------------------------------------------------------------- parameters

NUMBERS = ("vdd", "temp", "n_div", "vctrl_preset_v", "kvco_hz_per_v", "vctrl_load_f", "icp_a", "delay_fb_s")
CODES   = ("band_code", "trim_code")
FILTER  = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")


def _array(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise BudgetError(f"{what} is empty or not 1-D")
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{what} holds NaN or inf")
    return values


def _number(value, what, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise BudgetError(f"{what} is not finite")
    if positive and value <= 0:
        raise BudgetError(f"{what} must be positive, got {value}")
    return value


def check_params(params):
    """The characterisation values that the budget uses. Anything missing or garbled raises."""
    if not isinstance(params, dict):
        raise BudgetError("the characterisation is not a table")
    missing = [key for key in (*NUMBERS, *CODES, "filter") if key not in params]
    if missing:
        raise BudgetError(f"the characterisation lacks {', '.join(missing)}")
    clean = {key: _number(params[key], key, positive=key not in ("temp", "delay_fb_s")) for key in NUMBERS}
    if clean["delay_fb_s"] < 0:
        raise BudgetError(f"delay_fb_s must not be negative, got {clean['delay_fb_s']}")
    for key in CODES:
        code = params[key]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 7:
            raise BudgetError(f"{key} must be a code from 0 to 7, got {code!r}")
        clean[key] = code
    if not isinstance(params["filter"], dict):
        raise BudgetError("filter is not a table")
    lacking = [key for key in FILTER if key not in params["filter"]]
    if lacking:
        raise BudgetError(f"the filter lacks {', '.join(lacking)}")
    clean["filter"] = {key: _number(params["filter"][key], f"filter {key}") for key in FILTER}
    if clean["n_div"] != round(clean["n_div"]):
        raise BudgetError(f"n_div must be whole, got {clean['n_div']}")
    # the ICP register resets to code 1, which the characterisation uses unless it names another
    clean["icp_code"] = params.get("icp_code", 1)
    if clean["icp_code"] not in (0, 1, 2, 3):
        raise BudgetError(f"icp_code must be 0 to 3, got {clean['icp_code']!r}")
    return clean


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no characterisation at {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None
    return check_params(params)


# ---------------------------------------------------------------- loop transfer

def grid(points=GRID):
    return np.logspace(math.log10(F_LOW), math.log10(F_HIGH), points)


def filter_impedance(filt, load_f, freq):
    """Transimpedance from the pump output to vctrl, with the VCO's vctrl load beside C3."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    c3 = filt["c3_f"] + load_f
    zero = filt["r1_ohm"] + 1 / (s * filt["c1_f"])
    pole = filt["r3_ohm"] + 1 / (s * c3)
    z_in = 1 / (1 / zero + s * filt["c2_f"] + 1 / pole)
    return z_in / (1 + s * filt["r3_ohm"] * c3)


def open_loop(params, freq):
    """Open-loop gain of the model's own loop (rnm.open_loop): pump, filter, VCO over s, 1/N, the
    feedback delay and the detector's sampling delay of half a reference period."""
    return rnm.open_loop(params, freq, icp_code=params["icp_code"])


def closed_loop(gain):
    """Low-pass (in-band sources) and high-pass (VCO) shaping from the loop gain."""
    gain = np.asarray(gain, dtype=complex)
    return gain / (1 + gain), 1 / (1 + gain)


def crossover(params):
    """Unity-gain frequency of the loop and the phase margin there."""
    try:
        unity, margin, _ = rnm.unity_figures(params, icp_code=params["icp_code"])
    except rnm.ModelError as error:
        raise BudgetError(str(error)) from None
    return unity, margin


# ---------------------------------------------------------------- integration

def integrate(freq, density, low=F_LOW, high=F_HIGH):
    """Integral of a one-sided density from low to high, log-log interpolated onto a fine grid."""
    freq = _array(freq, "frequency")
    density = _array(density, "density")
    if freq.size != density.size or freq.size < 2:
        raise BudgetError("frequency and density differ in length or have under two points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise BudgetError("frequency must rise and be positive")
    if np.any(density < 0):
        raise BudgetError("a noise density is negative")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise BudgetError(f"the density spans {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")
    fine = np.logspace(math.log10(low), math.log10(high), 4001)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(fine), np.log(freq), np.log(floor)))
    return float(np.trapezoid(values, fine))


def jitter_from_phase(freq, phase_density, carrier, low=F_LOW, high=F_HIGH):
    """RMS time jitter (s) of a carrier from its one-sided phase density (rad^2/Hz)."""
    carrier = _number(carrier, "carrier")
    return math.sqrt(integrate(freq, phase_density, low, high)) / (2 * np.pi * carrier)


def dbc(phase_density):
    """Single-sideband phase noise L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, dtype=float), 1e-300) / 2)


# ---------------------------------------------------------------- source models

def gated(freq, density, duty, white):
    """Pump noise reaches the filter only during the on-time of each reference cycle. Slow noise
    passes at duty squared and the white floor folds in at duty times (1 - duty)."""
    duty = _number(duty, "duty")
    if duty >= 1:
        raise BudgetError(f"duty must be under 1, got {duty}")
    density = np.asarray(density, dtype=float)
    return duty ** 2 * density + duty * (1 - duty) * _number(white, "white floor")


def white_floor(freq, density, low, high):
    """Mean density from low to high."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 2:
        raise BudgetError(f"no spectrum between {low:g} and {high:g} Hz")
    return float(np.trapezoid(density[inside], freq[inside]) / (freq[inside][-1] - freq[inside][0]))


def edge_jitter(freq, density, slope, bandwidth, sample, offsets):
    """Time-jitter density (s^2/Hz) of an edge that the detector samples once a period. Noise above
    half the sampling rate, up to the edge's own bandwidth, folds flat into the band."""
    freq = _array(freq, "frequency")
    density = _array(density, "density")
    slope = _number(abs(slope), "slope")
    offsets = np.asarray(offsets, dtype=float)
    if offsets[-1] > sample / 2:
        raise BudgetError("an offset lies above half the sampling rate")
    direct = np.exp(np.interp(np.log(offsets), np.log(freq), np.log(np.maximum(density, 1e-300))))
    folded = integrate(freq, density, sample / 2, bandwidth) if bandwidth > sample / 2 else 0.0
    return (direct + 2 * folded / sample) / slope ** 2


def isf_kicks(time, tank, kicks, charge, cycles_settle=SETTLE, end=None):
    """Phase step per unit charge (rad/C) of each kick, the tank phase where it landed, and the
    frequency. Crossing times are fitted against crossing count between kicks, and the step is the
    jump of the fitted count at the kick's centre."""
    charge = _number(charge, "kick charge")
    crossings = measure.edges(time, tank, 0.0)
    kicks = _array(kicks, "kick times")
    if np.any(np.diff(kicks) <= 0):
        raise BudgetError("kick times must rise")
    period = np.median(np.diff(crossings)) if crossings.size > 2 else float("nan")
    if not np.isfinite(period):
        raise BudgetError("the tank does not oscillate")

    if kicks.size < 2:
        raise BudgetError("under two kicks")

    # the window before the first kick is as long as the others, so the start-up stays out of it
    bounds = [2 * kicks[0] - kicks[1]] + list(kicks) + [time[-1] if end is None else end]
    fits = []
    for index in range(len(bounds) - 1):
        start = bounds[index] + cycles_settle * period
        stop = bounds[index + 1] - 0.5 * period
        chosen = np.nonzero((crossings > start) & (crossings < stop))[0]
        if chosen.size < 3:
            raise BudgetError(f"{chosen.size} tank crossings between kicks {index - 1} and {index}")
        slope, intercept = np.polyfit(chosen.astype(float), crossings[chosen], 1)
        fits.append((slope, intercept))

    steps, phases = [], []
    for index, moment in enumerate(kicks):
        (period_before, start_before), (period_after, start_after) = fits[index], fits[index + 1]
        count_before = (moment - start_before) / period_before
        count_after = (moment - start_after) / period_after
        steps.append(2 * np.pi * (count_after - count_before) / charge)
        phases.append(2 * np.pi * (count_before % 1.0))
    return np.array(phases), np.array(steps), 1 / period


def pushing(time, tank, step, current, wait=PUSH_WAIT, read=PUSH_READ):
    """Slow sensitivity (rad/C) to a common current into both tank nodes, from the frequency just
    before a current step and once it has settled. Kicks settle in a few cycles and miss the slower
    recovery of vctrl and the tail bias, which slow noise sees in full."""
    current = _number(current, "push current", positive=False)
    if current == 0:
        raise BudgetError("the push current is zero")
    if time[0] > step - read or time[-1] < step + wait + read:
        raise BudgetError("the run does not cover the push step and its reading windows")
    early = (time >= step - read) & (time <= step)
    late = (time >= step + wait) & (time <= step + wait + read)
    before = measure.frequency(time[early], tank[early], 0.0)
    after = measure.frequency(time[late], tank[late], 0.0)
    return 2 * np.pi * (after - before) / current


def isf_series(phases, sensitivity, order=HARMONICS):
    """Least-squares Fourier series of the ISF: mean, cosine and sine terms."""
    phases = _array(phases, "kick phases")
    sensitivity = _array(sensitivity, "sensitivity")
    if phases.size != sensitivity.size or phases.size < 2 * order + 3:
        raise BudgetError(f"{phases.size} kicks are too few for {order} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, order + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    values, *_ = np.linalg.lstsq(np.column_stack(columns), sensitivity, rcond=None)
    return values[0], values[1::2], values[2::2]


def vco_phase(freq, mean, cosines, sines, common, differential, carrier, slow=None):
    """Phase density (rad^2/Hz) of the free-running VCO from the ISF of tank_p (rad/C).

    common(f) and differential(f) are the densities (A^2/Hz) of (i_p + i_n)/2 and (i_p - i_n)/2.
    The ISF of tank_n is that of tank_p half a cycle later, so common noise sees twice the mean and
    the even terms, and differential noise twice the odd terms. slow replaces twice the mean for
    slow common noise where a pushing figure is known."""
    freq = np.asarray(freq, dtype=float)
    slow = 2 * mean if slow is None else slow
    result = slow ** 2 * common(freq)
    fast = 0.0
    for n, (c, s) in enumerate(zip(cosines, sines), start=1):
        density = common if n % 2 == 0 else differential
        fast += 4 * (c ** 2 + s ** 2) / 2 * density(np.array([n * carrier]))[0]
    return (result + fast) / (2 * np.pi * freq) ** 2


def shape(params, freq, sources):
    """Output phase density of each source through the loop. Kinds: pump (A^2/Hz into the filter),
    vctrl (V^2/Hz, pump open), edge (s^2/Hz at a detector input) and vco (rad^2/Hz, free running)."""
    low, high = closed_loop(open_loop(params, freq))
    carrier = params["n_div"] * F_REF
    detector = params["icp_a"] * rnm.pump_scale(params["icp_code"]) / (2 * np.pi)
    shaped = {}
    for name, (kind, density) in sources.items():
        density = np.asarray(density, dtype=float)
        if kind == "pump":
            shaped[name] = density / detector ** 2 * params["n_div"] ** 2 * np.abs(low) ** 2
        elif kind == "vctrl":
            shaped[name] = density * (params["kvco_hz_per_v"] / freq) ** 2 * np.abs(high) ** 2
        elif kind == "edge":
            shaped[name] = density * (2 * np.pi * carrier) ** 2 * np.abs(low) ** 2
        elif kind == "vco":
            shaped[name] = density * np.abs(high) ** 2
        else:
            raise BudgetError(f"unknown source kind {kind!r} for {name}")
    return shaped


def summarise(params, freq, shaped):
    """Jitter of each source and their root-sum-square."""
    carrier = params["n_div"] * F_REF
    each = {name: jitter_from_phase(freq, density, carrier) for name, density in shaped.items()}
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    return total, each


# ---------------------------------------------------------------- decks

def side(capacitance):
    """Side (um) of a square cap_mim_m3_1, at the kit's 2 fF/um^2 and 0.15 um edge growth."""
    return math.sqrt(capacitance / 2e-15) - 0.15


def kit_lines(ctx, title, coil=False, klu=False):
    lines = [f"* {title}, corner {ctx['corner']}",
             f".include {ctx['header']}",
             f".include {ctx['netlist']}"]
    if coil:
        lines.append(f".include {ctx['root'] / 'spice/coil.spice'}")
    lines += [".option method=trap" + (" klu" if klu else ""), "vdd vdd 0 {vdd}", "ven bias_en 0 {vdd}"]
    return lines


def bias_lines(prefix, iref_cp=None, iref_vco=None, iref_div=None, iref_psc=None):
    """The bias cell with a kit diode on each output that the deck leaves unused."""
    nodes = {"cp": iref_cp, "vco": iref_vco, "div": iref_div, "psc": iref_psc}
    names = {key: node or f"{prefix}_iref_{key}" for key, node in nodes.items()}
    lines = [f"x{prefix}_bias bias_en {names['cp']} {names['vco']} {names['div']} {names['psc']} vdd 0 bias"]
    # diodes near the input devices of the cells they stand for
    for key in ("cp", "div", "psc"):
        if nodes[key] is None:
            lines.append(f"x{prefix}_load_{key} {names[key]} {names[key]} 0 0 sky130_fd_pr__nfet_01v8 "
                         "L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1")
    if nodes["vco"] is None:
        lines.append(f"x{prefix}_load_vco {names['vco']} {names['vco']} vdd vdd sky130_fd_pr__pfet_01v8 "
                     "L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 mult=1")
    return lines


def levels(name, code):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(3)}


def vco_lines(params):
    """VCO, coil and both dividers, with vctrl fed from the preset through the loop filter."""
    lines = bias_lines("v", iref_vco="iref_vco", iref_div="iref_div", iref_psc="iref_psc")
    for port, level in {**levels("band", params["band_code"]), **levels("trim", params["trim_code"])}.items():
        lines.append(f"v{port} {port} 0 {level * params['vdd']:.4g}")
    lines += ["ven_vco vco_en 0 {vdd}",
              "ven_inj inj_en 0 {vdd}",
              "vp1 p1 0 {vdd}",
              "vp0 p0 0 0",
              f"vtune tune 0 {params['vctrl_preset_v']:.6g}",
              "xlf tune vctrl 0 loop_filter",
              "xvco tank_p tank_n vctrl band2 band1 band0 vco_en iref_vco vdd 0 vco",
              "xcoil tank_p tank_n 0 coil",
              "xdiv tank_p tank_n i_p i_n q_p q_n iref_div vdd 0 div2_cml",
              "xpsc tank_p tank_n inj_en trim2 trim1 trim0 iref_psc clk600 vdd 0 prescaler",
              "xmmd clk600 p1 p0 fb_clk vdd 0 mmd",
              "* output buffer inputs and the detector input as the next stages",
              "cip i_p 0 20f",
              "cin i_n 0 20f",
              "cqp q_p 0 20f",
              "cqn q_n 0 20f",
              "cfb fb_clk 0 20f"]
    return lines


def kick_source(kicks):
    points = [(0.0, 0.0), (0.1e-9, 0.0), (0.12e-9, 5e-3), (0.22e-9, 5e-3), (0.24e-9, 0.0)]
    half = KICK_FLAT / 2 + KICK_RAMP
    for moment in kicks:
        points += [(moment - half, 0.0), (moment - KICK_FLAT / 2, KICK_AMPS),
                   (moment + KICK_FLAT / 2, KICK_AMPS), (moment + half, 0.0)]
    return "ikick 0 tank_p pwl(" + " ".join(f"{t:.6e} {i:.4g}" for t, i in points) + ")"


def kick_times(carrier):
    period = 1 / carrier
    return np.array([START + k * GAP * period + k * period / KICKS for k in range(KICKS)])


def push_time(carrier):
    return kick_times(carrier)[-1] + 2 * GAP / carrier + PUSH_READ


def kick_deck(ctx, params):
    carrier = params["n_div"] * F_REF
    kicks = kick_times(carrier)
    step_at = push_time(carrier)
    end = step_at + PUSH_WAIT + PUSH_READ + 0.5e-9
    step = 1 / carrier / STEPS
    push = f"pwl(0 0 {step_at:.6e} 0 {step_at + 100e-12:.6e} {PUSH:.4g})"
    lines = kit_lines(ctx, "VCO impulse sensitivity by charge kicks", coil=True, klu=True)
    lines += vco_lines(params) + [kick_source(kicks), f"ipush_p 0 tank_p {push}", f"ipush_n 0 tank_n {push}"]
    control = [f"tran {step:.4g} {end:.6g} 0 {step:.4g}",
               "wrdata kicks.txt v(tank_p) v(tank_n) v(xmmd.mod0) v(xpsc.o4p) v(xpsc.o4n) v(xpsc.vbn)"]
    return ngspice.deck(lines, control), kicks


def converter_cell(ctx):
    """psc_conv as a subcircuit of its own. The drawn prescaler's extraction is flat, so its
    converter then comes from the schematic netlist that make writes."""
    if re.search(r"(?m)^\.subckt\s+psc_conv\s", Path(ctx["netlist"]).read_text()):
        return []
    schematic = Path(ctx["root"]) / "build/netlist/prescaler.spice"
    if not schematic.is_file():
        raise BudgetError(f"{schematic} is missing: run 'make netlists'")
    found = re.search(r"(?ms)^\.subckt\s+psc_conv\s.*?^\.ends\b[^\n]*", schematic.read_text())
    if not found:
        raise BudgetError(f"{schematic} holds no psc_conv")
    return ["* the converter from the schematic, for its own noise run", *found.group(0).splitlines()]


def tank_deck(ctx, params, common, converter_common, converter_bias):
    """Both tank nodes are held at the running common mode, so the currents into the holding sources
    are the noise of the devices, coil and loads. A second prescaler converter stands beside it at
    its switching point (inputs equal), with its next stage as load."""
    lines = kit_lines(ctx, "VCO tank and prescaler converter noise", coil=True)
    lines += vco_lines(params) + converter_cell(ctx)
    lines += [f"vtp tank_p 0 {common:.6g} ac 1",
              f"vtn tank_n 0 {common:.6g}",
              "hcommon tank_common 0 poly(2) vtp vtn 0 0.5 0.5",
              "hdiff tank_diff 0 poly(2) vtp vtn 0 0.5 -0.5",
              f"vconv_p conv_p 0 {converter_common:.6g} ac 1",
              f"vconv_n conv_n 0 {converter_common:.6g}",
              f"vconv_bias conv_vbn 0 {converter_bias:.6g}",
              "xconv conv_p conv_n conv_out conv_vbn vdd 0 psc_conv",
              "xconv_lp conv_next conv_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 "
              "ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 mult=1",
              "xconv_ln conv_next conv_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 "
              "ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 mult=1"]
    runs = [("tank_common", "v(tank_common) vtp"), ("tank_diff", "v(tank_diff) vtp"),
            ("converter", "v(conv_out) vconv_p")]
    control = ["op", "wrdata tank_op.txt v(conv_out) i(vtp) i(vtn)"]
    for index, (name, probe) in enumerate(runs):
        control += [f"noise {probe} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata {name}_noise.txt onoise_spectrum inoise_spectrum"]
    return ngspice.deck(lines, control)


def path_lines(level="0"):
    """ref_buf into the detector's ref input, from a noiseless 50 ohm source."""
    return [f"vref_src ref_src 0 {level} ac 1",
            f"rref ref_src ref_in {SOURCE} noisy=0",
            "xref ref_in ref_clk vdd 0 ref_buf",
            "xpfd_ref ref_clk 0 up_r upb_r dn_r dnb_r vdd 0 pfd"]


def pump_lines(params):
    """The pump with both sources steered to its output, held at the preset vctrl, and the filter
    alone with the VCO's vctrl load. A noiseless 1 Tohm resistor gives the open pump node its DC."""
    code = params["icp_code"]
    load = side(params["vctrl_load_f"])
    lines = bias_lines("p", iref_cp="iref_cp")
    lines += ["vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0", "vhold hold 0 0",
              "vcp_en cp_en 0 {vdd}",
              f"vicp1 icp1 0 {((code >> 1) & 1) * params['vdd']:.4g}",
              f"vicp0 icp0 0 {(code & 1) * params['vdd']:.4g}"]
    lines += ["xcp up upb dn dnb out hold cp_en icp1 icp0 iref_cp vdd 0 cp",
              f"vout out 0 {params['vctrl_preset_v']:.6g} ac 1",
              "hpump pump_sense 0 vout 1",
              "iin 0 filt_in dc 0 ac 1",
              "xlf filt_in filt_vctrl 0 loop_filter",
              f"xload filt_vctrl 0 sky130_fd_pr__cap_mim_m3_1 W={load:.3f} L={load:.3f} MF=1",
              f"vfilt filt_bias 0 {params['vctrl_preset_v']:.6g}",
              "rfilt filt_bias filt_in 1e12 noisy=0"]
    return lines


def sweep_deck(ctx, window=None, step=5e-3):
    """DC transfer of the reference path, rail to rail or over a window."""
    window = window or (0.0, ctx["vdd"])
    lines = kit_lines(ctx, "reference path, DC transfer") + path_lines()
    control = [f"dc vref_src {window[0]:.6g} {window[1]:.6g} {step:.3g}", f"wrdata ref_dc.txt v({REF_NODE})"]
    return ngspice.deck(lines, control)


def noise_deck(ctx, params, level):
    lines = kit_lines(ctx, "pump, filter and reference path noise")
    lines += path_lines(f"{level:.7g}") + pump_lines(params)
    plots = [("pump", "v(pump_sense) vout"), ("filter", "v(filt_vctrl) iin"), ("ref", f"v({REF_NODE}) vref_src")]
    control = ["op", f"wrdata op.txt v({REF_NODE}) v(filt_vctrl) i(vout)"]
    for index, (name, probe) in enumerate(plots):
        control += [f"noise {probe} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                    f"wrdata {name}_noise.txt onoise_spectrum inoise_spectrum"]
    return ngspice.deck(lines, control)


def edge_deck(ctx, params):
    """Reference and feedback edges into the detector at once, through ref_buf and a second ref_buf
    (the same two inverters as the mmd output stage), with the pump as the detector's load."""
    period = 1 / F_REF
    pulse = f"pulse(0 {{vdd}} 2n {REF_EDGE:.3g} {REF_EDGE:.3g} {period / 2 - REF_EDGE:.4g} {period:.4g})"
    lines = kit_lines(ctx, "detector pulse width and reference edge", klu=True)
    lines += bias_lines("e", iref_cp="iref_cp")
    lines += [f"vref_src ref_src 0 {pulse}",
              f"rref ref_src ref_in {SOURCE} noisy=0",
              "xref ref_in ref_clk vdd 0 ref_buf",
              f"vfb_src fb_src 0 {pulse}",
              f"rfb fb_src fb_in {SOURCE} noisy=0",
              "xfb fb_in fb_clk vdd 0 ref_buf",
              "xpfd ref_clk fb_clk up upb dn dnb vdd 0 pfd",
              "vhold hold 0 0", "vcp_en cp_en 0 {vdd}",
              f"vicp1 icp1 0 {((params['icp_code'] >> 1) & 1) * params['vdd']:.4g}",
              f"vicp0 icp0 0 {(params['icp_code'] & 1) * params['vdd']:.4g}",
              "xcp up upb dn dnb out hold cp_en icp1 icp0 iref_cp vdd 0 cp",
              f"vout out 0 {params['vctrl_preset_v']:.6g}"]
    control = [f"tran 5p {period + 4.5e-9:.4g} 0 5p", "wrdata edges.txt v(ref_in) v(up) v(dn)"]
    return ngspice.deck(lines, control)


# ---------------------------------------------------------------- reading runs

def spectrum(path):
    """Frequency and squared noise density of an ngspice noise table."""
    table = ngspice.read_table(path)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise BudgetError(f"{path} is not a noise table")
    freq = table["frequency"]
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise BudgetError(f"{path}: frequency does not rise")
    result = {"frequency": freq, "output": table["onoise_spectrum"] ** 2}
    if "inoise_spectrum" in table:
        result["input"] = table["inoise_spectrum"] ** 2
        if np.any(result["input"] <= 0):
            raise BudgetError(f"{path}: an input-referred density is not positive")
    return result


def unity_frequency(noise):
    """Lowest frequency where the path's gain (output over input-referred noise) falls below 1."""
    gain = noise["output"] / noise["input"]
    below = np.nonzero(gain < 1)[0]
    if below.size == 0:
        return float(noise["frequency"][-1])
    return float(noise["frequency"][below[0]])


def trip(table, name, level, near=None):
    """Input level where the output rises through level in a DC sweep: the rising crossing nearest
    to near, or to the middle of the sweep."""
    if name not in table or len(table) < 2:
        raise BudgetError(f"the sweep table lacks {name}")
    source = table[list(table)[0]]
    output = table[name]
    rising = np.nonzero((output[:-1] < level) & (output[1:] >= level))[0]
    if rising.size == 0:
        raise BudgetError(f"{name} never rises through {level:g} V in the sweep")
    middle = 0.5 * (source[0] + source[-1]) if near is None else near
    i = rising[np.argmin(np.abs(source[rising] - middle))]
    return float(source[i] + (level - output[i]) * (source[i + 1] - source[i]) / (output[i + 1] - output[i]))


def slope_at(time, wave, level, rising=True):
    """Mean slope (V/s) of the crossings of level, from the samples either side."""
    crossings = measure.edges(time, wave, level, rising)
    if crossings.size == 0:
        raise BudgetError(f"no crossing of {level:g} V")
    values = []
    for moment in crossings:
        i = int(np.searchsorted(time, moment))
        low, high = max(i - 2, 0), min(i + 2, time.size - 1)
        values.append((wave[high] - wave[low]) / (time[high] - time[low]))
    return float(np.mean(values))


def rise_time(time, wave, low, high):
    """Mean 10 to 90 % rise time of a wave between the levels low and high."""
    span = high - low
    first = measure.edges(time, wave, low + 0.1 * span)
    last = measure.edges(time, wave, low + 0.9 * span)
    times = [last[last > moment][0] - moment for moment in first if np.any(last > moment)]
    if not times:
        raise BudgetError("no complete rising edge")
    return float(np.mean(times))


def pulse_width(time, wave, level):
    rises, falls = measure.edges(time, wave, level), measure.edges(time, wave, level, rising=False)
    widths = [falls[falls > moment][0] - moment for moment in rises if np.any(falls > moment)]
    if not widths:
        raise BudgetError("the detector gave no complete pulse")
    return float(np.median(widths))


# ---------------------------------------------------------------- budget

def run_vco(ctx, params, folder):
    deck, kicks = kick_deck(ctx, params)
    ngspice.run(deck, folder, "budget_kicks")
    table = ngspice.read_table(folder / "kicks.txt")
    time = table["time"]
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    charge = KICK_AMPS * (KICK_FLAT + KICK_RAMP)
    step_at = push_time(params["n_div"] * F_REF)
    phases, steps, carrier = isf_kicks(time, tank, kicks, charge, end=step_at)
    slow = pushing(time, tank, step_at, PUSH)

    late = (time > START) & (time < step_at)
    common = float(np.mean(0.5 * (table["v(tank_p)"][late] + table["v(tank_n)"][late])))
    swing = float(np.ptp(table["v(tank_p)"][late]))
    ring_p, ring_n = table["v(xpsc.o4p)"][late], table["v(xpsc.o4n)"][late]
    ring_common = float(np.mean(0.5 * (ring_p + ring_n)))
    ring_bias = float(np.mean(table["v(xpsc.vbn)"][late]))

    ngspice.run(tank_deck(ctx, params, common, ring_common, ring_bias), folder, "budget_tank")
    return {"phases": phases, "steps": steps, "carrier": carrier, "common": common, "swing": swing, "slow": slow,
            "tank_common": spectrum(folder / "tank_common_noise.txt"),
            "tank_diff": spectrum(folder / "tank_diff_noise.txt"),
            "converter": spectrum(folder / "converter_noise.txt"),
            "mod_wave": (time[late], table["v(xmmd.mod0)"][late]),
            "ring_wave": (time[late], ring_p - ring_n)}


def run_paths(ctx, params, folder):
    half = params["vdd"] / 2

    # the path gains about 10^4, so a coarse sweep finds the trip and a 10 uV sweep places it
    ngspice.run(sweep_deck(ctx), folder, "budget_sweep")
    level = trip(ngspice.read_table(folder / "ref_dc.txt"), f"v({REF_NODE})", half)
    ngspice.run(sweep_deck(ctx, (level - 5e-3, level + 5e-3), 10e-6), folder, "budget_sweep_fine")
    level = trip(ngspice.read_table(folder / "ref_dc.txt"), f"v({REF_NODE})", half, level)

    ngspice.run(noise_deck(ctx, params, level), folder, "budget_noise")
    bias = float(ngspice.read_table(folder / "op.txt")[f"v({REF_NODE})"][0])
    if not 0.1 * params["vdd"] < bias < 0.9 * params["vdd"]:
        raise BudgetError(f"the reference path sits at {bias:.3f} V, not at its switching point, in the noise run")

    ngspice.run(edge_deck(ctx, params), folder, "budget_edges")
    table = ngspice.read_table(folder / "edges.txt")
    time = table["time"]
    return {"ref_trip": level, "ref_bias": bias,
            "pump": spectrum(folder / "pump_noise.txt"), "filter": spectrum(folder / "filter_noise.txt"),
            "ref": spectrum(folder / "ref_noise.txt"),
            "ref_slope": slope_at(time, table["v(ref_in)"], level),
            "ref_rise": rise_time(time, table["v(ref_in)"], 0.0, params["vdd"]),
            "on_time": 0.5 * (pulse_width(time, table["v(up)"], half) + pulse_width(time, table["v(dn)"], half))}


def sources(params, paths, vco, freq):
    """Each source as its kind and density on the offset grid, before the loop, and the figures behind them."""
    carrier = vco["carrier"]
    found = {}

    # pump
    pump = paths["pump"]
    duty = paths["on_time"] * F_REF
    floor = white_floor(pump["frequency"], pump["output"], 1e9, 10e9)
    found["charge pump"] = ("pump", gated(freq, np.interp(freq, pump["frequency"], pump["output"]), duty, floor))

    # filter
    filt = paths["filter"]
    found["loop filter"] = ("vctrl", np.interp(freq, filt["frequency"], filt["output"]))

    # reference buffer and detector
    ref = paths["ref"]
    # noise counts up to the edge's own bandwidth, or to where the path stops gaining if that is lower,
    # since above it the input-referred density is the later stages' noise, which meets steeper edges
    unity = unity_frequency(ref)
    found["reference buffer, detector"] = ("edge", edge_jitter(ref["frequency"], ref["input"], paths["ref_slope"],
                                                                min(0.5 / paths["ref_rise"], unity), F_REF, freq))

    # mmd output stage and detector fb input: the same kit cells as the reference path (inv_1, inv_4 and
    # the flip-flop's clock inverters), so its input noise is reused with the edge that the TSPC stage
    # gives it in the kick run; the TSPC stage snaps at DC and has no bias point of its own
    mod_time, mod_wave = vco["mod_wave"]
    found["mmd, detector"] = ("edge", edge_jitter(ref["frequency"], ref["input"],
                                                  slope_at(mod_time, mod_wave, paths["ref_trip"]),
                                                  min(0.5 / rise_time(mod_time, mod_wave, 0.0, params["vdd"]), unity),
                                                  F_REF, freq))

    # prescaler output converter; the ring's own noise is held by the injection and is left out
    ring_time, ring_wave = vco["ring_wave"]
    conv = vco["converter"]
    found["prescaler"] = ("edge", edge_jitter(conv["frequency"], conv["input"], slope_at(ring_time, ring_wave, 0.0),
                                              min(0.5 / rise_time(ring_time, ring_wave, ring_wave.min(), ring_wave.max()),
                                                  unity_frequency(conv)), F_REF, freq))

    # VCO
    mean, cosines, sines = isf_series(vco["phases"], vco["steps"])
    common, differential = tank_current(vco["tank_common"]), tank_current(vco["tank_diff"])
    found["VCO"] = ("vco", vco_phase(freq, mean, cosines, sines, common, differential, carrier, vco["slow"]))
    free = vco_phase(np.array(list(FREE_OFFSETS.values())), mean, cosines, sines, common, differential, carrier,
                     vco["slow"])

    figures = {"pump_on_s": paths["on_time"], "pump_duty": duty,
               "isf_mean_rad_per_c": mean, "pushing_rad_per_c": vco["slow"],
               "isf_rms_rad_per_c": math.sqrt(mean ** 2 + 0.5 * float(np.sum(cosines ** 2 + sines ** 2)))}
    figures.update({f"vco_free_{name}_dbc": float(level) for name, level in zip(FREE_OFFSETS, dbc(free))})
    return found, figures


def tank_current(noise):
    """One tank node's noise current density as a function of frequency, log-log interpolated."""
    freq, density = noise["frequency"], np.maximum(noise["output"], 1e-300)

    def current(f):
        f = np.asarray(f, dtype=float)
        if np.any(f < freq[0]) or np.any(f > freq[-1]):
            raise BudgetError(f"tank noise is not simulated at {f.min():g} to {f.max():g} Hz")
        return np.exp(np.interp(np.log(f), np.log(freq), np.log(density)))
    return current


def jitter(ctx, params, folder):
    """Integrated jitter (s rms, 10 kHz to 50 MHz at the VCO) and the phase noise by source.

    Returns (jitter_s, table). table holds the offsets, L(f) in dBc/Hz of each source and of the
    total at the VCO, each source's jitter, and the loop and extraction figures behind them."""
    label = params.get("corner", ctx.get("corner", "")) if isinstance(params, dict) else ""
    params = check_params(params)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # one simulator at a time, since signoff counts each bench as one core of its pool
    paths = run_paths(ctx, params, folder)
    vco = run_vco(ctx, params, folder)

    freq = grid()
    raw, figures = sources(params, paths, vco, freq)
    shaped = shape(params, freq, raw)
    total, each = summarise(params, freq, shaped)
    unity, margin = crossover(params)
    figures.update({"unity_gain_hz": unity, "phase_margin_deg": margin, "vco_hz": vco["carrier"],
                    "tank_common_v": vco["common"], "tank_swing_v": vco["swing"],
                    "ref_trip_v": paths["ref_trip"]})
    table = {"note": ESTIMATE,
             "frequency_hz": freq,
             "phase_noise_dbc": {name: dbc(density) for name, density in shaped.items()},
             "total_dbc": dbc(sum(shaped.values())),
             "jitter_s": each,
             "figures": figures}
    plot(table, folder / "phase_noise.png", label)
    return total, table


# ---------------------------------------------------------------- plot

def plot(table, path, label=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = table["frequency_hz"]
    figure, axis = plt.subplots(figsize=(6, 4))
    for name, values in table["phase_noise_dbc"].items():
        axis.semilogx(freq, values, linewidth=1, label=f"{name} ({table['jitter_s'][name] * 1e15:.0f} fs)")
    total = math.sqrt(sum(value ** 2 for value in table["jitter_s"].values()))
    axis.semilogx(freq, table["total_dbc"], color="k", linewidth=1.6, label=f"total ({total * 1e12:.3f} ps)")
    axis.set_xlim(freq[0], freq[-1])
    axis.set_ylim(max(-170, np.min(table["total_dbc"]) - 30), np.max(table["total_dbc"]) + 10)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 2.4 GHz (dBc/Hz)")
    axis.set_title(f"Phase noise by source, {label} (estimate)", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ---------------------------------------------------------------- command line

def local_context(root, folder, params):
    """A context like signoff's from the built netlists, for runs outside signoff."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    process = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(str(params.get("process", "tt")))
    if process is None:
        raise BudgetError(f"unknown process {params.get('process')!r}")
    kit = root / "build" / "kit" / f"{process}.spice"
    cells = sorted((root / "build" / "netlist").glob("*.spice"))
    if not kit.is_file() or not cells:
        raise BudgetError("build/kit or build/netlist is missing: run 'make netlists'")
    header = folder / "header.spice"
    header.write_text(kit.read_text() + f".temp {params['temp']}\n.param vdd={params['vdd']}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(cell.read_text() for cell in cells))

    ngspice.write_init(folder)
    os.environ.setdefault("SPICE_USERINIT_DIR", str(folder))
    return {"header": header, "netlist": netlist, "folder": folder, "corner": params.get("corner", process),
            "process": process, "vdd": params["vdd"], "temp": params["temp"], "root": root}


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-noise and jitter budget from a characterisation")
    parser.add_argument("params", help="characterisation JSON")
    parser.add_argument("folder", help="run folder")
    options = parser.parse_args(argv)
    load_params(options.params)
    raw = json.loads(Path(options.params).read_text())
    ctx = local_context(Path.cwd(), options.folder, raw)
    total, table = jitter(ctx, raw, options.folder)

    # table by source
    freq = table["frequency_hz"]
    columns = [int(np.argmin(np.abs(freq - offset))) for offset in (1e5, 1e6, 1e7)]
    print(f"* {ESTIMATE}")
    print(f"* {'source':28s} {'jitter fs':>10s} {'L(100k)':>9s} {'L(1M)':>9s} {'L(10M)':>9s}")
    for name, value in table["jitter_s"].items():
        levels = " ".join(f"{table['phase_noise_dbc'][name][i]:9.1f}" for i in columns)
        print(f"* {name:28s} {value * 1e15:10.1f} {levels}")
    print(f"* {'total':28s} {total * 1e15:10.1f} " + " ".join(f"{table['total_dbc'][i]:9.1f}" for i in columns))

    ngspice.report("jitter_ps", total * 1e12)
    for name, value in table["figures"].items():
        ngspice.report(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"budget failed: {error}", file=sys.stderr)
        sys.exit(1)
