# ------------------------------------------------------------------
# measure.py: edge, frequency, band and lock figures
# ------------------------------------------------------------------

import numpy as np

PERIOD_TOLERANCE = 0.005
PHASE_DRIFT      = 0.05
LOCK_PERIODS     = 8
CORRECTION_LOW   = 0.5
CORRECTION_HIGH  = 2.0


class RangeNotBounded(ValueError):
    pass


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be 1-D")
    if t.size < 2 or t.size != v.size:
        raise ValueError(f"need two or more samples of equal length, got {t.size} and {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    return t, v


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{what} is empty or not 1-D")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds NaN or inf")
    return values


def _positive(value, what):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be positive, got {value}")
    return value


# ---------------------------------------------------------------- edges

def edges(t, v, level, rising=True):
    """Times where v crosses level, interpolated between samples."""
    t, v = _series(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    # a sample exactly on the level joins the far side, so the crossing counts once
    side = v < level if rising else v > level
    index = np.nonzero(side[:-1] & ~side[1:])[0]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None):
    """Mean frequency over the rising edges at or after start."""
    found = edges(t, v, level)
    if start is not None:
        found = found[found >= start]
    if found.size < 3:
        raise ValueError(f"{found.size} rising edges, need 3")
    return float((found.size - 1) / (found[-1] - found[0]))


# ---------------------------------------------------------------- bands

def band_overlap(bands, target):
    """Covered range around target and the least overlap of neighbouring bands (%)."""
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise ValueError("bands must be two or more (f_low, f_high) pairs")
    if not np.all(np.isfinite(bands)) or not np.isfinite(target):
        raise ValueError("bands or target hold NaN or inf")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(high <= low):
        raise ValueError("a band has f_high <= f_low")

    # neighbours in frequency, whichever way the code runs
    order = np.argsort((low + high) / 2)
    low, high = low[order], high[order]
    span = high - low
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    overlap_pct = 100 * shared / np.minimum(span[:-1], span[1:])

    # merge touching bands into islands, keep the one holding target
    merged = []
    for index in np.argsort(low):
        if merged and low[index] <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high[index])
        else:
            merged.append([low[index], high[index]])
    for cover_low, cover_high in merged:
        if cover_low <= target <= cover_high:
            return float(cover_low), float(cover_high), float(overlap_pct.min())
    raise ValueError(f"target {target:g} lies in no band")


# ---------------------------------------------------------------- injection lock

def locked(t, v, f_inj, ratio, start, level=None):
    """True when the divided output keeps period ratio/f_inj and a steady phase."""
    t, v = _series(t, v)
    period = _positive(ratio, "ratio") / _positive(f_inj, "f_inj")
    after = t >= start
    if level is None:
        if np.count_nonzero(after) < 2:
            raise ValueError("no samples after start")
        level = (v[after].max() + v[after].min()) / 2

    found = edges(t, v, level)
    found = found[found >= start]
    if found.size < LOCK_PERIODS + 1:
        raise ValueError(f"{max(found.size - 1, 0)} output periods after start, need {LOCK_PERIODS}")

    periods = np.diff(found)
    if np.any(np.abs(periods / period - 1) > PERIOD_TOLERANCE):
        return False

    # phase against the injection, taken from the first edge
    phase = found - found[0] - period * np.arange(found.size)
    return bool(np.ptp(phase) < PHASE_DRIFT * period)


def lock_range(freqs, flags, centre):
    """Lowest and highest frequency of the locked run nearest centre."""
    freqs = _finite(freqs, "freqs")
    flags = np.asarray(flags)
    if flags.shape != freqs.shape:
        raise ValueError(f"{freqs.size} frequencies for {flags.size} flags")
    if flags.dtype != bool:
        if not np.all(np.isin(flags, (0, 1))):
            raise ValueError("flags must be true or false")
        flags = flags.astype(bool)
    if np.unique(freqs).size != freqs.size:
        raise ValueError("a frequency is repeated")
    if not flags.any():
        raise ValueError("no frequency locked")

    order = np.argsort(freqs)
    freqs, flags = freqs[order], flags[order]
    candidates = np.nonzero(flags)[0]
    first = last = candidates[np.argmin(np.abs(freqs[candidates] - centre))]
    while first > 0 and flags[first - 1]:
        first -= 1
    while last < freqs.size - 1 and flags[last + 1]:
        last += 1

    if first == 0 or last == freqs.size - 1:
        raise RangeNotBounded(f"locked from {freqs[first]:g} to {freqs[last]:g}, at the end of the sweep")
    return float(freqs[first]), float(freqs[last])


