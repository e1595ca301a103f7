# ------------------------------------------------------------------
# model.py: loop figures and temperature ramp from the model
# ------------------------------------------------------------------

import json
import re
import resource
import sys

import numpy as np

from gomlock import budget, characterise, ngspice, prescaler_range, rnm

F_VCO = 2.4e9
F_REF = 100e6
COLD  = -40.0
HOT   = 125.0

RAMP_S       = 1e-3
LOCK_LIMIT_S = 300e-6
# A start-up alone is a ramp of this length from a temperature to itself
START_UP_S   = 1e-6
# The logic's ICP register resets to code 1, and nothing in start-up changes it
ICP_CODE = 1
# The lock range's edges read at most this far inside the ring's own
LOCK_RESOLUTION = 10e6

PUMP_KEYS = ("icp_a", "icp_up_a", "icp_dn_a", "icp_offset_a", "delay_ref_s")


# ---------------------------------------------------------------- other temperatures

def label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}"


def at_temperature(ctx, temp):
    """A copy of the context whose header sets another temperature, with its own folder."""
    text = ctx["header"].read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise ngspice.SimulationError(f"{ctx['header']} sets no .temp")
    folder = ctx["folder"] / f"temp_{label(temp)}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
    return dict(ctx, header=header, folder=folder, temp=temp)


def lock_point(volts, freqs):
    """vctrl where the curve crosses 2.4 GHz and the gain there. Off the measured span the end
    segment is extended, and the point is flagged."""
    volts, freqs = np.asarray(volts), np.asarray(freqs)
    for index in range(len(volts) - 1):
        low, high = sorted(freqs[index:index + 2])
        if low <= F_VCO <= high:
            slope = (freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index])
            return volts[index] + (F_VCO - freqs[index]) / slope, slope, True
    index = 0 if abs(freqs[0] - F_VCO) < abs(freqs[-1] - F_VCO) else len(volts) - 2
    slope = (freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index])
    return volts[index] + (F_VCO - freqs[index]) / slope, slope, False


def nearest(values, target):
    return int(np.argmin(np.abs(np.asarray(values, dtype=float) - target)))


