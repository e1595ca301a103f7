# ------------------------------------------------------------------
# test_model_bench.py: corner, temperature points and flow of the model bench
# ------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gomlock import ngspice, rnm
from gomlock.benches import model

VOLTS = [0.6, 0.75, 0.9, 1.05, 1.2]
BAND  = 3


def line(gain, at_volts):
    return [2.4e9 + gain * (v - at_volts) for v in VOLTS]


# ---------------------------------------------------------------- lock point

def test_crossing_and_gain_on_a_straight_curve():
    volts, gain, inside = model.lock_point(VOLTS, line(140e6, 0.85))
    assert volts == pytest.approx(0.85, abs=1e-9)
    assert gain == pytest.approx(140e6, rel=1e-9)
    assert inside


def test_gain_of_the_segment_that_crosses():
    freqs = [2.30e9, 2.35e9, 2.38e9, 2.42e9, 2.44e9]
    volts, gain, _ = model.lock_point(VOLTS, freqs)
    assert gain == pytest.approx(0.04e9 / 0.15, rel=1e-9)
    assert volts == pytest.approx(0.975, abs=1e-9)


def test_falling_curve_gives_negative_gain():
    volts, gain, inside = model.lock_point(VOLTS, line(-140e6, 0.95))
    assert gain == pytest.approx(-140e6, rel=1e-9)
    assert volts == pytest.approx(0.95, abs=1e-9)
    assert inside


@pytest.mark.parametrize("at_volts", [0.3, 1.5])
def test_off_the_curve_is_extended_and_flagged(at_volts):
    volts, gain, inside = model.lock_point(VOLTS, line(100e6, at_volts))
    assert not inside
    assert volts == pytest.approx(at_volts, abs=1e-9)
    assert gain == pytest.approx(100e6, rel=1e-9)


# ---------------------------------------------------------------- temperature header

def test_header_gets_the_new_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.temp 27\n.param vdd=1.8\n")
    ctx = {"header": header, "folder": tmp_path, "temp": 27.0}
    cold = model.at_temperature(ctx, -40.0)
    text = Path(cold["header"]).read_text()
    assert ".temp -40\n" in text and ".temp 27" not in text
    assert cold["temp"] == -40.0 and cold["folder"] != tmp_path
    assert ctx["header"] == header


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n")
    with pytest.raises(ngspice.SimulationError):
        model.at_temperature({"header": header, "folder": tmp_path, "temp": 27.0}, 125.0)


# ---------------------------------------------------------------- blocks standing in for the decks

class Blocks:
    """Ideal LC tank whose bank adds 20 fF a code and whose varactor takes 200 fF/V away, a ring of
    86 to 107 MHz at the count, and a pump, filter and delays that move with temperature. Every
    call is logged, with the number of calls running at once."""

    INDUCTANCE = 2.5e-9

    def __init__(self, deck_offset=0.0):
        self.deck_offset = deck_offset
        self.calls = []
        self.running = 0
        self.most = 0
        # fixed capacitance at each temperature: the tank is 2.4 GHz at VDD/2 in band 3 at 27 C
        self.fixed = {27.0: 0.0, -40.0: 25e-15, 125.0: -25e-15}

    def log(self, name, *args):
        self.calls.append((name,) + args)

    def tank(self, temp, band, volts):
        base = 1 / ((2 * math.pi * 2.4e9) ** 2 * self.INDUCTANCE)
        capacitance = base + self.fixed[temp] + 20e-15 * (band - BAND) - 200e-15 * (volts - 0.9)
        return 1 / (2 * math.pi * np.sqrt(self.INDUCTANCE * capacitance))

    def install(self, monkeypatch):
        fake = model.characterise

        def trim_rates(ctx):
            self.log("trim", ctx["temp"])
            return [(86e6 + 3e6 * code) * (1 + 1e-4 * (ctx["temp"] - 27)) for code in range(8)]

        def band_rates(ctx, trim):
            self.log("band", ctx["temp"], trim)
            return [float(self.tank(ctx["temp"], band, 0.9)) + self.deck_offset for band in range(8)]

        def tuning(ctx, band, trim):
            self.log("tuning", ctx["temp"], band, trim)
            return {"tune_vctrl_v": np.array(VOLTS), "tune_freq_hz": self.tank(ctx["temp"], band, np.array(VOLTS)),
                    "vctrl_load_f": 3.4e-12 + 1e-15 * ctx["temp"], "vctrl_ripple_v": 0.04,
                    "delay_fb_s": 300e-12 + 1e-12 * ctx["temp"], "fb_rise_s": 60e-12}

        def pump(ctx, vctrl, load):
            self.log("pump", ctx["temp"], round(float(vctrl), 6), load)
            scale = 1 + 2e-3 * (ctx["temp"] - 27)
            return {"icp_a": 225e-6 * scale, "icp_up_a": 235e-6 * scale, "icp_dn_a": 215e-6 * scale,
                    "icp_offset_a": 0.5e-6, "delay_ref_s": 140e-12, "pump_level_error_s": 1e-12}

        def filter_values(ctx):
            self.log("filter", ctx["temp"])
            return {"r1_ohm": 8300 * (1 - 1e-3 * (ctx["temp"] - 27)), "c1_f": 100e-12, "c2_f": 1e-12,
                    "r3_ohm": 1000.0, "c3_f": 0.1e-12}

        def lock_range(ctx, trim, temp, resolution, ring_hz):
            self.log("edges", temp, trim, ring_hz)
            return 4 * ring_hz * 0.87, 4 * ring_hz * 1.13

        for name, function in (("trim_rates", trim_rates), ("band_rates", band_rates), ("tuning", tuning),
                               ("pump", pump), ("filter_values", filter_values)):
            monkeypatch.setattr(fake, name, self.serial(function))
        monkeypatch.setattr(model.prescaler_range, "lock_range", self.serial(lock_range))

    def serial(self, function):
        def wrapped(*args, **named):
            self.running += 1
            self.most = max(self.most, self.running)
            try:
                return function(*args, **named)
            finally:
                self.running -= 1
        return wrapped

    def count(self, name):
        return sum(1 for call in self.calls if call[0] == name)