# ---------------------------------------------------------------- phase error

def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference time at each reference edge (s), positive when fb lags."""
    ref = _finite(ref_edges, "reference edges")
    fb = _finite(fb_edges, "feedback edges")
    if ref.size < 2:
        raise ValueError("need two or more reference edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("edges are not in time order")
    half = np.median(np.diff(ref)) / 2

    after = np.searchsorted(fb, ref)
    before = np.clip(after - 1, 0, fb.size - 1)
    after = np.clip(after, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref

    far = np.nonzero(np.abs(errors) > half)[0]
    if far.size:
        raise ValueError(f"reference edge at {ref[far[0]]:g} s has no feedback edge within half a period")
    return errors


def lock_error(errors, last=20):
    """Largest |error| over the last entries."""
    errors = _finite(errors, "errors")
    if last < 1 or errors.size < last:
        raise ValueError(f"{errors.size} errors, need {last}")
    return float(np.abs(errors[-last:]).max())


def settle_time(times, errors, bound):
    """Time after times[0] of the last sample with |error| above bound."""
    times = _finite(times, "times")
    errors = _finite(errors, "errors")
    if times.size != errors.size:
        raise ValueError(f"{times.size} times for {errors.size} errors")
    if np.any(np.diff(times) < 0):
        raise ValueError("time is not monotonic")
    bound = _positive(bound, "bound")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return 0.0
    return float(times[outside[-1]] - times[0])


# ---------------------------------------------------------------- divider count and correction

def cycle_counts(tank_edges, fb_edges):
    """Whole tank cycles from each fb_clk edge to the next. Each edge is given its place among the
    tank's cycles by interpolation, and the cycles are counted from half a cycle off the first
    edge's place, so that a locked chain whose delay drifts an fb_clk edge across a tank edge is
    not read as 23 and a slipping chain still reads 25 once a cycle has built up."""
    tank = _finite(tank_edges, "tank edges")
    fb = _finite(fb_edges, "feedback edges")
    if fb.size < 2:
        raise ValueError("need two or more feedback edges")
    if np.any(np.diff(tank) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("edges are not in time order")
    if tank[0] > fb[0] or tank[-1] < fb[-1]:
        raise ValueError("the tank edges do not span the feedback edges")
    place = np.interp(fb, tank, np.arange(tank.size))
    return np.diff(np.floor(place - place[0] + 0.5)).astype(int)


def count_error(counts, ratio):
    """Largest difference of a count from the divide ratio."""
    counts = _finite(counts, "counts")
    if np.any(counts != np.round(counts)):
        raise ValueError("counts must be whole numbers")
    return float(np.abs(counts - ratio).max())


def pump_charge(errors, up, down, at_zero=0.0):
    """Charge (C) that one comparison puts into the filter for each phase error, from the pump's
    effective up and down currents and its charge at zero error, as characterised."""
    errors = _finite(errors, "errors")
    up = _positive(up, "up current")
    down = _positive(down, "down current")
    at_zero = float(at_zero)
    if not np.isfinite(at_zero):
        raise ValueError("charge at zero error is not finite")
    return at_zero + up * np.maximum(errors, 0) + down * np.minimum(errors, 0)


def correction_sign(errors, level, gain, up, down, capacitance, at_zero=0.0):
    """+1 when, from the first comparison to the last, the phase error shrinks, the filter moves the
    way that pulls the feedback edge toward the reference (up when fb lags and gain is positive), and
    its change is CORRECTION_LOW to CORRECTION_HIGH times what the pump's effective currents give for
    the measured errors. level is the filter's charge over its whole capacitance (V), one value per
    comparison, read after that comparison's pulse, so that the change is made by comparisons 1 to
    the last. Returns the sign and the ratio of the change to the prediction."""
    errors = _finite(errors, "errors")
    level = _finite(level, "level")
    if errors.size < 3 or errors.size != level.size:
        raise ValueError(f"need three or more errors with one level each, got {errors.size} and {level.size}")
    gain = float(gain)
    if not np.isfinite(gain) or gain == 0:
        raise ValueError("gain must be finite and not zero")
    if errors[0] == 0:
        raise ValueError("the first error is zero, so there is nothing to correct")
    capacitance = _positive(capacitance, "capacitance")

    predicted = float(np.sum(pump_charge(errors[1:], up, down, at_zero))) / capacitance
    if predicted == 0:
        raise ValueError("the pump gives no charge for these errors")
    change = float(level[-1] - level[0])
    ratio = change / predicted

    shrinks = abs(errors[-1]) < abs(errors[0])
    toward = np.sign(change) == np.sign(errors[0]) * np.sign(gain)
    sized = CORRECTION_LOW <= ratio <= CORRECTION_HIGH
    return (1 if shrinks and toward and sized else -1), ratio


# ---------------------------------------------------------------- supply and operating point

def supply_power(t, current, vdd, span):
    """Mean power (W) from a supply over the last span of a run. current is ngspice's current into
    the source's positive terminal, which is negative while the source delivers power."""
    t, current = _series(t, current)
    vdd = _positive(vdd, "vdd")
    span = _positive(span, "span")
    last = t >= t[-1] - span
    if np.count_nonzero(last) < 4 or t[-1] - t[0] < span:
        raise ValueError(f"the run is shorter than the {span:g} s span or has fewer than four samples in it")
    drawn = -np.trapezoid(current[last], t[last]) / (t[last][-1] - t[last][0])
    if drawn <= 0:
        raise ValueError(f"the supply delivers {drawn:g} A, so the current's sign is wrong or nothing runs")
    return float(drawn * vdd)