class Corner:
    """Block figures at the corner's process and supply, each simulated once a temperature.

    A temperature gets one tuning curve, in the corner's own lock band. Other bands follow from it
    by rnm.band_frequency, as in the model's VCO, so the codes that the bench expects and the loop
    figures come from the same frequencies that the model's start-up sees. The pump is run at the
    lock point of every temperature and band that a loop figure needs."""

    def __init__(self, ctx):
        self.ctx = ctx
        self.home = ctx["temp"]
        self.main = None
        self.contexts = {}
        self.points = {}
        self.pumps = {}
        self.edges = {}

    def context(self, temp):
        if temp == self.home:
            return self.ctx
        if temp not in self.contexts:
            self.contexts[temp] = at_temperature(self.ctx, temp)
        return self.contexts[temp]

    # ---------------------------------------------------------------- characterisation

    def characterise(self):
        """The corner's characterisation with the keys of characterise.characterise(), less the
        prescaler's lock edges, which are read at the ramps' ends alone."""
        ctx = self.ctx
        trims = list(map(float, characterise.trim_rates(ctx)))
        trim = nearest(trims, F_REF)
        bands = list(map(float, characterise.band_rates(ctx, trim)))
        band = nearest(bands, F_VCO)
        curve = characterise.tuning(ctx, band, trim)
        vctrl, kvco = characterise.preset(curve["tune_vctrl_v"], curve["tune_freq_hz"])
        pumped = characterise.pump(ctx, vctrl, curve["vctrl_load_f"])
        values = characterise.filter_values(ctx)

        main = {"corner": ctx["corner"], "process": ctx["process"], "vdd": ctx["vdd"], "temp": ctx["temp"],
                "n_div": characterise.N_DIV, "trim_code": trim, "trim_rates_hz": trims,
                "band_code": band, "band_rates_hz": bands,
                "tune_vctrl_v": list(map(float, curve["tune_vctrl_v"])),
                "tune_freq_hz": list(map(float, curve["tune_freq_hz"])),
                "vctrl_preset_v": vctrl, "kvco_hz_per_v": kvco, "vctrl_load_f": curve["vctrl_load_f"],
                "vctrl_ripple_v": curve["vctrl_ripple_v"], "filter": values,
                "delay_fb_s": curve["delay_fb_s"], "fb_rise_s": curve["fb_rise_s"],
                "pump_level_error_s": pumped["pump_level_error_s"]}
        main.update({key: pumped[key] for key in PUMP_KEYS})
        (ctx["folder"] / "characterisation.json").write_text(json.dumps(main, indent=2) + "\n")

        self.main = main
        self.points[self.home] = {key: main[key] for key in ("temp", "trim_rates_hz", "band_rates_hz", "band_code",
                                                             "tune_vctrl_v", "tune_freq_hz", "vctrl_load_f",
                                                             "delay_fb_s", "filter")}
        self.pumps[(self.home, band)] = dict({key: main[key] for key in PUMP_KEYS}, vctrl_v=vctrl)
        return main

    def temperature(self, temp):
        """Trim rates, the tuning curve in the corner's lock band, the filter and each band's
        frequency at VDD/2 at temp."""
        if temp not in self.points:
            ctx = self.context(temp)
            trims = list(map(float, characterise.trim_rates(ctx)))
            band = self.main["band_code"]
            curve = characterise.tuning(ctx, band, nearest(trims, F_REF))
            volts, freqs = list(map(float, curve["tune_vctrl_v"])), list(map(float, curve["tune_freq_hz"]))
            at_half = np.interp(self.main["vdd"] / 2, volts, freqs)
            rates = [float(rnm.band_frequency([at_half], self.main["band_rates_hz"], band, code)[0])
                     for code in range(characterise.CODES)]
            self.points[temp] = {"temp": temp, "trim_rates_hz": trims, "band_rates_hz": rates, "band_code": band,
                                 "tune_vctrl_v": volts, "tune_freq_hz": freqs,
                                 "vctrl_load_f": float(curve["vctrl_load_f"]), "delay_fb_s": float(curve["delay_fb_s"]),
                                 "filter": characterise.filter_values(ctx)}
        return self.points[temp]

    def curve(self, temp, band):
        point = self.temperature(temp)
        freqs = rnm.band_frequency(point["tune_freq_hz"], point["band_rates_hz"], point["band_code"], band)
        return point["tune_vctrl_v"], [float(freq) for freq in freqs]

    def codes(self, temp):
        """Trim and band nearest their targets at temp: the trim whose ring is nearest 100 MHz at the
        count, and the band nearest 2.4 GHz at VDD/2 by the model's own VCO. The logic's search
        counts in whole cycles, so where two bands lie within a count of each other it may pick
        the other one."""
        point = self.temperature(temp)
        half = self.main["vdd"] / 2
        at_half = [np.interp(half, *self.curve(temp, band)) for band in range(characterise.CODES)]
        return nearest(point["trim_rates_hz"], F_REF), nearest(at_half, F_VCO)

    # ---------------------------------------------------------------- loop values

    def pump(self, temp, band):
        """The pump's effective currents and the reference buffer's delay at temp, with vctrl at
        the lock point of band."""
        key = (temp, band)
        if key not in self.pumps:
            vctrl, _, _ = lock_point(*self.curve(temp, band))
            found = characterise.pump(self.context(temp), vctrl, self.temperature(temp)["vctrl_load_f"])
            self.pumps[key] = dict({name: float(found[name]) for name in PUMP_KEYS}, vctrl_v=float(vctrl))
        return self.pumps[key]

    def loop_values(self, temp, band):
        """The corner's characterisation with the pump, filter, vctrl load and delays of temp,
        and the lock point of band there."""
        point = self.temperature(temp)
        pumped = self.pump(temp, band)
        volts, gain, inside = lock_point(*self.curve(temp, band))
        values = dict(self.main, temp=temp, filter=point["filter"], vctrl_load_f=point["vctrl_load_f"],
                      delay_fb_s=point["delay_fb_s"])
        values.update({name: pumped[name] for name in PUMP_KEYS})
        return values, volts, gain, inside

    def lock_edges(self, temp):
        """Prescaler lock edges at temp, in the trim code nearest its target there. The trim count
        gives the ring's rate, which places the first brackets."""
        if temp not in self.edges:
            trim, _ = self.codes(temp)
            ring = rnm.TRIM_RATIO * self.temperature(temp)["trim_rates_hz"][trim]
            low, high = prescaler_range.lock_range(self.context(temp), trim, temp, resolution=LOCK_RESOLUTION,
                                                   ring_hz=ring)
            self.edges[temp] = (low, high, trim)
        return self.edges[temp]

    def model_point(self, temp, band, edges=True):
        """One temperature point of the model's parameter file, its pump run at the lock point of band."""
        point = dict(self.temperature(temp))
        values, _, _, _ = self.loop_values(temp, band)
        point.update({name: values[name] for name in PUMP_KEYS})
        if edges:
            point.update(zip(rnm.LOCK_KEYS, self.lock_edges(temp)))
        return point

    def record(self, path):
        text = {"points": self.points,
                "pumps": [dict(pumped, temp=temp, band_code=band) for (temp, band), pumped in self.pumps.items()],
                "edges": [{"temp": temp, "psc_lock_low_hz": low, "psc_lock_high_hz": high, "psc_lock_code": code}
                          for temp, (low, high, code) in self.edges.items()]}
        path.write_text(json.dumps(text, indent=2) + "\n")


