# ------------------------------------------------------------------
# gain.py: the model's loop gain at the lock point
# ------------------------------------------------------------------

import resource
import sys

from gomlock import characterise, ngspice, rnm

# The logic's ICP register resets to code 1, and nothing in start-up changes it
ICP_CODE = 1


def figures(char):
    """Unity-gain frequency, phase margin and closed-loop -3 dB frequency of the model's linear
    loop, with the characterised filter, pump current, VCO gain and delays."""
    crossing, margin, closed = rnm.loop_figures(char, icp_code=ICP_CODE)
    return {"bandwidth_mhz": crossing / 1e6, "phase_margin_deg": margin, "closed_loop_3db_mhz": closed / 1e6}


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    char = characterise.characterise(ctx)
    print(f"trim_code = {char['trim_code']}")
    print(f"band_code = {char['band_code']}")

    # block figures behind the loop gain
    ngspice.report("vctrl_preset_v", char["vctrl_preset_v"])
    ngspice.report("kvco_mhz_per_v", char["kvco_hz_per_v"] / 1e6)
    ngspice.report("icp_ua", char["icp_a"] * 1e6)
    ngspice.report("vctrl_load_pf", char["vctrl_load_f"] * 1e12)
    for key, value in char["filter"].items():
        ngspice.report(key, value)

    for name, value in figures(char).items():
        ngspice.report(name, value)

    # CPU of one core by ngspice run
    for name in sorted(ngspice.CPU_SECONDS):
        ngspice.report(f"cpu_{name}_min", ngspice.CPU_SECONDS[name] / 60)
    ngspice.report("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, rnm.ModelError, ValueError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
