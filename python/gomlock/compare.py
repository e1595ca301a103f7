# ------------------------------------------------------------------
# compare.py: model against transistors on a phase step
# ------------------------------------------------------------------

import numpy as np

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