# ---------------------------------------------------------------- loop figures

def loop_points(corner, ramps):
    """Bandwidth, phase margin and gain at the lock point and at both ends of each ramp, each with
    the pump, filter, vctrl load and delays of its own temperature."""
    main = corner.main
    rows = {"lock": (main, main["vctrl_preset_v"], main["kvco_hz_per_v"], True)}
    for name, (start, end, trim, band) in ramps.items():
        for where, temp in (("start", start), ("end", end)):
            rows[f"{name}_{where}"] = corner.loop_values(temp, band)
    figures = {}
    for name, (values, volts, gain, inside) in rows.items():
        crossing, margin, closed = rnm.loop_figures(values, kvco=gain, icp_code=ICP_CODE)
        figures[name] = {"temp": values["temp"], "vctrl_v": volts, "kvco_mhz_per_v": gain / 1e6,
                         "icp_ua": values["icp_a"] * 1e6, "vctrl_load_pf": values["vctrl_load_f"] * 1e12,
                         "bandwidth_mhz": crossing / 1e6, "phase_margin_deg": margin,
                         "closed_loop_3db_mhz": closed / 1e6, "measured_span": inside}
    return figures


# ---------------------------------------------------------------- ramps

def start_up(ctx, corner, temp):
    """Trim and band that the logic picks in a start-up at temp, from the model with that
    temperature's data alone. The searches run with the pump off and vctrl held, so the corner's
    pump and filter stand in for the temperature's own. Without lock the nearest codes are kept,
    and the ramp from temp counts its loss."""
    folder = ctx["folder"] / f"start_{label(temp)}"
    folder.mkdir(parents=True, exist_ok=True)
    point = dict(corner.temperature(temp))
    point.update(zip(rnm.LOCK_KEYS, corner.lock_edges(temp)))
    params = rnm.write_params(folder / "params.txt", corner.main, [point])
    found = rnm.temperature_ramp(params, folder, rnm.logic_sources(ctx["root"]), temp, temp, START_UP_S, LOCK_LIMIT_S)
    nearest_codes = corner.codes(temp)
    if not found["locked"]:
        print(f"model bench: no lock in the start-up at {temp:g} C, nearest codes kept", file=sys.stderr)
        return nearest_codes
    picked = int(found["trim_code"]), int(found["band_code"])
    if picked != nearest_codes:
        print(f"model bench: the start-up at {temp:g} C picks trim {picked[0]} and band {picked[1]}, the nearest "
              f"are trim {nearest_codes[0]} and band {nearest_codes[1]}", file=sys.stderr)
    return picked


