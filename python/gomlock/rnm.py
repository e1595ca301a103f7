# ------------------------------------------------------------------
# rnm.py: real-number model runs and loop figures
# ------------------------------------------------------------------

import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from gomlock import measure

ROOT  = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
BLOCKS = ["rnm_params.sv", "bias.sv", "ref_buf.sv", "pfd.sv", "cp.sv", "loop_filter.sv", "vco.sv",
          "prescaler.sv", "mmd.sv", "gomlock_model.sv"]

F_REF = 100e6

# ---------------------------------------------------------------- model constants
# Design values that the characterisation does not measure
PFD_RESET_S    = 250e-12
# Thevenin resistance of the pump's VDD/2 hold divider (two 2.5k halves) plus its switches
HOLD_OHM       = 2.5e3
BIAS_START_S   = 200e-9
PUMP_HEADROOM  = 0.3
WINDOW_MARGIN  = 0.3
# The trim count runs through the divide-by-6
TRIM_RATIO     = 6

SETTLE_S = 6e-6

CHARACTERISATION_KEYS = ("vdd", "temp", "n_div", "trim_code", "trim_rates_hz", "band_code", "band_rates_hz",
                         "tune_vctrl_v", "tune_freq_hz", "vctrl_preset_v", "kvco_hz_per_v", "vctrl_load_f",
                         "icp_a", "filter", "delay_ref_s", "delay_fb_s")
FILTER_KEYS = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
PUMP_SIDE_KEYS = ("icp_up_a", "icp_dn_a")


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------- parameters

