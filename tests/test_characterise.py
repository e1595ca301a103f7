# ------------------------------------------------------------------
# test_characterise.py: fits and reads of the loop characterisation
# ------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from gomlock import ngspice
from gomlock import characterise
from gomlock.characterise import (TUNE_FIRST, TUNE_HOLD, TUNE_STEPS, TUNE_WINDOW, fb_delay, fit_filter, load, preset,
                                  pump_sides, read_staircase, ripple, staircase, step_times)

CASES = Path(__file__).parent / "cases"
T_VCO = 1 / 2.4e9


# ---------------------------------------------------------------- filter fit

def admittances(r1, c1, c2, r3, c3):
    freq = np.logspace(4, 10, 121)
    s = 2j * np.pi * freq
    y_in = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    y_out = s * c3 + 1 / r3
    return freq, y_in, y_out


@pytest.mark.parametrize("values", [(5e3, 70e-12, 3.5e-12, 2e3, 0.5e-12), (2e3, 35e-12, 7e-12, 5e3, 1.2e-12)])
def test_filter_fit_known_values(values):
    found = fit_filter(*admittances(*values))
    for key, value in zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), values):
        assert found[key] == pytest.approx(value, rel=0.01)


def test_filter_fit_bad_input():
    freq, y_in, y_out = admittances(5e3, 70e-12, 3.5e-12, 2e3, 0.5e-12)
    y_in[5] = np.nan
    with pytest.raises(ValueError):
        fit_filter(freq, y_in, y_out)
    with pytest.raises(ValueError):
        fit_filter(freq[:5], y_in[:5], y_out[:5])


def test_filter_fit_wrong_topology():
    # a plain RC at the input, which the third-order filter cannot fit
    freq, _, y_out = admittances(5e3, 70e-12, 3.5e-12, 2e3, 0.5e-12)
    s = 2j * np.pi * freq
    with pytest.raises(ValueError):
        fit_filter(freq, 1 / (1e3 + 1 / (s * 10e-12)), y_out)


# ---------------------------------------------------------------- preset and gain

def test_preset_rising_curve():
    volts = np.array([0.6, 0.75, 0.9, 1.05, 1.2])
    rates = np.array([2.30e9, 2.34e9, 2.37e9, 2.43e9, 2.46e9])
    vctrl, gain = preset(volts, rates)
    assert vctrl == pytest.approx(0.975)
    assert gain == pytest.approx(400e6)


def test_preset_falling_curve():
    volts = np.array([0.6, 0.75, 0.9, 1.05, 1.2])
    rates = np.array([2.46e9, 2.43e9, 2.37e9, 2.34e9, 2.30e9])
    vctrl, gain = preset(volts, rates)
    assert vctrl == pytest.approx(0.825)
    assert gain == pytest.approx(-400e6)


def test_preset_out_of_reach():
    with pytest.raises(ngspice.SimulationError):
        preset(np.array([0.6, 0.9, 1.2]), np.array([2.41e9, 2.43e9, 2.45e9]))


# ---------------------------------------------------------------- tuning staircase

LOAD = 3.3e-12


def static_curve(volts):
    return 2.35e9 + 137e6 * (volts - 0.4) + 30e6 * (volts - 0.9) ** 2


def slow_response(time, target, tau):
    """target filtered by a first-order lag of time constant tau, by small steps."""
    out = np.empty_like(target)
    out[0] = target[0]
    for index in range(1, time.size):
        out[index] = out[index - 1] + (target[index] - out[index - 1]) * (1 - np.exp(-(time[index] - time[index - 1]) / tau))
    return out


def staircase_run(lag=3e-9, drift=8e6):
    """vctrl through R3 with a slow tail, a tank that follows it with lag after a start drift, and the
    current into a plain load on vctrl."""
    levels = [0.9 + step for step in TUNE_STEPS]
    end = step_times(len(levels))[-1]
    time = np.arange(0, end, 1 / 2.4e9 / 40)
    source = np.full_like(time, levels[0])
    for index, stop in enumerate(step_times(len(levels))[:-1]):
        source[time > stop] = levels[index + 1]
    vctrl = 0.85 * slow_response(time, source, 3.3e-9) + 0.15 * slow_response(time, source, 10e-9)
    freq = slow_response(time, static_curve(vctrl), lag) + drift * np.exp(-time / 12e-9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))))
    current = LOAD * np.gradient(vctrl, time)
    return time, np.sin(phase), vctrl, current, levels


def test_staircase_holds_each_level_to_its_window():
    levels = [0.4, 0.65, 0.9, 1.15, 1.4]
    points = [float(value) for value in staircase(levels)[4:-1].split()]
    times, volts = points[0::2], points[1::2]
    stops = step_times(len(levels))
    for index, stop in enumerate(stops):
        start = 0.0 if index == 0 else stops[index - 1]
        assert stop - TUNE_WINDOW - start >= (40e-9 if index == 0 else 20e-9) - 1e-15
        assert np.interp(stop - TUNE_WINDOW / 2, times, volts) == pytest.approx(levels[index])
    assert stops[-1] == pytest.approx(TUNE_FIRST + 4 * TUNE_HOLD)


def test_staircase_covers_the_ramps_reach():
    assert min(TUNE_STEPS) <= -0.45 and max(TUNE_STEPS) >= 0.45