def ramp(ctx, corner, name, start, end, trim, band):
    """Start-up with the logic at start, then a 1 ms ramp to end with the codes frozen.

    The corner's own temperature, where it lies between the ends, is a point of the ramp with the
    pump as characterised at its own lock band."""
    folder = ctx["folder"] / f"ramp_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    points = [corner.model_point(start, band), corner.model_point(end, band)]

    # The lock edges are read at the ends alone and the model interpolates them between. At typical
    # that put the 27 C edges 23 and 73 MHz above the 2005 and 2614 MHz measured there (trim 2,
    # moved from trim 3 by the codes' rate ratio), and 2.4 GHz lies 214 MHz inside the measured pair.
    if min(start, end) < corner.home < max(start, end):
        points.append(corner.model_point(corner.home, corner.main["band_code"], edges=False))
    params = rnm.write_params(folder / "params.txt", corner.main, points)
    logic = rnm.logic_sources(ctx["root"])
    return rnm.temperature_ramp(params, folder, logic, start, end, RAMP_S, LOCK_LIMIT_S)


def ramp_result(corner, name, codes, found):
    """Losses of one ramp and the failures that it met. A start-up in other codes than the bench
    characterised for fails the bench, since the loop figures at the ramp's ends would then not be
    the ramp's own."""
    start, end, trim, band = codes
    if not found["locked"]:
        print(f"model bench: ramp {name} did not lock at {start:g} C within {LOCK_LIMIT_S * 1e6:g} us "
              f"(trim_error {found.get('start_trim_error', float('nan')):g}); counted as a loss", file=sys.stderr)
        return 1, []

    failures = []
    picked = (int(found["band_code"]), int(found["trim_code"]))
    if picked != (band, trim):
        failures.append(f"ramp {name} started in band {picked[0]} and trim {picked[1]}, and the bench "
                        f"characterised band {band} and trim {trim} at {start:g} C")
    spans = [corner.curve(temp, band)[0] for temp in (start, end)]
    low, high = max(volts[0] for volts in spans), min(volts[-1] for volts in spans)
    if found["vctrl_low_v"] < low or found["vctrl_high_v"] > high:
        print(f"model bench: ramp {name} reaches vctrl {found['vctrl_low_v']:.3g} to {found['vctrl_high_v']:.3g} V "
              f"and its curves span {low:.3g} to {high:.3g} V, so the model extends an end segment there",
              file=sys.stderr)
    for key in ("lock_time_s", "vctrl_start_v", "vctrl_end_v", "vctrl_low_v", "vctrl_high_v", "peak_error_s"):
        ngspice.report(f"ramp_{name}_{key}", found[key])
    for key in ("band_code", "trim_code", "losses"):
        print(f"ramp_{name}_{key} = {int(found[key])}")
    return int(found["losses"]), failures


# ---------------------------------------------------------------- noise budget

