# ------------------------------------------------------------------
# loop_filter.py: crossover and phase margin of the loop
# ------------------------------------------------------------------

import argparse
import itertools
import sys
from dataclasses import dataclass

import numpy as np

F_VCO    = 2.4e9
F_LOW    = 1e3          # crossover search span (Hz)
F_HIGH   = 1e9
BISECTS  = 80


@dataclass(frozen=True)
class Filter:
    r1: float           # ohm
    c1: float           # F
    c2: float
    r3: float
    c3: float           # vctrl node, with the VCO's own load


# Present cell. C3 is inside the VCO, so the filter adds none
FILTER = Filter(r1=8.3e3, c1=100e-12, c2=1e-12, r3=1e3, c3=0.0)


def _value(value, what, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise ValueError(f"{what} must be {'non-negative' if zero else 'positive'}, got {value}")
    return value


def _check(part):
    if not isinstance(part, Filter):
        raise ValueError(f"not a Filter: {part!r}")
    _value(part.r1, "r1")
    _value(part.c1, "c1")
    _value(part.c2, "c2", zero=True)
    _value(part.r3, "r3", zero=True)
    _value(part.c3, "c3", zero=True)


# ---------------------------------------------------------------- open loop

def open_loop(freq, part, icp, kvco, n, delay=0.0):
    """Open-loop gain at freq (Hz) with icp (A), kvco (Hz/V), divide ratio n and a loop delay (s)."""
    _check(part)
    icp, kvco, n = _value(icp, "icp"), _value(kvco, "kvco"), _value(n, "n")
    delay = _value(delay, "delay", zero=True)
    s = 2j * np.pi * np.asarray(freq, dtype=float)

    # pump node: C2, the R1-C1 zero branch and the R3-C3 branch
    zero_branch = s * part.c1 / (1 + s * part.r1 * part.c1)
    pole_branch = s * part.c3 / (1 + s * part.r3 * part.c3)
    z_in = 1 / (s * part.c2 + zero_branch + pole_branch)
    z_vctrl = z_in / (1 + s * part.r3 * part.c3)

    return icp * kvco * z_vctrl / (s * n) * np.exp(-s * delay)


def crossover(part, icp, kvco, n, delay=0.0):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop."""
    low, high = np.log10(F_LOW), np.log10(F_HIGH)
    if abs(open_loop(10 ** low, part, icp, kvco, n, delay)) <= 1:
        raise ValueError(f"loop gain is below 1 already at {F_LOW:g} Hz")
    if abs(open_loop(10 ** high, part, icp, kvco, n, delay)) >= 1:
        raise ValueError(f"loop gain is still above 1 at {F_HIGH:g} Hz")
    for _ in range(BISECTS):
        middle = (low + high) / 2
        if abs(open_loop(10 ** middle, part, icp, kvco, n, delay)) > 1:
            low = middle
        else:
            high = middle
    freq = 10 ** ((low + high) / 2)
    margin = 180 + np.degrees(np.angle(open_loop(freq, part, icp, kvco, n, delay)))
    return float(freq), float(margin)


# ---------------------------------------------------------------- spread

def spread(part, icps, kvcos, ns, delay=0.0):
    """Least and largest crossover (Hz) and least phase margin (deg) over every combination."""
    combos = list(itertools.product(icps, kvcos, ns))
    if not combos:
        raise ValueError("icps, kvcos and ns must each hold a value")
    results = [crossover(part, icp, kvco, n, delay) for icp, kvco, n in combos]
    freqs = [freq for freq, _ in results]
    margins = [margin for _, margin in results]
    return min(freqs), max(freqs), min(margins)


def window(part, icp, n, bandwidth=(1.5e6, 3e6), margin=50.0, delay=0.0, kvco_span=(10e6, 1e9)):
    """Range of kvco (Hz/V) that holds the bandwidth and the phase margin."""
    grid = np.geomspace(*kvco_span, 2000)
    good = []
    for kvco in grid:
        try:
            freq, phase = crossover(part, icp, kvco, n, delay)
        except ValueError:
            continue
        if bandwidth[0] <= freq <= bandwidth[1] and phase >= margin:
            good.append(kvco)
    if not good:
        raise ValueError("no kvco holds the bandwidth and margin")
    return float(min(good)), float(max(good))


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="crossover and phase margin of the loop")
    parser.add_argument("--r1", type=float, default=FILTER.r1)
    parser.add_argument("--c1", type=float, default=FILTER.c1)
    parser.add_argument("--c2", type=float, default=FILTER.c2)
    parser.add_argument("--r3", type=float, default=FILTER.r3)
    parser.add_argument("--c3", type=float, default=FILTER.c3, help="filter C3 (F)")
    parser.add_argument("--load", type=float, nargs="+", default=[3.46e-12], help="VCO vctrl load (F)")
    parser.add_argument("--icp", type=float, nargs="+", default=[222e-6], help="effective pump current (A)")
    parser.add_argument("--kvco", type=float, nargs="+", default=[150e6], help="Hz/V")
    parser.add_argument("--n", type=float, nargs="+", default=[24])
    parser.add_argument("--delay", type=float, help="sampling delay (s), half a reference period by default")
    args = parser.parse_args(argv)

    print(f"{'load_pf':>8} {'icp_ua':>7} {'kvco_mhz_v':>10} {'n':>4} {'bandwidth_mhz':>13} {'phase_margin_deg':>16}")
    for load, icp, kvco, n in itertools.product(args.load, args.icp, args.kvco, args.n):
        part = Filter(args.r1, args.c1, args.c2, args.r3, args.c3 + load)
        delay = n / F_VCO / 2 if args.delay is None else args.delay
        freq, margin = crossover(part, icp, kvco, n, delay)
        print(f"{load * 1e12:8.2f} {icp * 1e6:7.0f} {kvco / 1e6:10.1f} {n:4.0f} {freq / 1e6:13.3f} {margin:16.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