def load(path):
    """A characterisation file, checked for the keys that the model reads."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no characterisation at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    check(data, str(path))
    return data


def check(data, where="characterisation"):
    if not isinstance(data, dict):
        raise ModelError(f"{where}: not a table of values")
    missing = [key for key in CHARACTERISATION_KEYS if key not in data]
    missing += [f"filter.{key}" for key in FILTER_KEYS if key not in data.get("filter", {})]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    for key in CHARACTERISATION_KEYS:
        values = data[key].values() if key == "filter" else np.atleast_1d(data[key])
        try:
            numbers = np.asarray(list(values), dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{where}: {key} is not numeric") from None
        if not np.all(np.isfinite(numbers)):
            raise ModelError(f"{where}: {key} is not finite")
    if len(data["trim_rates_hz"]) != 8 or len(data["band_rates_hz"]) != 8:
        raise ModelError(f"{where}: trim_rates_hz and band_rates_hz need 8 codes each")
    if len(data["tune_vctrl_v"]) != len(data["tune_freq_hz"]) or len(data["tune_vctrl_v"]) < 2:
        raise ModelError(f"{where}: tuning curve needs two or more matching points")
    if np.any(np.diff(data["tune_vctrl_v"]) <= 0):
        raise ModelError(f"{where}: tuning curve vctrl is not rising")
    if min(data["filter"].values()) <= 0 or data["icp_a"] <= 0:
        raise ModelError(f"{where}: filter values and icp_a must be positive")


POINT_KEYS = ("temp", "band_code", "band_rates_hz", "trim_rates_hz", "tune_vctrl_v", "tune_freq_hz")
# Prescaler lock range at the tank, from prescaler_range.lock_range in the trim code psc_lock_code
LOCK_KEYS  = ("psc_lock_low_hz", "psc_lock_high_hz", "psc_lock_code")
# Loop values that a point may carry for its own temperature; the pump's two sides mark such a
# point, and its icp_offset_a is 0 where not given
LOOP_KEYS  = ("icp_up_a", "icp_dn_a", "vctrl_load_f", "delay_fb_s", "delay_ref_s", "filter")


def band_frequency(freqs, rates, source, target):
    """Tank frequency in band target from a curve measured in band source. The bank adds a fixed
    capacitance, so 1/f^2 moves by the same amount at every vctrl, taken from the two bands' rates
    at VDD/2. Moving a measured curve two bands this way lands within 1.6 MHz of the curve
    measured there, and its gain at 2.4 GHz within 1.3 % (typical, -40 and 125 C)."""
    freqs = np.asarray(freqs, dtype=float)
    if target == source:
        return freqs
    shift = 1 / rates[target] ** 2 - 1 / rates[source] ** 2
    inverse = 1 / freqs ** 2 + shift
    if np.any(inverse <= 0):
        raise ModelError(f"band {target} from band {source}: no frequency")
    return 1 / np.sqrt(inverse)


def check_point(point, edges=True):
    """One temperature point of the model. Without edges the prescaler is held in lock, which only
    the step bench allows, and the lock keys are not read."""
    where = f"characterisation at {point.get('temp')} C"
    keys = POINT_KEYS + (LOCK_KEYS if edges else ())
    missing = [key for key in keys if key not in point]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    for key in keys:
        try:
            numbers = np.asarray(np.atleast_1d(point[key]), dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{where}: {key} is not numeric") from None
        if not np.all(np.isfinite(numbers)):
            raise ModelError(f"{where}: {key} is not finite")
    if len(point["trim_rates_hz"]) != 8 or len(point["band_rates_hz"]) != 8:
        raise ModelError(f"{where}: trim_rates_hz and band_rates_hz need 8 codes each")
    if len(point["tune_vctrl_v"]) != len(point["tune_freq_hz"]) or len(point["tune_vctrl_v"]) < 2:
        raise ModelError(f"{where}: tuning curve needs two or more matching points")
    if np.any(np.diff(point["tune_vctrl_v"]) <= 0):
        raise ModelError(f"{where}: tuning curve vctrl is not rising")
    if not edges:
        return
    low, high, code = (point[key] for key in LOCK_KEYS)
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in (low, high, code)):
        raise ModelError(f"{where}: prescaler lock edges and code must be single numbers")
    if not 0 < low < high:
        raise ModelError(f"{where}: prescaler lock range {low} to {high} Hz is not a rising pair")
    if code != int(code) or not 0 <= code <= 7:
        raise ModelError(f"{where}: psc_lock_code {code} is not a trim code")


def params_text(main, points=None, edges=True):
    """Parameter file of the model: the corner's characterisation, and the VCO, prescaler, pump,
    filter and delays at one or more temperatures (by default the corner's own) for a ramp. With
    edges, the coldest and hottest points must carry the prescaler's lock edges and a point between
    them may leave them out, so that the model interpolates across it. Without edges the file holds
    the prescaler in lock (psc_held_locked) and carries none of its lock keys."""
    check(main)
    points = sorted(points if points else [main], key=lambda point: point["temp"])
    for index, point in enumerate(points):
        end = index in (0, len(points) - 1)
        check_point(point, edges and (end or any(key in point for key in LOCK_KEYS)))
    if len({point["temp"] for point in points}) != len(points):
        raise ModelError("two characterisations at one temperature")

    values = [("vdd", main["vdd"]), ("temperature_c", main["temp"]), ("n_div", main["n_div"]),
              ("ref_hz", F_REF), ("icp_a", main["icp_a"]),
              ("delay_ref_s", main["delay_ref_s"]), ("delay_fb_s", main["delay_fb_s"]),
              ("pfd_reset_s", PFD_RESET_S), ("hold_ohm", HOLD_OHM), ("bias_start_s", BIAS_START_S),
              ("pump_headroom_v", PUMP_HEADROOM), ("window_margin_v", WINDOW_MARGIN),
              ("trim_ratio", TRIM_RATIO),
              ("band_code", main["band_code"]), ("trim_code", main["trim_code"]),
              ("vctrl_preset_v", main["vctrl_preset_v"]), ("temp_points", len(points))]
    if not edges:
        values.append(("psc_held_locked", 1))
    for j, data in enumerate(points):
        values += [(f"temp_{j}", data["temp"]), (f"band_code_{j}", data["band_code"]),
                   (f"tune_points_{j}", len(data["tune_vctrl_v"]))]
        values += [(f"tune_vctrl_{j}_{k}", v) for k, v in enumerate(data["tune_vctrl_v"])]
        values += [(f"tune_freq_{j}_{k}", f) for k, f in enumerate(data["tune_freq_hz"])]
        values += [(f"band_rate_{j}_{b}", f) for b, f in enumerate(data["band_rates_hz"])]
        values += [(f"trim_rate_{j}_{c}", f) for c, f in enumerate(data["trim_rates_hz"])]
        if edges and all(key in data for key in LOCK_KEYS):
            values += [(f"psc_lock_low_{j}", data["psc_lock_low_hz"]), (f"psc_lock_high_{j}", data["psc_lock_high_hz"]),
                       (f"psc_lock_code_{j}", data["psc_lock_code"])]
        values += [(f"{name}_{j}", value) for name, value in loop_values(main, data)]
    return "".join(f"{name} {float(value):.12g}\n" for name, value in values)


def loop_values(main, point):
    """Pump, filter, vctrl load and delays of one temperature point: the point's own where it
    carries the pump's two sides, else the corner's."""
    own = any(key in point for key in PUMP_SIDE_KEYS)
    source = point if own else main
    where = f"characterisation at {source.get('temp')} C"
    missing = [key for key in LOOP_KEYS if own and key not in point]
    if missing:
        raise ModelError(f"{where}: carries the pump's sides but not {', '.join(missing)}")
    filt = source["filter"]
    if not isinstance(filt, dict) or any(key not in filt for key in FILTER_KEYS):
        raise ModelError(f"{where}: filter lacks one of {', '.join(FILTER_KEYS)}")
    values = pump_sides(source) or [("icp_up_a", source["icp_a"]), ("icp_dn_a", source["icp_a"]),
                                    ("icp_offset_a", 0.0)]
    values += [(key, filt[key]) for key in FILTER_KEYS]
    values += [(key, source[key]) for key in ("vctrl_load_f", "delay_fb_s", "delay_ref_s")]
    for name, value in values:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{where}: {name} is not a number") from None
        if isinstance(value, bool) or not math.isfinite(number):
            raise ModelError(f"{where}: {name} is not finite")
        if name != "icp_offset_a" and number <= 0 and not name.startswith("delay"):
            raise ModelError(f"{where}: {name} must be positive")
    return values


def pump_sides(main):
    """The pump's current on each side of zero phase error and its mean current at zero error,
    where the characterisation gives them. Without the two sides the model uses icp_a for both,
    and without the offset none."""
    sides = [key for key in PUMP_SIDE_KEYS if key in main]
    if not sides and "icp_offset_a" not in main:
        return []
    if len(sides) != len(PUMP_SIDE_KEYS):
        raise ModelError("the pump needs icp_up_a and icp_dn_a together, and with them any icp_offset_a")
    try:
        values = [float(main[key]) for key in PUMP_SIDE_KEYS]
        offset = float(main.get("icp_offset_a", 0.0))
    except (TypeError, ValueError):
        raise ModelError("icp_up_a, icp_dn_a or icp_offset_a is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ModelError("icp_up_a and icp_dn_a must be positive")
    if not math.isfinite(offset):
        raise ModelError("icp_offset_a is not finite")
    return list(zip(PUMP_SIDE_KEYS, values)) + [("icp_offset_a", offset)]


def write_params(path, main, points=None, edges=True):
    path = Path(path)
    path.write_text(params_text(main, points, edges))
    return path


# ---------------------------------------------------------------- Icarus runs

def compile_bench(folder, bench, extra=(), blocks=BLOCKS, source=None):
    """Compile model blocks with one bench module (model/BENCH.sv unless source is given);
    returns the vvp image."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog or vvp is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    sources = [str(MODEL / name) for name in blocks] + [str(path) for path in extra]
    sources.append(str(source if source else MODEL / f"{bench}.sv"))
    done = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image), *sources],
                          capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed on {bench}: {(done.stdout + done.stderr).strip()[:2000]}")
    return image


