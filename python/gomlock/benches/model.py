# ------------------------------------------------------------------
# model.py: loop figures and temperature ramp from the model
# ------------------------------------------------------------------

import concurrent.futures
import importlib
import importlib.util
import json
import re
import resource
import sys
import threading

import numpy as np

from gomlock import characterise, ngspice, prescaler_range, rnm

F_VCO = 2.4e9
F_REF = 100e6
COLD  = -40.0
HOT   = 125.0

RAMP_S       = 1e-3
LOCK_LIMIT_S = 300e-6
# The logic's ICP register resets to code 1, and nothing in start-up changes it
ICP_CODE = 1
# The lock range's edges read at most this far inside the ring's own
LOCK_RESOLUTION = 10e6



# ---------------------------------------------------------------- other temperatures

def at_temperature(ctx, temp):
    """A copy of the context whose header sets another temperature, with its own folder."""
    text = ctx["header"].read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise ngspice.SimulationError(f"{ctx['header']} sets no .temp")
    label = f"temp_{'m' if temp < 0 else ''}{abs(temp):g}"
    folder = ctx["folder"] / label
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text))
    return dict(ctx, header=header, folder=folder, temp=temp)


class Corner:
    """Trim rates and tuning curves at the corner's process and supply, each temperature and band
    simulated once. Away from the corner's own temperature every band is taken to move by the same
    ratio as the corner's band at VDD/2, read there alone, which saves a sweep of the eight bands and
    a tuning curve in a band that the ramps may not use.

    A tuning curve is kept for its temperature and band whatever the trim code that the prescaler
    ran at. The trim moves the tank by under 10 ppm (7 ppm between codes 4 and 5 at typical and
    -40 C), far below what the loop figures resolve, so a second curve at another trim is not run."""

    def __init__(self, ctx, main):
        self.ctx = ctx
        self.main = main
        self.contexts = {}
        self.guard = threading.Lock()
        self.rates = {main["temp"]: (main["trim_rates_hz"], main["band_rates_hz"], main["trim_code"], main["band_code"])}
        self.curves = {(main["temp"], main["band_code"]): (main["tune_vctrl_v"], main["tune_freq_hz"])}
        self.ranges = {}
        if "psc_lock_low_hz" in main:
            self.ranges[main["temp"]] = (main["psc_lock_low_hz"], main["psc_lock_high_hz"], main["psc_lock_code"])

    def context(self, temp):
        if temp == self.main["temp"]:
            return self.ctx
        with self.guard:
            if temp not in self.contexts:
                self.contexts[temp] = at_temperature(self.ctx, temp)
        return self.contexts[temp]

    def codes(self, temp):
        """Trim rates and band rates at temp, and the trim and band that a start-up there chooses
        (nearest to 100 MHz and to 2.4 GHz)."""
        if temp not in self.rates:
            trims = list(map(float, characterise.trim_rates(self.context(temp))))
            trim = int(np.argmin(np.abs(np.array(trims) - F_REF)))
            half = self.main["vdd"] / 2
            if (temp, self.main["band_code"]) in self.curves:
                volts, freqs = self.curves[(temp, self.main["band_code"])]
                moved = np.interp(half, volts, freqs)
            else:
                moved = characterise.frequency_at_half(self.context(temp), self.main["band_code"], trim)
            ratio = moved / np.interp(half, self.main["tune_vctrl_v"], self.main["tune_freq_hz"])
            bands = [float(rate * ratio) for rate in self.main["band_rates_hz"]]
            band = int(np.argmin(np.abs(np.array(bands) - F_VCO)))
            self.rates[temp] = (trims, bands, trim, band)
        return self.rates[temp]

    def curve(self, temp, band, trim):
        key = (temp, band)
        if key not in self.curves:
            # each band in its own folder, so that curves at one temperature can run side by side
            ctx = self.context(temp)
            found = characterise.tuning(dict(ctx, folder=ctx["folder"] / f"band_{band}"), band, trim)
            self.curves[key] = (list(map(float, found["tune_vctrl_v"])), list(map(float, found["tune_freq_hz"])))
        return self.curves[key]

    def lock_range(self, temp, trim):
        """Prescaler lock edges at temp, measured once a temperature with the first trim code
        asked for there. The model moves them to another code by the ratio of the codes' rates."""
        if temp not in self.ranges:
            low, high = prescaler_range.lock_range(self.context(temp), trim, temp, resolution=LOCK_RESOLUTION)
            self.ranges[temp] = (low, high, trim)
        return self.ranges[temp]

    def point(self, temp, band, trim):
        """One temperature point of the model's parameter file, in the given codes."""
        trims, bands, _, _ = self.codes(temp)
        volts, freqs = self.curve(temp, band, trim)
        low, high, code = self.lock_range(temp, trim)
        return {"temp": temp, "band_code": band, "band_rates_hz": bands, "trim_rates_hz": trims,
                "tune_vctrl_v": volts, "tune_freq_hz": freqs,
                "psc_lock_low_hz": low, "psc_lock_high_hz": high, "psc_lock_code": code}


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


