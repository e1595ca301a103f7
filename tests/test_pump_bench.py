# ------------------------------------------------------------------
# test_pump_bench.py: pump bench figures and their reads
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from gomlock import characterise, ngspice
from gomlock.benches import pump

FREQ = np.logspace(3, 9, 61)


def spectrum(floor, corner, freq=FREQ):
    """White floor plus 1/f noise whose power equals the floor's at corner."""
    return floor * np.sqrt(1 + corner / freq)


def write_table(path, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
    path.write_text(text + "\n")


# ---------------------------------------------------------------- flicker corner

@pytest.mark.parametrize("corner", [20e3, 100e3, 3e6])
def test_corner_of_a_known_spectrum(corner):
    floor, found = pump.flicker_corner(FREQ, spectrum(15e-12, corner))
    assert found == pytest.approx(corner, rel=0.03)
    assert floor == pytest.approx(15e-12, rel=0.01)


def test_corner_does_not_scale_with_the_floor():
    low = pump.flicker_corner(FREQ, spectrum(10e-12, 50e3))[1]
    high = pump.flicker_corner(FREQ, spectrum(40e-12, 50e3))[1]
    assert low == pytest.approx(high, rel=1e-6)


def test_flat_spectrum_has_its_corner_at_the_first_frequency():
    assert pump.flicker_corner(FREQ, np.full(FREQ.size, 12e-12))[1] == FREQ[0]


def test_highest_crossing_is_taken():
    """A bump at 1 MHz above twice the floor sets the corner, not the 1/f part below it."""
    density = spectrum(15e-12, 10e3)
    density[(FREQ > 5e5) & (FREQ < 2e6)] = 30e-12
    assert pump.flicker_corner(FREQ, density)[1] > 1.5e6


@pytest.mark.parametrize("garble", ["reversed", "negative", "nan", "short", "no_floor"])
def test_garbled_spectrum_fails(garble):
    freq, density = FREQ.copy(), spectrum(15e-12, 50e3)
    if garble == "reversed":
        freq = freq[::-1]
    elif garble == "negative":
        density[10] = -1e-12
    elif garble == "nan":
        density[10] = np.nan
    elif garble == "short":
        freq, density = freq[:2], density[:2]
    else:
        keep = freq < 1e7
        freq, density = freq[keep], density[keep]
    with pytest.raises(ValueError):
        pump.flicker_corner(freq, density)


def test_density_at_interpolates_on_log_scales():
    density = 1e-9 / np.sqrt(FREQ)
    assert pump.density_at(FREQ, density, 31.6e3) == pytest.approx(1e-9 / math.sqrt(31.6e3), rel=1e-3)
    with pytest.raises(ValueError):
        pump.density_at(FREQ, density, 10.0)


# ---------------------------------------------------------------- loop figures

def test_known_pump():
    found = pump.loop_figures(440e-6, 444e-6, 420e-6, 400e-6, 0.41e-6)
    assert found["icp_dc_ua"] == pytest.approx(442)
    assert found["up_ratio_pct"] == pytest.approx(100 * 420 / 442)
    assert found["dn_ratio_pct"] == pytest.approx(100 * 400 / 442)
    assert found["mismatch_pct"] == pytest.approx(200 * 20 / 820)
    # 0.41 uA over 410 uA is a thousandth of the 10 ns period
    assert found["offset_ps"] == pytest.approx(10.0)
    assert found["net_ua"] == pytest.approx(0.41)


def test_sides_swapped_change_the_sign():
    forward = pump.loop_figures(440e-6, 440e-6, 420e-6, 400e-6, -0.2e-6)
    backward = pump.loop_figures(440e-6, 440e-6, 400e-6, 420e-6, 0.2e-6)
    assert forward["mismatch_pct"] == pytest.approx(-backward["mismatch_pct"])
    assert forward["offset_ps"] == pytest.approx(-backward["offset_ps"])


@pytest.mark.parametrize("values", [(0, 440e-6, 420e-6, 400e-6, 0.0), (440e-6, 440e-6, -420e-6, 400e-6, 0.0),
                                    (440e-6, 440e-6, 420e-6, float("nan"), 0.0),
                                    (440e-6, 440e-6, 420e-6, 400e-6, float("nan"))])
def test_bad_currents_fail(values):
    with pytest.raises(ValueError):
        pump.loop_figures(*values)


@pytest.mark.parametrize("order", [(-12.0, 3.0, 8.0), (8.0, 3.0, -12.0)])
def test_worst_takes_the_largest_distance_in_either_order(order):
    points = {temp: {"offset_ps": value} for temp, value in zip((27.0, -40.0, 125.0), order)}
    assert pump.worst(points, "offset_ps") == 12.0
    ratios = {temp: {"ratio": value} for temp, value in zip((27.0, -40.0, 125.0), (93.0, 104.0, 99.0))}
    assert pump.worst(ratios, "ratio", 100) == pytest.approx(7.0)


def test_worst_of_a_missing_figure_fails():
    with pytest.raises(KeyError):
        pump.worst({27.0: {"offset_ps": 1.0}, 125.0: {}}, "offset_ps")
    with pytest.raises(ValueError):
        pump.worst({27.0: {"offset_ps": float("nan")}}, "offset_ps")


def test_dead_zone_gain():
    lead = {"error": -4e-12, "charge": -1.6e-15}
    lag = {"error": 6e-12, "charge": 2.4e-15}
    assert pump.dead_zone_gain(lead, lag, 400e-6) == pytest.approx(1.0)
    assert pump.dead_zone_gain(lead, {"error": 6e-12, "charge": -1.6e-15}, 400e-6) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        pump.dead_zone_gain(lead, lead, 400e-6)


def test_level_runs_straddle_the_level():
    runs = dict(pump.level_runs(2e-12))
    assert runs["level"] == pytest.approx(2e-12 + characterise.PUMP_NUDGE)
    assert runs["lag"] - runs["lead"] == pytest.approx(2 * pump.DEAD_ZONE)


def test_temperatures_hold_the_corner_once():
    assert pump.temperatures({"temp": 125.0}) == [125.0, -40.0]
    assert pump.temperatures({"temp": 27.0}) == [27.0, -40.0, 125.0]


# ---------------------------------------------------------------- reads of the DC runs

def write_op(folder, up, down, supply):
    names = ["vdd", "i(vout)", "i(vddcp)", "v(xcp.dummy)"]
    write_table(folder / "dc_up.txt", names, [[1.8, up, -supply, 0.98]])
    write_table(folder / "dc_dn.txt", names, [[1.8, -down, -supply, 0.98]])
    write_table(folder / "dc_idle.txt", names, [[1.8, 1e-11, -supply, 0.9811]])


def test_dc_currents_read(tmp_path):
    write_op(tmp_path, 441e-6, 443e-6, 745e-6)
    assert pump.dc_currents(tmp_path) == pytest.approx((441e-6, 443e-6, 745e-6))
    assert pump.op_value(tmp_path / "dc_idle.txt", "v(xcp.dummy)") == pytest.approx(0.9811)


def test_reversed_pump_fails(tmp_path):
    write_op(tmp_path, -441e-6, 443e-6, 745e-6)
    with pytest.raises(ngspice.SimulationError):
        pump.dc_currents(tmp_path)


def test_missing_op_column_fails(tmp_path):
    write_table(tmp_path / "dc_up.txt", ["vdd", "i(vddcp)"], [[1.8, -745e-6]])
    with pytest.raises(ngspice.SimulationError):
        pump.op_value(tmp_path / "dc_up.txt", "i(vout)")


def test_missing_op_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        pump.dc_currents(tmp_path)


def test_noise_table_read(tmp_path):
    path = tmp_path / "pump_noise.txt"
    write_table(path, ["frequency", "onoise_spectrum"], np.column_stack([FREQ, spectrum(15e-12, 50e3)]))
    freq, density = pump.noise_spectrum(path)
    assert freq.size == FREQ.size and density[0] > density[-1]


@pytest.mark.parametrize("garble", ["names", "zero", "text"])
def test_garbled_noise_table_fails(tmp_path, garble):
    path = tmp_path / "pump_noise.txt"
    density = spectrum(15e-12, 50e3)
    if garble == "names":
        write_table(path, ["frequency", "inoise_spectrum"], np.column_stack([FREQ, density]))
    elif garble == "zero":
        density[5] = 0.0
        write_table(path, ["frequency", "onoise_spectrum"], np.column_stack([FREQ, density]))
    else:
        path.write_text("frequency onoise_spectrum\n1e3 fast\n")
    with pytest.raises(ngspice.SimulationError):
        pump.noise_spectrum(path)


# ---------------------------------------------------------------- deck

def test_dc_deck_holds_out_and_steers_both_sources(tmp_path):
    ctx = {"corner": "typical", "vdd": 1.8, "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    deck = pump.dc_deck(ctx, 0.981)
    assert "vout  out   0  0.981 ac 1" in deck
    assert deck.count("\nop\n") == 4
    assert "alter vup dc=1.8" in deck and "alter vdn dc=1.8" in deck
    assert "xcp   up upb dn dnb out off on off on iref_cp vddcp 0 cp" in deck
    assert "method=trap" in deck and "klu" not in deck


def test_unknown_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "context", lambda: {"corner": "cold", "temp": -40.0, "folder": tmp_path})
    with pytest.raises(ngspice.SimulationError):
        pump.main()