def run_bench(image, folder, plusargs, name):
    """Run a compiled bench, which ends itself in simulated time; returns its output lines. A fatal,
    an error line, a bench that reached its simulated-time bound or no 'done' raises."""
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    lines = log.splitlines()
    where = Path(folder) / f"{name}.log"
    if any(line.startswith("bound_reached") for line in lines):
        raise ModelError(f"model run {name} reached its simulated-time bound; see {where}")
    if done.returncode != 0 or "done" not in lines or any(line.startswith(("FATAL", "ERROR")) for line in lines):
        raise ModelError(f"model run {name} failed (exit {done.returncode}); see {where}")
    return lines


# ---------------------------------------------------------------- model faults

# Counters in the order that the benches print them, and the text of each one's first warning
FAULT_KINDS = ("window", "lock", "ratio", "compliance")
WARNINGS    = {"window": "outside the tuning window", "lock": "model: prescaler unlocked",
               "ratio": "model: divide ratio", "compliance": "model: pump out of compliance"}


def fault_counts(lines, label="faults"):
    """The four counters from the one line 'LABEL window lock ratio compliance'."""
    found = [line.split() for line in lines if line.split()[:1] == [label]]
    if len(found) != 1:
        raise ModelError(f"{len(found)} '{label}' lines in the model's output, one expected")
    words = found[0][1:]
    if len(words) != len(FAULT_KINDS) or not all(word.isdigit() for word in words):
        raise ModelError(f"unreadable model line: {' '.join(found[0])}")
    return dict(zip(FAULT_KINDS, map(int, words)))