# ---------------------------------------------------------------- loop figures

def loop_points(corner, ramps):
    """Bandwidth, phase margin and gain at the lock point and at both ends of each ramp."""
    main = corner.main
    rows = {"lock": (main["vctrl_preset_v"], main["kvco_hz_per_v"], True)}
    for name, (start, end, trim, band) in ramps.items():
        for where, temp in (("start", start), ("end", end)):
            rows[f"{name}_{where}"] = lock_point(*corner.curve(temp, band, trim))
    figures = {}
    for name, (volts, gain, inside) in rows.items():
        crossing, margin, closed = rnm.loop_figures(main, kvco=gain, icp_code=ICP_CODE)
        figures[name] = {"vctrl_v": volts, "kvco_mhz_per_v": gain / 1e6, "bandwidth_mhz": crossing / 1e6,
                         "phase_margin_deg": margin, "closed_loop_3db_mhz": closed / 1e6, "measured_span": inside}
    return figures


# ---------------------------------------------------------------- ramps

def ramp(ctx, corner, name, start, end, trim, band):
    """Start-up with the logic at start, then a 1 ms ramp to end with the codes frozen."""
    folder = ctx["folder"] / f"ramp_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    points = [corner.point(start, band, trim), corner.point(end, band, trim)]
    if min(start, end) < corner.main["temp"] < max(start, end):
        points.append(corner.point(corner.main["temp"], corner.main["band_code"], corner.main["trim_code"]))
    params = rnm.write_params(folder / "params.txt", corner.main, points)
    logic = rnm.logic_sources(ctx["root"])
    return rnm.temperature_ramp(params, folder, logic, start, end, RAMP_S, LOCK_LIMIT_S)


# ---------------------------------------------------------------- noise budget

def noise_budget(ctx, main_char):
    """jitter_ps at typical, where its rows are judged; the failures it met."""
    budget = importlib.import_module("gomlock.budget") if importlib.util.find_spec("gomlock.budget") else None
    if budget is None or not hasattr(budget, "jitter"):
        print("model bench: no noise budget (gomlock.budget.jitter), jitter_ps not printed", file=sys.stderr)
        return []
    if ctx["corner"] != "typical":
        # the jitter rows are judged at typical alone, and the budget costs about 5 minutes of one core
        print(f"model bench: noise budget run at typical only, jitter_ps not printed at {ctx['corner']}", file=sys.stderr)
        return []
    try:
        jitter, _ = budget.jitter(ctx, main_char, ctx["folder"] / "budget")
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        return [f"noise budget: {error}"]
    ngspice.report("jitter_ps", jitter * 1e12)
    return []


# ---------------------------------------------------------------- main

def after(jobs, task, *args):
    """task(*args) once every job has finished."""
    for job in jobs:
        job.result()
    return task(*args)