def test_staircase_read_gives_the_settled_gain():
    time, tank, vctrl, current, levels = staircase_run()
    volts, rates, charges, _ = read_staircase(time, tank, vctrl, current, len(levels))
    assert volts == pytest.approx(levels, abs=5e-3)
    gains = np.diff(rates) / np.diff(volts)
    settled = np.diff(static_curve(np.array(levels))) / np.diff(levels)
    assert gains == pytest.approx(settled, rel=0.03)
    assert np.median(np.diff(charges) / np.diff(volts)) == pytest.approx(LOAD, rel=0.02)


def test_staircase_read_on_a_stalled_tank():
    time, tank, vctrl, current, levels = staircase_run()
    tank[time > step_times(5)[2] - TUNE_WINDOW] = 0.3
    with pytest.raises(ngspice.SimulationError):
        read_staircase(time, tank, vctrl, current, len(levels))


def test_tuning_deck_starts_the_filter_at_its_first_level(tmp_path):
    ctx = {"corner": "typical", "header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "root": tmp_path}
    deck = characterise.tuning_deck(ctx, 2, 4, "pwl(0 0.4 45n 0.4)", 0.4, 145e-9, "tune.txt v(vctrl)")
    assert ".ic v(lf_in)=0.4 v(vctrl)=0.4 v(vctrl_vco)=0.4 v(xlf.z)=0.4" in deck
    assert "vstair lf_in 0 pwl(0 0.4 45n 0.4)" in deck
    assert "tran 8.33e-12 1.45e-07 0 8.33e-12" in deck


# ---------------------------------------------------------------- ripple and delay

def test_ripple_on_a_slow_ramp():
    time = np.arange(0, 6e-9, T_VCO / 100)
    vctrl = 0.8 + 2e6 * time + 0.041 * np.sin(2 * np.pi * 4.8e9 * time)
    assert ripple(time, vctrl, T_VCO) == pytest.approx(0.041, rel=0.03)


def test_delay_through_both_dividers():
    time = np.arange(0, 60e-9, T_VCO / 40)
    tank = np.sin(2 * np.pi * time / T_VCO)
    # clk600 rises 0.3 ns after every fourth tank edge, fb_clk 0.5 ns after every sixth clk600 edge
    clk600 = ((time - 0.3e-9) % (4 * T_VCO) < 2 * T_VCO) & (time > 0.3e-9)
    fb_clk = ((time - 0.8e-9) % (24 * T_VCO) < 12 * T_VCO) & (time > 0.8e-9)
    found = fb_delay(time, tank, clk600 * 1.8, fb_clk * 1.8, 0.9, 5e-9)
    assert found == pytest.approx(0.8e-9, abs=0.03e-9)


# ---------------------------------------------------------------- the file

def test_load_good_case():
    data = load(CASES / "characterisation_loop.json")
    assert data["band_code"] == 3
    assert data["filter"]["c1_f"] == pytest.approx(70e-12)


@pytest.mark.parametrize("change", ["drop_key", "drop_filter_key", "nan", "text", "drop_pump_side"])
def test_load_bad_cases(tmp_path, change):
    data = json.loads((CASES / "characterisation_loop.json").read_text())
    if change == "drop_key":
        del data["icp_a"]
    elif change == "drop_filter_key":
        del data["filter"]["r3_ohm"]
    elif change == "drop_pump_side":
        del data["icp_dn_a"]
    elif change == "nan":
        data["tune_freq_hz"][2] = float("nan")
    else:
        data["delay_fb_s"] = "late"
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load(path)


def test_load_without_lock_edges(tmp_path):
    data = json.loads((CASES / "characterisation_loop.json").read_text())
    for key in ("psc_lock_low_hz", "psc_lock_high_hz", "psc_lock_code"):
        data.pop(key, None)
    path = tmp_path / "characterisation.json"
    path.write_text(json.dumps(data))
    assert load(path)["trim_code"] == data["trim_code"]
    assert not any(key.startswith("psc_lock") for key in characterise.KEYS)


def test_load_garbled_file(tmp_path):
    path = tmp_path / "characterisation.json"
    path.write_text('{"corner": "typical", "vdd": ')
    with pytest.raises(ValueError):
        load(path)
    with pytest.raises(ValueError):
        load(tmp_path / "missing.json")


# ---------------------------------------------------------------- pump sides

def charge(error, up, down, q0):
    return q0 + up * max(error, 0) + down * min(error, 0)


@pytest.mark.parametrize("level", [0.0, 12e-12, -9e-12])
def test_pump_sides_known_currents(level):
    up, down, q0 = 300e-6, 270e-6, 7e-18
    errors = [0.5e-9, -0.5e-9, level]
    found = pump_sides(errors, [charge(error, up, down, q0) for error in errors])
    assert found[0] == pytest.approx(up)
    assert found[1] == pytest.approx(down)
    assert found[2] == pytest.approx(q0, abs=1e-22)
    assert found[3] == pytest.approx((charge(0.5e-9, up, down, q0) - charge(-0.5e-9, up, down, q0)) / 1e-9)


@pytest.mark.parametrize("errors", [[0.5e-9, 0.2e-9, 0.0], [-0.5e-9, -0.1e-9, 0.0], [0.5e-9, -0.5e-9]])
def test_pump_sides_need_both_signs(errors):
    with pytest.raises(ValueError):
        pump_sides(errors, [1e-13] * len(errors))


def test_pump_sides_reversed_pump():
    errors = [0.5e-9, -0.5e-9, 0.0]
    with pytest.raises(ValueError):
        pump_sides(errors, [charge(error, -300e-6, 270e-6, 0.0) for error in errors])