def warned(lines):
    """Kinds of fault whose first warning the model printed."""
    kinds = set()
    for line in lines:
        if line.startswith("WARNING:") and " model: " in line:
            kind = next((kind for kind, text in WARNINGS.items() if text in line), None)
            if kind is None:
                raise ModelError(f"unread model warning: {line}")
            kinds.add(kind)
    return kinds


def run_faults(lines):
    """Whole-run counters, checked against the warnings: a counter above zero without its warning,
    or a warning with its counter at zero, means that the bench did not read the model it ran."""
    counts = fault_counts(lines)
    warnings = warned(lines)
    disagree = [kind for kind in FAULT_KINDS if (counts[kind] > 0) != (kind in warnings)]
    if disagree:
        raise ModelError(f"fault counters and warnings disagree on {', '.join(disagree)}")
    return counts


def fault_list(counts):
    return ", ".join(f"{count} {kind}" for kind, count in counts.items() if count)


# ---------------------------------------------------------------- step

def step_run(params, folder, step_s=0.5e-9, length_s=300e-9, start=None):
    """The step bench on a parameter file; its output lines. Any model fault in the run fails it."""
    folder = Path(folder)
    plusargs = [f"+params={params}", f"+step_s={step_s:.6g}", f"+length_s={length_s:.6g}",
                f"+settle_s={SETTLE_S:.6g}"]
    if start is not None:
        try:
            near, zero = (float(value) for value in start)
        except (TypeError, ValueError):
            raise ModelError(f"start state is not two volts: {start!r}") from None
        if not (math.isfinite(near) and math.isfinite(zero)):
            raise ModelError(f"start state is not finite: {start!r}")
        plusargs += [f"+start_near_v={near:.9g}", f"+start_zero_v={zero:.9g}"]
    image = compile_bench(folder, "step_bench")
    lines = run_bench(image, folder, plusargs, "step")
    counts = run_faults(lines)
    if any(counts.values()):
        first = next(line for line in lines if line.startswith("WARNING:"))
        raise ModelError(f"model faults in the step run ({fault_list(counts)}); first: {first}")
    return lines