def settled_offsets(t, columns, span):
    """Each column's value at the first sample (the operating point of a transient) less its mean
    over the last span, by column name."""
    if not columns:
        raise ValueError("no columns to compare")
    span = _positive(span, "span")
    found = {}
    for name, values in columns.items():
        time, values = _series(t, values)
        last = time >= time[-1] - span
        if np.count_nonzero(last) < 4 or time[-1] - time[0] < 2 * span:
            raise ValueError(f"{name}: the run is shorter than twice the {span:g} s span")
        settled = np.trapezoid(values[last], time[last]) / (time[last][-1] - time[last][0])
        found[name] = float(values[0] - settled)
    return found


# ---------------------------------------------------------------- start of an oscillator

def cycle_means(t, v, cycle_edges):
    """Mean of v over each whole cycle between consecutive rising edges, and each cycle's middle."""
    t, v = _series(t, v)
    found = _finite(cycle_edges, "cycle edges")
    if found.size < 2 or np.any(np.diff(found) <= 0):
        raise ValueError("need two or more cycle edges in time order")
    if found[0] < t[0] or found[-1] > t[-1]:
        raise ValueError("the cycle edges lie outside the waveform")
    level = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    area = np.diff(np.interp(found, t, level))
    return area / np.diff(found), (found[1:] + found[:-1]) / 2


def peak_offset(t, v, cycle_edges, rest):
    """The cycle mean of v that lies furthest from rest, less rest. It must not be the last whole
    cycle, because then the offset may still be growing."""
    means, _ = cycle_means(t, v, cycle_edges)
    rest = float(rest)
    if not np.isfinite(rest):
        raise ValueError("rest value is not finite")
    if means.size < 3:
        raise ValueError(f"{means.size} whole cycles, need 3")
    index = int(np.argmax(np.abs(means - rest)))
    if index == means.size - 1:
        raise ValueError("the offset is still growing at the last whole cycle")
    return float(means[index] - rest)
