# ------------------------------------------------------------------
# prescaler_alone.py: lock misses of the drawn prescaler alone
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

from gomlock import ngspice
from gomlock.benches import prescaler as bench

FIRST = 2.30e9
LAST  = 2.50e9
STEP  = 25e6

# The configuration hands over the prescaler alone, so its loads come from their schematics,
# with the kit's standard cells that they and the bench's flip-flop load use
LOADS = ("build/netlist/bias.spice", "build/netlist/mmd.spice")
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def injections():
    count = int(round((LAST - FIRST) / STEP)) + 1
    return [FIRST + STEP * index for index in range(count)]


def loads(ctx):
    if not os.environ.get("PDK_ROOT"):
        raise ngspice.SimulationError("PDK_ROOT not set, so the kit's standard cells cannot be read")
    paths = [Path(os.environ["PDK_ROOT"]) / CELLS] + [ctx["root"] / name for name in LOADS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ngspice.SimulationError(f"load netlists missing: {', '.join(missing)} (run make netlists)")
    return paths


def trim(ctx, cells):
    """Trim code nearest the target at 27 C. Codes 3 and 4 run first, then one code at a time
    outward until the target lies between two codes run, so the code is the one that a run of
    every code picks wherever the rate rises with the code. The prescaler bench checks that
    rise over all eight codes, and this one over the codes it runs."""
    frequencies = {}
    codes = [3, 4]
    for round_index in range(bench.CODES):
        control = []
        for code in codes:
            control += bench.free_point(code, f"trim{code}")
        ngspice.run(ngspice.deck(bench.circuit(ctx, True, cells), control), ctx["folder"],
                    f"prescaler_trim{round_index}")
        for code in codes:
            frequencies[code], _ = bench.free_figures(ctx, f"trim{code}")
        bench.check_rising(frequencies)

        low, high = min(frequencies), max(frequencies)
        if frequencies[low] > bench.F_CLK and low > 0:
            codes = [low - 1]
        elif frequencies[high] < bench.F_CLK and high < bench.CODES - 1:
            codes = [high + 1]
        else:
            break
    code = min(sorted(frequencies), key=lambda key: abs(frequencies[key] - bench.F_CLK))
    return code, frequencies


def misses(ctx, code, cells):
    """Injection frequencies at which the ring, trimmed to code, does not lock at the header's
    temperature. One full lock test each, in one ngspice process."""
    frequencies = injections()
    control = []
    for index, frequency in enumerate(frequencies):
        control += bench.lock_point(code, frequency, True, f"point{index}")
    ngspice.run(ngspice.deck(bench.circuit(ctx, False, cells), control), ctx["folder"], "prescaler_alone_lock")

    level = ctx["vdd"] / 2
    missed = []
    for index, frequency in enumerate(frequencies):
        time, clk, _, _ = bench.waveform(ctx, f"point{index}")
        flag, _ = bench.lock_test(time, clk, frequency, bench.LOCK_SETTLE, level)
        if not flag:
            missed.append(frequency)
    return missed


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    cells = loads(ctx)
    code, frequencies = trim(ctx, cells)
    missed = misses(ctx, code, cells)

    ngspice.report("trim_code", code)
    ngspice.report("free_running_mhz", frequencies[code] / 1e6)
    ngspice.report("free_running_mid_mhz", (frequencies[3] + frequencies[4]) / 2e6)
    for frequency in missed:
        print(f"prescaler alone: no lock at {frequency / 1e9:.3f} GHz with trim code {code}", file=sys.stderr)
    ngspice.report("lock_misses", len(missed))
    ngspice.report("cpu_minutes", bench.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)
