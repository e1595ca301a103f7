# ------------------------------------------------------------------
# pump.py: charge pump currents, offset and noise in lock
# ------------------------------------------------------------------

import resource
import sys

import numpy as np

from gomlock import characterise, ngspice
from gomlock.benches.model import at_temperature

F_REF  = characterise.F_REF
PERIOD = 1 / F_REF
TEMPS  = (-40.0, 125.0)

# vctrl presets and VCO loads on vctrl that the loop bench's characterisation found at each corner
# (clean-clone CI run of commit 70debed); the pump is run there, held by the loop filter
LOCK_VCTRL = {"typical": 0.981, "slow": 0.911, "fast": 1.043}
VCO_LOAD   = {"typical": 3.46e-12, "slow": 3.52e-12, "fast": 3.37e-12}

NOISE_SWEEP = "dec 10 1k 1g"
NOISE_AT    = {"10khz": 10e3, "100khz": 100e3, "1mhz": 1e6}
FLOOR_LOW   = 100e6
FLOOR_HIGH  = 1e9

# The dead-zone runs place fb_clk this far either side of the level run
DEAD_ZONE = 5e-12


# ---------------------------------------------------------------- decks

def dc_deck(ctx, vctrl):
    """The pump with out held at vctrl: its DC currents and supply current, then its output noise
    with both sources steered to out."""
    lines = [f"* gomlock pump bench: DC currents and noise, corner {ctx['corner']}",
             f".include {ctx['header']}",
             f".include {ctx['netlist']}",
             ".option method=trap",
             "",
             "* supplies and levels",
             "vdd   vdd   0  {vdd}",
             "vddcp vddcp 0  {vdd}",
             "von   on    0  {vdd}",
             "voff  off   0  0",
             "",
             "* bias and the mirror inputs that its other outputs feed",
             "xbias on iref_cp iref_vco iref_div iref_psc vdd 0 bias",
             characterise.pmos_diode_load("iref_vco", "vcoin"),
             characterise.diode_load("iref_div", "divin"),
             characterise.diode_load("iref_psc", "pscin"),
             "",
             "* steering levels, both sources to the dummy branch",
             "vup   up    0  0",
             "vupb  upb   0  {vdd}",
             "vdn   dn    0  0",
             "vdnb  dnb   0  {vdd}",
             "",
             "* pump with out held at the lock point",
             "xcp   up upb dn dnb out off on off on iref_cp vddcp 0 cp",
             f"vout  out   0  {vctrl:.6g} ac 1",
             "hsense sense 0 vout 1"]
    # The noise run's own operating point did not converge from the dn-only state, so an op
    # with both sources on comes first
    vectors, high = "i(vout) i(vddcp) v(xcp.dummy)", f"{ctx['vdd']:.4g}"
    control = ["op", f"wrdata dc_idle.txt {vectors}",
               f"alter vup dc={high}", "alter vupb dc=0", "op", f"wrdata dc_up.txt {vectors}",
               "alter vup dc=0", f"alter vupb dc={high}",
               f"alter vdn dc={high}", "alter vdnb dc=0", "op", f"wrdata dc_dn.txt {vectors}",
               f"alter vup dc={high}", "alter vupb dc=0", "op",
               f"noise v(sense) vout {NOISE_SWEEP}", "setplot previous",
               "wrdata pump_noise.txt onoise_spectrum"]
    return ngspice.deck(lines, control)


# ---------------------------------------------------------------- reading

def op_value(path, column):
    table = ngspice.read_table(path)
    if column not in table or table[column].size != 1:
        raise ngspice.SimulationError(f"{path}: no single value of {column}")
    return float(table[column][0])


def dc_currents(folder):
    """Up and down currents into out, and the pump's supply current, at the operating point."""
    up = op_value(folder / "dc_up.txt", "i(vout)")
    down = -op_value(folder / "dc_dn.txt", "i(vout)")
    supply = -op_value(folder / "dc_idle.txt", "i(vddcp)")
    if not (up > 0 and down > 0 and supply > 0):
        raise ngspice.SimulationError(f"pump DC: up {up:.4g} A, down {down:.4g} A, supply {supply:.4g} A")
    return up, down, supply


def noise_spectrum(path):
    table = ngspice.read_table(path)
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise ngspice.SimulationError(f"{path} is not a noise table")
    freq, density = table["frequency"], table["onoise_spectrum"]
    if freq.size < 10 or np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise ngspice.SimulationError(f"{path}: frequency does not rise or a density is not positive")
    return freq, density


def density_at(freq, density, at):
    """Noise density at one frequency, interpolated on log scales."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the spectrum's {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(density))))


def flicker_corner(freq, density, low=FLOOR_LOW, high=FLOOR_HIGH):
    """White floor (RMS of the density from low to high) and the highest frequency below low at
    which the noise power is twice the floor's. A spectrum that never rises that far has its
    corner at its first frequency."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size != density.size or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise ValueError("a noise spectrum needs three or more rising frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("a noise density is not positive")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no spectrum between {low:g} and {high:g} Hz")
    floor = float(np.sqrt(np.mean(density[inside] ** 2)))

    power = (density / floor) ** 2
    below = freq < low
    above = np.nonzero(below & (power >= 2))[0]
    if above.size == 0:
        return floor, float(freq[0])
    index = above[-1]
    ends = np.log(power[index:index + 2])
    step = np.log(freq[index:index + 2])
    return floor, float(np.exp(step[0] + (np.log(2) - ends[0]) * (step[1] - step[0]) / (ends[1] - ends[0])))