def context(tmp_path, corner="typical", temp=27.0, vdd=1.8):
    header = tmp_path / "header.spice"
    header.write_text(f".temp {temp:g}\n")
    return {"header": header, "netlist": tmp_path / "cells.spice", "folder": tmp_path, "corner": corner,
            "process": "tt", "vdd": vdd, "temp": temp, "root": Path(__file__).resolve().parents[1]}


@pytest.fixture
def blocks(monkeypatch):
    found = Blocks()
    found.install(monkeypatch)
    return found


@pytest.fixture
def corner(tmp_path, blocks):
    found = model.Corner(context(tmp_path))
    found.characterise()
    return found


# ---------------------------------------------------------------- corner

def test_corner_characterisation_has_no_lock_edges(corner, blocks, tmp_path):
    main = corner.main
    assert not any(key in main for key in rnm.LOCK_KEYS)
    assert blocks.count("edges") == 0
    assert [call[0] for call in blocks.calls] == ["trim", "band", "tuning", "pump", "filter"]
    rnm.check(main)
    assert (tmp_path / "characterisation.json").exists()
    assert main["band_code"] == BAND and main["vctrl_preset_v"] == pytest.approx(0.9, abs=1e-3)


def test_one_tuning_curve_a_temperature_in_the_corner_band(corner, blocks):
    for band in range(8):
        corner.curve(125.0, band)
    corner.codes(125.0)
    assert [call for call in blocks.calls if call[0] == "tuning"][1:] == [("tuning", 125.0, BAND, 4)]
    assert blocks.count("trim") == 2 and blocks.count("filter") == 2


def test_other_bands_follow_the_bank_capacitance(corner):
    volts, freqs = corner.curve(-40.0, 1)
    exact = Blocks().tank(-40.0, 1, np.array(volts))
    assert np.max(np.abs(np.array(freqs) - exact)) < 20e3


def test_codes_from_the_model_frequencies_not_the_band_deck(tmp_path, monkeypatch):
    """A band deck 10 MHz high, as the 7 ns deck reads before the varactor gates settle. Band 3 is
    at 2.4 GHz at VDD/2 and band 4 13.6 MHz below: the deck's rates choose band 4, and the model's
    VCO, on the settled curve, band 3."""
    blocks = Blocks(deck_offset=10e6)
    blocks.install(monkeypatch)
    corner = model.Corner(context(tmp_path))
    corner.characterise()
    assert corner.main["band_code"] == 4
    assert corner.codes(27.0)[1] == 3
    assert corner.codes(125.0)[1] == 4 and corner.codes(-40.0)[1] == 2


