# ------------------------------------------------------------------
# compare.py: model against transistors on a phase step
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from gomlock import measure, ngspice, rnm

# Each trajectory must reach this share of the window, so that a short run cannot pass
COVERAGE = 0.9


def _trajectory(times, errors, what):
    try:
        times = np.asarray(times, dtype=float).ravel()
        errors = np.asarray(errors, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ValueError(f"{what}: not numeric") from None
    if times.size != errors.size:
        raise ValueError(f"{what}: {times.size} times for {errors.size} errors")
    if times.size < 3:
        raise ValueError(f"{what}: fewer than three points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError(f"{what}: a value is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{what}: times are not rising")
    return times - times[0], errors


def _absolute(times, values, what):
    shifted, values = _trajectory(times, values, what)
    return shifted + float(np.asarray(times, dtype=float).ravel()[0]), values


def model_error_pct(t_ref, e_ref, t_model, e_model, window_s=300e-9):
    """RMS difference of the model's phase-error trajectory from the transistors' over the first
    window_s after the step, as a percentage of the RMS of the transistors' trajectory there.
    Each trajectory starts at its first reference edge after the step."""
    if not window_s > 0:
        raise ValueError("window must be positive")
    time, reference = _trajectory(t_ref, e_ref, "transistor trajectory")
    model_time, model = _trajectory(t_model, e_model, "model trajectory")
    for name, span in (("transistor", time[-1]), ("model", model_time[-1])):
        if span < COVERAGE * window_s:
            raise ValueError(f"{name} trajectory covers {span * 1e9:.0f} ns of the {window_s * 1e9:.0f} ns window")

    inside = time <= window_s
    scale = np.sqrt(np.mean(reference[inside] ** 2))
    if scale == 0:
        raise ValueError("the transistor trajectory is zero over the window")
    difference = np.interp(time[inside], model_time, model) - reference[inside]
    return 100.0 * float(np.sqrt(np.mean(difference ** 2)) / scale)


# ---------------------------------------------------------------- start state of the transistor run

# The tank's common mode rides on vctrl at twice the VCO frequency, so vctrl is averaged over
# this many whole ripple periods.
RIPPLE_PERIODS = 5
LOCK_PERIODS   = 10


def _mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"fewer than four samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def start_state(time, vctrl, zero, fb_edges, at, tune_vctrl, tune_freq, n_div, f_vco):
    """Volts that the transistor run's filter holds beyond its own lock point at time at, on vctrl
    and on C1 (node zero). The lock point is where the VCO makes f_vco: the characterised tuning
    curve moved by the transistor VCO's own offset from it, read over the last fb_clk periods."""
    time, vctrl = _absolute(time, vctrl, "vctrl")
    _, zero = _absolute(time, zero, "zero node")
    edges = np.asarray(fb_edges, dtype=float).ravel()
    volts = np.asarray(tune_vctrl, dtype=float).ravel()
    freqs = np.asarray(tune_freq, dtype=float).ravel()
    if volts.size < 2 or volts.size != freqs.size or np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise ValueError("the tuning curve needs two or more points rising in vctrl and frequency")
    if edges.size < LOCK_PERIODS + 1 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{edges.size} fb_clk edges, need {LOCK_PERIODS + 1} rising in time")
    if not (time[0] <= at - RIPPLE_PERIODS / (2 * f_vco) and at <= time[-1]):
        raise ValueError(f"start time {at:.4g} s is outside the run")

    offsets = []
    for first, last in zip(edges[-LOCK_PERIODS - 1:-1], edges[-LOCK_PERIODS:]):
        made = n_div / (last - first)
        offsets.append(made - np.interp(_mean(time, vctrl, first, last), volts, freqs))
    lock = float(np.interp(f_vco - np.mean(offsets), freqs, volts))

    window = RIPPLE_PERIODS / (2 * f_vco)
    return _mean(time, vctrl, at - window, at) - lock, _mean(time, zero, at - window, at) - lock


# ---------------------------------------------------------------- a kept loop run

def transistor_start(table, char, f_ref):
    """start_state of a transistor run's table (ngspice columns) half a reference period before its
    first reference edge, which is the first stepped edge."""
    names = ("time", "v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xtop.xlf.z)")
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"transistor run: no column {', '.join(missing)}")
    time, half = table["time"], char["vdd"] / 2
    ref = measure.edges(time, table["v(ref_clk)"], half)
    fb = measure.edges(time, table["v(fb_clk)"], half)
    if ref.size == 0:
        raise ValueError("transistor run: no reference edge")
    return start_state(time, table["v(vctrl)"], table["v(xtop.xlf.z)"], fb, ref[0] - 0.5 / f_ref,
                       char["tune_vctrl_v"], char["tune_freq_hz"], char["n_div"], char["n_div"] * f_ref)


def agreement(folder, scratch=None, window_s=300e-9, step_s=0.5e-9):
    """model_error_pct of a loop bench folder (characterisation.json, phase_error.txt, transistor.txt),
    with the model started from the transistor run's own filter state. The model runs in scratch,
    by default the folder's model/."""
    folder = Path(folder)
    char = rnm.load(folder / "characterisation.json")
    try:
        kept = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{folder / 'phase_error.txt'}: {error}") from None
    if kept.shape[1] != 2:
        raise ValueError(f"{folder / 'phase_error.txt'}: {kept.shape[1]} columns, two expected")
    table = ngspice.read_table(folder / "transistor.txt")
    start = transistor_start(table, char, rnm.F_REF)
    times, errors = rnm.step_response(folder / "characterisation.json", Path(scratch or folder / "model"),
                                      step_s=step_s, length_s=window_s, start=start)
    return model_error_pct(kept[:, 0], kept[:, 1], times, errors, window_s), start


# ---------------------------------------------------------------- command

def main(folders):
    if not folders:
        print("usage: python -m gomlock.compare LOOP_FOLDER ...", file=sys.stderr)
        return 2
    for folder in folders:
        figure, (near, zero) = agreement(folder)
        print(f"# {folder}")
        print(f"start_near_mv = {near * 1e3:.4g}")
        print(f"start_zero_mv = {zero * 1e3:.4g}")
        print(f"model_error_pct = {figure:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"model agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