def cpu_minutes():
    """CPU time of this process and of every simulator run that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    failures = []

    main_char = characterise.characterise(ctx)
    spent = {"characterisation": cpu_minutes()}
    corner = Corner(ctx, main_char)
    print(f"trim_code = {main_char['trim_code']}")
    print(f"band_code = {main_char['band_code']}")
    ngspice.report("kvco_mhz_per_v", main_char["kvco_hz_per_v"] / 1e6)
    ngspice.report("icp_ua", main_char["icp_a"] * 1e6)
    ngspice.report("c1_pf", main_char["filter"]["c1_f"] * 1e12)

    # The codes at each end of the ramps, and then the tuning curves in the bands that the ramps
    # hold, run side by side (each simulator single-threaded, at most four at once)
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        starts = {temp: pool.submit(corner.codes, temp) for temp in (COLD, HOT)}

        # codes that each ramp's start-up chooses, held to its far end
        ramps = {}
        for name, start, end in (("rise", COLD, HOT), ("fall", HOT, COLD)):
            _, _, trim, band = starts[start].result()
            ramps[name] = (start, end, trim, band)
            print(f"{name}_trim_code = {trim}")
            print(f"{name}_band_code = {band}")
        wanted = {(temp, band): trim for start, end, trim, band in ramps.values() for temp in (start, end)}
        curves = [pool.submit(corner.curve, temp, band, trim) for (temp, band), trim in wanted.items()]
        for job in curves:
            job.result()

    figures = loop_points(corner, ramps)
    spent["temperatures"] = cpu_minutes() - sum(spent.values())
    for name, values in figures.items():
        ngspice.report(f"vctrl_{name}_v", values["vctrl_v"])
        ngspice.report(f"kvco_{name}_mhz_per_v", values["kvco_mhz_per_v"])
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

    # The noise budget runs beside the lock edges at the ramps' ends, and each ramp starts as soon as
    # both edges are in, so no more than three simulators run at once, each single-threaded
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(ramps)) as pool:
        edges = [pool.submit(corner.lock_range, temp, ramps["rise"][2]) for temp in (COLD, HOT)]
        found_all = {name: pool.submit(after, edges, ramp, ctx, corner, name, start, end, trim, band)
                     for name, (start, end, trim, band) in ramps.items()}
        failures += noise_budget(ctx, main_char)
        found_all = {name: job.result() for name, job in found_all.items()}
    spent["budget_edges_and_ramps"] = cpu_minutes() - sum(spent.values())

    losses = 0
    for name, (start, end, trim, band) in ramps.items():
        found = found_all[name]
        if found["locked"]:
            spans = [corner.curve(temp, band, trim)[0] for temp in (start, end)]
            low, high = max(volts[0] for volts in spans), min(volts[-1] for volts in spans)
            if found["vctrl_low_v"] < low or found["vctrl_high_v"] > high:
                print(f"model bench: ramp {name} reaches vctrl {found['vctrl_low_v']:.3g} to {found['vctrl_high_v']:.3g} V "
                      f"and its curves span {low:.3g} to {high:.3g} V, so the model extends an end segment there",
                      file=sys.stderr)
        if not found["locked"]:
            print(f"model bench: ramp {name} did not lock at {start:g} C within {LOCK_LIMIT_S * 1e6:g} us "
                  f"(trim_error {found.get('start_trim_error', float('nan')):g}); counted as a loss", file=sys.stderr)
            losses += 1
            continue
        losses += int(found["losses"])
        if (int(found["band_code"]), int(found["trim_code"])) != (band, trim):
            print(f"model bench: ramp {name} started in band {int(found['band_code'])} and trim "
                  f"{int(found['trim_code'])}, its loop figures are for band {band} and trim {trim}", file=sys.stderr)
        for key in ("lock_time_s", "vctrl_start_v", "vctrl_end_v", "vctrl_low_v", "vctrl_high_v", "peak_error_s"):
            ngspice.report(f"ramp_{name}_{key}", found[key])
        for key in ("band_code", "trim_code", "losses"):
            print(f"ramp_{name}_{key} = {int(found[key])}")
    print(f"ramp_lock_losses = {losses}", flush=True)

    for name, minutes in spent.items():
        ngspice.report(f"cpu_{name}_minutes", minutes)
    ngspice.report("cpu_minutes", cpu_minutes())
    if failures:
        raise ngspice.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, rnm.ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