def test_pump_runs_once_at_each_lock_point(corner, blocks):
    corner.loop_values(-40.0, 2)
    corner.loop_values(-40.0, 2)
    corner.loop_values(-40.0, 4)
    corner.loop_values(27.0, BAND)
    pumps = [call for call in blocks.calls if call[0] == "pump"]
    assert len(pumps) == 3
    wanted = [model.lock_point(*corner.curve(-40.0, band))[0] for band in (2, 4)]
    assert [vctrl for _, _, vctrl, _ in pumps[1:]] == pytest.approx(wanted, abs=1e-6)
    assert wanted[1] - wanted[0] > 0.1
    assert all(temp == -40.0 and load == pytest.approx(3.4e-12 - 40e-15) for _, temp, _, load in pumps[1:])


def test_loop_values_carry_their_own_temperature(corner):
    values, volts, gain, _ = corner.loop_values(125.0, BAND)
    assert values["temp"] == 125.0
    assert values["icp_a"] == pytest.approx(225e-6 * 1.196)
    assert values["filter"]["r1_ohm"] == pytest.approx(8300 * 0.902)
    assert values["vctrl_load_f"] == pytest.approx(3.525e-12)
    assert values["delay_fb_s"] == pytest.approx(425e-12)
    assert corner.main["icp_a"] == pytest.approx(225e-6)

    # a hotter pump and a lower R1 both move the bandwidth, and the figure uses both
    hot = rnm.loop_figures(values, kvco=gain)[0]
    same = dict(values, icp_a=corner.main["icp_a"], filter=corner.main["filter"])
    assert hot != pytest.approx(rnm.loop_figures(same, kvco=gain)[0], rel=0.01)


def test_lock_edges_once_a_temperature_in_its_start_up_trim(corner, blocks):
    trim, _ = corner.codes(-40.0)
    corner.lock_edges(-40.0)
    corner.lock_edges(-40.0)
    edges = [call for call in blocks.calls if call[0] == "edges"]
    assert edges == [("edges", -40.0, trim, pytest.approx(6 * corner.points[-40.0]["trim_rates_hz"][trim]))]


def test_middle_point_has_no_edges_and_ends_have_theirs(corner):
    point = corner.model_point(27.0, BAND, edges=False)
    assert not any(key in point for key in rnm.LOCK_KEYS)
    cold, hot = corner.model_point(-40.0, BAND), corner.model_point(125.0, BAND)
    text = rnm.params_text(corner.main, [cold, hot, point])
    assert "psc_lock_low_0 " in text and "psc_lock_low_2 " in text and "psc_lock_low_1 " not in text
    assert f"icp_up_a_2 {hot['icp_up_a']:.12g}\n" in text


# ---------------------------------------------------------------- the whole bench

def run_bench(tmp_path, monkeypatch, capsys, corner="typical", picked=None, budget=None, logic=None):
    """The bench on the stand-in blocks. The start-ups alone pick the nearest codes unless logic
    names others by temperature, and the ramps give their start-up codes unless picked names others."""
    ctx = context(tmp_path, corner)
    monkeypatch.setattr(model.ngspice, "context", lambda: ctx)
    monkeypatch.setattr(model.ngspice, "extracted", lambda netlist, cell: 1)
    ramps = []
    starts = []

    def temperature_ramp(params, folder, sources, start, end, ramp_s, lock_limit_s):
        assert start == end and ramp_s == model.START_UP_S
        text = Path(params).read_text()
        assert "temp_points 1\n" in text and "psc_lock_low_0 " in text
        starts.append(start)
        if logic and logic.get(start) == "no lock":
            return {"locked": 0}
        nearest = Blocks().tank(start, np.arange(8), ctx["vdd"] / 2)
        trim, band = (4 if start > 100 else 5), int(np.argmin(np.abs(nearest - 2.4e9)))
        trim, band = logic.get(start, (trim, band)) if logic else (trim, band)
        return {"locked": 1, "trim_code": trim, "band_code": band}
    monkeypatch.setattr(model.rnm, "temperature_ramp", temperature_ramp)

    def ramp(ctx, corner, name, start, end, trim, band):
        ramps.append((name, start, end, trim, band))
        band, trim = picked.get(name, (band, trim)) if picked else (band, trim)
        return {"locked": 1, "losses": 0, "band_code": band, "trim_code": trim, "lock_time_s": 80e-6,
                "vctrl_start_v": 0.8, "vctrl_end_v": 1.0, "vctrl_low_v": 0.8, "vctrl_high_v": 1.0,
                "peak_error_s": 3e-12}
    monkeypatch.setattr(model, "ramp", ramp)

    def jitter(ctx, params, folder):
        figures = {"vco_free_100khz_dbc": -75.0, "vco_free_1mhz_dbc": -101.7, "vco_free_10mhz_dbc": -125.0,
                   "unity_gain_hz": 1.8e6, "phase_margin_deg": 56.0}
        return 0.95e-12, {"figures": figures}
    monkeypatch.setattr(model.budget, "jitter", budget or jitter)
    try:
        model.main()
        failed = None
    except ngspice.SimulationError as error:
        failed = str(error)
    assert starts == [model.COLD, model.HOT]
    return capsys.readouterr().out, ramps, failed