def step_response(params_json_path, folder, step_s=0.5e-9, length_s=300e-9, start=None):
    """Model from lock with the reference delayed by step_s, taken as the transistor run takes it:
    pump off across the first stepped edge and on 3 ns after it. start, when given, is the charge that
    the transistor run's filter holds beyond its lock point half a period before that edge, as volts
    on (the pump and vctrl nodes, C1). The prescaler is held injection-locked, because its lock edges
    are not characterised for this run and the transistor run's count shows it locked over the step.
    Returns the reference edges from the first comparison with the pump on, and the phase error
    (fb minus ref, s) at each."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = write_params(folder / "step_params.txt", load(params_json_path), edges=False)
    lines = step_run(params, folder, step_s, length_s, start)
    if "prescaler held injection-locked" not in lines:
        raise ModelError("the step bench did not hold the prescaler in lock")
    enable = enable_time(lines)
    ref, fb = edge_lists(lines)
    after = ref[ref > enable]
    if after.size < 2:
        raise ModelError("the model gave fewer than two reference edges after the pump came on")
    try:
        errors = measure.phase_errors(after, fb)
    except ValueError as error:
        raise ModelError(f"model step response: {error}") from None
    return after, errors


def enable_time(lines):
    found = [line.split() for line in lines if line.startswith("enable ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise ModelError("the step bench did not print one pump enable time")
    try:
        return float(found[0][1])
    except ValueError:
        raise ModelError(f"unreadable model line: {' '.join(found[0])}") from None


def logic_sources(root=ROOT):
    """Every source of the logic; gomlock_ctrl.sv must be among them."""
    sources = sorted((Path(root) / "rtl").glob("*.sv"))
    if not any(path.name == "gomlock_ctrl.sv" for path in sources):
        raise ModelError(f"the logic is missing: no {Path(root) / 'rtl' / 'gomlock_ctrl.sv'}")
    return sources


def temperature_ramp(params, folder, logic, start_c, end_c, ramp_s=1e-3, lock_limit_s=300e-6):
    """Start-up with the logic at start_c, then a ramp to end_c with the codes frozen. Returns the
    figures that the ramp bench prints; 'locked' is 0 when start-up did not reach lock. A model fault
    during the ramp is one of its losses, and 'ramp_faults' holds their number."""
    missing = [str(path) for path in logic if not Path(path).exists()]
    if missing:
        raise ModelError(f"the logic is missing: {', '.join(missing)}")
    image = compile_bench(folder, "ramp_bench", logic)
    lines = run_bench(image, folder, [f"+params={params}", f"+start_c={start_c:g}", f"+end_c={end_c:g}",
                                      f"+ramp_s={ramp_s:g}", f"+lock_limit_s={lock_limit_s:g}"], "ramp")
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].replace("_", "").isalpha():
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise ModelError(f"unreadable model line: {line}") from None
    if "locked" not in found:
        raise ModelError("no start-up result in the model's output")
    whole = run_faults(lines)
    ramp = fault_counts(lines, "ramp_faults")
    if any(ramp[kind] > whole[kind] for kind in FAULT_KINDS):
        raise ModelError(f"more faults in the ramp ({fault_list(ramp)}) than in the run ({fault_list(whole)})")
    found["ramp_faults"] = float(sum(ramp.values()))
    if found["locked"] and "losses" not in found:
        raise ModelError("no loss count in the model's output")
    if found["ramp_faults"] and not found.get("losses"):
        raise ModelError(f"model faults in the ramp ({fault_list(ramp)}) and no loss counted")
    return found


def edge_lists(lines):
    ref, fb = [], []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in ("ref", "fb"):
            try:
                (ref if words[0] == "ref" else fb).append(float(words[1]))
            except ValueError:
                raise ModelError(f"unreadable model line: {line}") from None
    if not ref or not fb:
        raise ModelError("the model printed no reference or feedback edges")
    return np.array(ref), np.array(fb)


# ---------------------------------------------------------------- linear loop

def pump_scale(icp_code):
    """Pump current against code 1, where it is characterised: 0.75 to 1.5 for codes 0 to 3."""
    if icp_code not in (0, 1, 2, 3):
        raise ModelError(f"icp code {icp_code!r} is not 0 to 3")
    return (3 + icp_code) / 4


def open_loop(values, freq, kvco=None, icp_code=1):
    """Open-loop gain of the charge-pump loop at freq (Hz), with the sampling delay of half a
    reference period and the divider's own delay. Reads only the filter, vctrl_load_f, icp_a,
    kvco_hz_per_v, n_div and delay_fb_s of values, so the noise budget shapes through it too."""
    filt = values["filter"]
    kvco = values["kvco_hz_per_v"] if kvco is None else kvco
    icp = values["icp_a"] * pump_scale(icp_code)
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    c3 = filt["c3_f"] + values["vctrl_load_f"]
    zero_branch = filt["r1_ohm"] + 1 / (s * filt["c1_f"])
    out_branch = filt["r3_ohm"] + 1 / (s * c3)
    admittance = s * filt["c2_f"] + 1 / zero_branch + 1 / out_branch
    transfer = 1 / admittance / (1 + s * filt["r3_ohm"] * c3)
    delay = 0.5 / F_REF + values["delay_fb_s"]
    return icp * transfer * kvco / (values["n_div"] * s) * np.exp(-s * delay)


def loop_gain(params, freq, kvco=None, icp_code=1):
    check(params)
    return open_loop(params, freq, kvco, icp_code)


def unity_figures(values, kvco=None, icp_code=1):
    """Unity-gain frequency (Hz), phase margin (deg) and closed-loop -3 dB frequency (Hz) of
    open_loop."""
    freq = np.logspace(4, 9, 4001)
    gain = open_loop(values, freq, kvco, icp_code)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0 or magnitude[0] < 1:
        raise ModelError("the open-loop gain does not cross unity between 10 kHz and 1 GHz")
    index = below[0]
    low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = low / (low - high)
    crossing = math.exp(np.log(freq[index - 1]) + fraction * (np.log(freq[index]) - np.log(freq[index - 1])))
    # Phase unwrapped from 10 kHz, where a type-II loop sits just above -180 degrees
    angle = np.degrees(np.unwrap(np.angle(gain)))
    angle -= 360.0 * round((angle[0] + 180.0) / 360.0)
    margin = 180.0 + float(np.interp(np.log(crossing), np.log(freq), angle))
    closed = np.abs(gain / (1 + gain))
    falling = np.nonzero(closed < closed[0] / math.sqrt(2))[0]
    if falling.size == 0:
        raise ModelError("the closed-loop response does not fall 3 dB below 1 GHz")
    return float(crossing), margin, float(freq[falling[0]])


def loop_figures(params, kvco=None, icp_code=1):
    """Unity-gain frequency (Hz), phase margin (deg) and closed-loop -3 dB frequency (Hz)."""
    check(params)
    return unity_figures(params, kvco, icp_code)