def loop_figures(up_dc, down_dc, up, down, net):
    """Effective currents against DC, their mismatch, and the static phase offset that the net
    current at zero phase error gives."""
    for name, value in (("up DC", up_dc), ("down DC", down_dc), ("up", up), ("down", down)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"pump {name} current {value} is not positive")
    if not np.isfinite(net):
        raise ValueError("net current is not finite")
    dc = (up_dc + down_dc) / 2
    effective = (up + down) / 2
    return {"icp_dc_ua": dc * 1e6, "icp_up_ua": up * 1e6, "icp_dn_ua": down * 1e6,
            "up_ratio_pct": 100 * up / dc, "dn_ratio_pct": 100 * down / dc,
            "mismatch_pct": 200 * (up - down) / (up + down),
            "net_ua": net * 1e6, "offset_ps": net / effective * PERIOD * 1e12}


def worst(points, name, deviation_from=0.0):
    """Largest distance of a figure from deviation_from over the points."""
    values = [point[name] for point in points.values()]
    if not values or not all(np.isfinite(value) for value in values):
        raise ValueError(f"{name} is missing at a point")
    return float(max(abs(value - deviation_from) for value in values))


# ---------------------------------------------------------------- runs

def label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}"


def level_runs(skew):
    """The level run and the dead-zone runs either side of it."""
    level = skew + characterise.PUMP_NUDGE
    return [("level", level), ("lead", level - DEAD_ZONE), ("lag", level + DEAD_ZONE)]


def dead_zone_gain(lead, lag, effective):
    """Charge between the two dead-zone runs over what the effective current gives for their
    difference in phase error: 1 where the pump answers a few ps of error, 0 in a dead zone."""
    spread = lag["error"] - lead["error"]
    if not spread > 0:
        raise ValueError(f"dead-zone runs are {spread * 1e12:.3g} ps apart")
    return (lag["charge"] - lead["charge"]) / spread / effective


def point(ctx, vctrl, load):
    """Every figure at one temperature."""
    folder = ctx["folder"]
    ngspice.run(dc_deck(ctx, vctrl), folder, "pump_dc")
    up_dc, down_dc, supply = dc_currents(folder)
    dummy = op_value(folder / "dc_idle.txt", "v(xcp.dummy)")
    freq, density = noise_spectrum(folder / "pump_noise.txt")
    floor, corner = flicker_corner(freq, density)

    outer = (("late", characterise.PUMP_OFFSET), ("early", -characterise.PUMP_OFFSET))
    ngspice.run(characterise.pump_deck(ctx, vctrl, load, outer), folder, "pump_outer")
    late, early = (characterise.pump_cycle(ctx, name) for name, _ in outer)
    skew = float(np.mean([late["delay_ref"] - late["delay_fb"], early["delay_ref"] - early["delay_fb"]]))
    ngspice.run(characterise.pump_deck(ctx, vctrl, load, level_runs(skew)), folder, "pump_level")
    level, lead, lag = (characterise.pump_cycle(ctx, name) for name, _ in level_runs(skew))
    up, down, q0, _ = characterise.pump_sides([late["error"], early["error"], level["error"]],
                                              [late["charge"], early["charge"], level["charge"]])

    figures = loop_figures(up_dc, down_dc, up, down, q0 * F_REF)
    figures.update({"supply_ua": supply * 1e6, "dummy_offset_mv": (dummy - vctrl) * 1e3,
                    "reset_overlap_ps": (level["up_width"] + level["dn_width"]) / 2 * 1e12,
                    "level_error_ps": level["error"] * 1e12,
                    "dead_zone_gain": dead_zone_gain(lead, lag, (up + down) / 2),
                    "noise_floor_pa": floor * 1e12, "flicker_corner_khz": corner / 1e3})
    for name, at in NOISE_AT.items():
        figures[f"noise_{name}_pa"] = density_at(freq, density, at) * 1e12
    return figures


def temperatures(ctx):
    return [ctx["temp"]] + [temp for temp in TEMPS if temp != ctx["temp"]]


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (own.ru_utime + own.ru_stime) / 60 + ngspice.child_cpu() / 60


def main():
    ctx = ngspice.context()
    if ctx["corner"] not in LOCK_VCTRL:
        raise ngspice.SimulationError(f"no lock point is listed for corner {ctx['corner']!r}")
    vctrl, load = LOCK_VCTRL[ctx["corner"]], VCO_LOAD[ctx["corner"]]
    ngspice.report("vctrl_v", vctrl)

    points = {}
    for temp in temperatures(ctx):
        here = ctx if temp == ctx["temp"] else at_temperature(ctx, temp)
        points[temp] = point(here, vctrl, load)
        for name, value in points[temp].items():
            ngspice.report(f"{name}_{label(temp)}", value)

    # worst over the temperatures, for the rows
    ngspice.report("static_offset_ps", worst(points, "offset_ps"))
    ngspice.report("icp_deviation_pct", max(worst(points, "up_ratio_pct", 100), worst(points, "dn_ratio_pct", 100)))
    ngspice.report("mismatch_pct", worst(points, "mismatch_pct"))
    ngspice.report("flicker_corner_khz", worst(points, "flicker_corner_khz"))
    ngspice.report("dead_zone_gain_min", min(point["dead_zone_gain"] for point in points.values()))
    ngspice.report("cpu_minutes", cpu_minutes())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