def noise_budget(ctx, main_char):
    """jitter_ps and the free-running VCO noise at typical, where the jitter rows are judged; the
    failures it met."""
    if ctx["corner"] != "typical":
        print(f"model bench: noise budget run at typical only, jitter_ps not printed at {ctx['corner']}",
              file=sys.stderr)
        return []
    if not callable(getattr(budget, "jitter", None)):
        return ["noise budget: gomlock.budget has no jitter()"]
    try:
        jitter, table = budget.jitter(ctx, main_char, ctx["folder"] / "budget")
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        return [f"noise budget: {error}"]

    figures = table.get("figures", {}) if isinstance(table, dict) else {}
    wanted = [f"vco_free_{name}_dbc" for name in budget.FREE_OFFSETS] + ["unity_gain_hz", "phase_margin_deg"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        return [f"noise budget: no {', '.join(missing)}"]
    ngspice.report("jitter_ps", jitter * 1e12)
    for name in wanted[:-2]:
        ngspice.report(name, figures[name])
    ngspice.report("budget_unity_gain_mhz", figures["unity_gain_hz"] / 1e6)
    ngspice.report("budget_phase_margin_deg", figures["phase_margin_deg"])
    return []


# ---------------------------------------------------------------- main

def cpu_minutes():
    """CPU time of this process and of every simulator run that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


class Clock:
    """CPU minutes of each stage of the bench."""

    def __init__(self):
        self.spent = {}
        self.mark = cpu_minutes()

    def lap(self, name):
        now = cpu_minutes()
        self.spent[name] = self.spent.get(name, 0.0) + now - self.mark
        self.mark = now

    def report(self):
        for name, minutes in self.spent.items():
            ngspice.report(f"cpu_{name}_minutes", minutes)
        runs = {}
        for name, seconds in ngspice.CPU_SECONDS.items():
            kind = re.sub(r"\d+$", "", name)
            runs[kind] = runs.get(kind, 0.0) + seconds / 60
        for kind, minutes in runs.items():
            ngspice.report(f"cpu_run_{kind}_minutes", minutes)
        ngspice.report("cpu_minutes", cpu_minutes())


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    clock = Clock()
    failures = []

    # corner
    corner = Corner(ctx)
    main_char = corner.characterise()
    print(f"trim_code = {main_char['trim_code']}")
    print(f"band_code = {main_char['band_code']}")
    ngspice.report("kvco_mhz_per_v", main_char["kvco_hz_per_v"] / 1e6)
    ngspice.report("icp_ua", main_char["icp_a"] * 1e6)
    ngspice.report("c1_pf", main_char["filter"]["c1_f"] * 1e12)
    clock.lap("characterisation")

    # temperature points and the lock edges at the ramps' ends
    for temp in (COLD, HOT):
        corner.codes(temp)
    clock.lap("temperatures")
    for temp in (COLD, HOT):
        corner.lock_edges(temp)
    clock.lap("edges")

    # codes that each ramp's start-up picks, held to its far end
    ramps = {}
    for name, start, end in (("rise", COLD, HOT), ("fall", HOT, COLD)):
        trim, band = start_up(ctx, corner, start)
        ramps[name] = (start, end, trim, band)
        print(f"{name}_trim_code = {trim}")
        print(f"{name}_band_code = {band}")
    clock.lap("start_ups")

    # loop figures
    figures = loop_points(corner, ramps)
    clock.lap("pumps")
    for name, values in figures.items():
        ngspice.report(f"vctrl_{name}_v", values["vctrl_v"])
        ngspice.report(f"kvco_{name}_mhz_per_v", values["kvco_mhz_per_v"])
        ngspice.report(f"icp_{name}_ua", values["icp_ua"])
        ngspice.report(f"bandwidth_{name}_mhz", values["bandwidth_mhz"])
        ngspice.report(f"phase_margin_{name}_deg", values["phase_margin_deg"])
        if not values["measured_span"]:
            print(f"model bench: {name} lies off the measured tuning curve, gain from its end segment", file=sys.stderr)
    ngspice.report("closed_loop_3db_mhz", figures["lock"]["closed_loop_3db_mhz"])

    # The row is judged on every value printed under its name, so the narrowest and widest
    # bandwidth both stand against the range
    widths = [values["bandwidth_mhz"] for values in figures.values()]
    ngspice.report("bandwidth_mhz", min(widths))
    ngspice.report("bandwidth_mhz", max(widths))
    ngspice.report("phase_margin_deg", min(values["phase_margin_deg"] for values in figures.values()))
    (ctx["folder"] / "loop_points.json").write_text(json.dumps(figures, indent=2) + "\n")

    # ramps
    corner.record(ctx["folder"] / "temperatures.json")
    losses = 0
    for name, codes in ramps.items():
        found = ramp(ctx, corner, name, *codes)
        lost, met = ramp_result(corner, name, codes, found)
        losses += lost
        failures += met
    print(f"ramp_lock_losses = {losses}", flush=True)
    clock.lap("ramps")

    failures += noise_budget(ctx, main_char)
    clock.lap("budget")

    clock.report()
    if failures:
        raise ngspice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, rnm.ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
