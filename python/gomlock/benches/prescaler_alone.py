# ------------------------------------------------------------------
# prescaler_alone.py: lock misses of the drawn prescaler alone
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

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
    code, frequencies, _ = bench.trim(ctx, cells)
    missed = misses(ctx, code, cells)

    ngspice.report("trim_code", code)
    ngspice.report("free_running_mhz", frequencies[code] / 1e6)
    ngspice.report("free_running_mid_mhz", float(np.mean(frequencies[3:5])) / 1e6)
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