def test_bench_runs_one_block_at_a_time_and_prints_its_rows(tmp_path, monkeypatch, capsys, blocks):
    printed, ramps, failed = run_bench(tmp_path, monkeypatch, capsys)
    assert failed is None
    assert blocks.most == 1
    assert [name for name, *_ in ramps] == ["rise", "fall"]
    assert printed.count("bandwidth_mhz = ") == 2
    for name in ("lock", "rise_start", "rise_end", "fall_start", "fall_end"):
        assert f"bandwidth_{name}_mhz = " in printed and f"icp_{name}_ua = " in printed
    assert "ramp_lock_losses = 0" in printed and "jitter_ps = 0.95" in printed
    assert "vco_free_100khz_dbc = -75" in printed and "vco_free_10mhz_dbc = -125" in printed
    assert blocks.count("edges") == 2 and blocks.count("tuning") == 3


def test_codes_that_the_start_up_does_not_pick_fail(tmp_path, monkeypatch, capsys, blocks):
    printed, _, failed = run_bench(tmp_path, monkeypatch, capsys, picked={"rise": (6, 1)})
    assert failed and "ramp rise started in band 6 and trim 1" in failed
    assert "ramp_lock_losses = 0" in printed


@pytest.mark.parametrize("broken", ["no function", "no figure", "error"])
def test_budget_that_cannot_run_fails(tmp_path, monkeypatch, capsys, blocks, broken):
    if broken == "no function":
        monkeypatch.delattr(model.budget, "jitter")
        budget = None
    elif broken == "no figure":
        def budget(ctx, params, folder):
            return 0.95e-12, {"figures": {"vco_free_1mhz_dbc": -101.7}}
    else:
        def budget(ctx, params, folder):
            raise model.budget.BudgetError("the loop gain has no unity crossing")
    if budget is None:
        ctx = context(tmp_path)
        assert model.noise_budget(ctx, {}) == ["noise budget: gomlock.budget has no jitter()"]
        return
    printed, _, failed = run_bench(tmp_path, monkeypatch, capsys, budget=budget)
    assert failed and "noise budget" in failed
    assert "jitter_ps" not in printed


def test_budget_runs_at_typical_alone(tmp_path, monkeypatch, capsys, blocks):
    def budget(ctx, params, folder):
        raise AssertionError("the budget ran away from typical")
    printed, _, failed = run_bench(tmp_path, monkeypatch, capsys, corner="slow", budget=budget)
    assert failed is None and "jitter_ps" not in printed


def test_codes_are_those_the_start_up_picks(tmp_path, monkeypatch, capsys, blocks):
    """The logic at -40 C picks band 3, one off the nearest (2): the ramp and the loop figures at both
    of its ends take band 3, and the pump runs at band 3's lock points."""
    printed, ramps, failed = run_bench(tmp_path, monkeypatch, capsys, logic={model.COLD: (6, 3)})
    assert failed is None
    assert ramps[0] == ("rise", model.COLD, model.HOT, 6, 3)
    assert "rise_band_code = 3" in printed and "rise_trim_code = 6" in printed
    pumps = {(call[1], call[2]) for call in blocks.calls if call[0] == "pump"}
    wanted = model.lock_point(VOLTS, Blocks().tank(-40.0, 3, np.array(VOLTS)))[0]
    assert any(temp == model.COLD and vctrl == pytest.approx(wanted, abs=1e-3) for temp, vctrl in pumps)


def test_start_up_without_lock_keeps_the_nearest_codes(tmp_path, monkeypatch, capsys, blocks):
    printed, ramps, failed = run_bench(tmp_path, monkeypatch, capsys, logic={model.HOT: "no lock"})
    assert failed is None
    assert ramps[1][3:] == (4, 4)
