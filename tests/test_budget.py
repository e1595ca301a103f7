# ------------------------------------------------------------------
# test_budget.py: loop shaping, integration and ISF extraction
# ------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from gomlock import budget
from gomlock.budget import BudgetError
from gomlock.ngspice import SimulationError

CASES   = Path(__file__).parent / "cases"
CARRIER = 2.4e9


@pytest.fixture
def params():
    return budget.load_params(CASES / "budget_typical.json")


def plain_loop(params):
    """A loop whose filter is R1 alone: C1 huge, C2 and C3 tiny, R3 and the delay nil."""
    loop = copy.deepcopy(params)
    loop["filter"] = {"r1_ohm": 5e3, "c1_f": 1.0, "c2_f": 1e-21, "r3_ohm": 1e-6, "c3_f": 1e-21}
    loop["vctrl_load_f"] = 1e-21
    loop["delay_fb_s"] = 0.0
    return loop


# ---------------------------------------------------------------- integration

def test_flat_floor_integrates_to_known_jitter():
    freq = budget.grid()
    density = np.full_like(freq, 2 * 10 ** (-110 / 10))
    expected = math.sqrt(2e-11 * (50e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert budget.jitter_from_phase(freq, density, CARRIER) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(2.0966e-12, rel=1e-4)


def test_doubled_floor_is_not_the_known_jitter():
    freq = budget.grid()
    density = np.full_like(freq, 2e-11)
    single = budget.jitter_from_phase(freq, density, CARRIER)
    double = budget.jitter_from_phase(freq, 2 * density, CARRIER)
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)
    assert budget.dbc(density)[0] == pytest.approx(-110.0)


def test_first_order_loop_low_pass_integral():
    corner = 2e6
    freq = budget.grid()
    low, high = budget.closed_loop(corner / (1j * freq))
    density = np.full_like(freq, 1e-12)
    expected = 1e-12 * corner * (math.atan(50e6 / corner) - math.atan(10e3 / corner))
    assert budget.integrate(freq, density * np.abs(low) ** 2) == pytest.approx(expected, rel=1e-4)
    assert np.allclose(low + high, 1)
    assert abs(low[np.argmin(np.abs(freq - corner))]) == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_first_order_loop_high_pass_of_a_vco():
    """A 1/f^2 VCO through 1/(1 + fc/jf) integrates to S0 (atan(b/fc) - atan(a/fc)) / fc."""
    corner = 2e6
    freq = budget.grid()
    _, high = budget.closed_loop(corner / (1j * freq))
    density = 1e2 / freq ** 2
    expected = 1e2 / corner * (math.atan(50e6 / corner) - math.atan(10e3 / corner))
    assert budget.integrate(freq, density * np.abs(high) ** 2) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("bad", ["negative", "short", "reversed", "nan"])
def test_integrate_rejects_bad_spectra(bad):
    freq = budget.grid()
    density = np.full_like(freq, 1e-12)
    if bad == "negative":
        density[5] = -1e-12
    elif bad == "short":
        freq, density = freq[:-10], density[:-10]
    elif bad == "reversed":
        freq = freq[::-1]
    else:
        density[3] = np.nan
    with pytest.raises(ValueError):
        budget.integrate(freq, density)


# ---------------------------------------------------------------- loop from the characterisation

def test_plain_loop_crossover_is_icp_r1_kvco_over_2pi_n(params):
    loop = plain_loop(params)
    unity, margin = budget.crossover(loop)
    expected = 290e-6 * 5e3 * 140e6 / (2 * math.pi * 24)
    assert unity == pytest.approx(expected, rel=0.005)
    assert expected == pytest.approx(1.3463e6, rel=1e-3)
    # the detector samples once a period, which the loop carries as half a period of delay
    assert margin == pytest.approx(90 - 360 * expected * 0.5 / 100e6, abs=0.1)
    assert margin == pytest.approx(87.58, abs=0.1)


def test_budget_shapes_through_the_model_loop(params):
    """The budget's loop is the model's own, delays and pump code included, so its crossover and
    margin are the model's figures."""
    from gomlock import rnm
    freq = budget.grid()
    assert np.allclose(budget.open_loop(params, freq), rnm.open_loop(params, freq, icp_code=1))
    unity, margin = budget.crossover(params)
    model_unity, model_margin, _ = rnm.unity_figures(params)
    assert unity == pytest.approx(model_unity, rel=1e-6)
    assert margin == pytest.approx(model_margin, abs=1e-6)


def test_sampling_delay_raises_the_peaking(params):
    """Without the half-period delay the margin reads about 3 degrees higher near 1.8 MHz, and the
    VCO's high-pass peaks less."""
    freq = budget.grid()
    with_delay = budget.closed_loop(budget.open_loop(params, freq))[1]
    without = dict(params, delay_fb_s=params["delay_fb_s"] - 0.5 / 100e6)
    plain = budget.closed_loop(budget.open_loop(without, freq))[1]
    assert np.max(np.abs(with_delay)) > np.max(np.abs(plain)) * 1.02
    assert budget.crossover(without)[1] - budget.crossover(params)[1] == pytest.approx(
        360 * budget.crossover(params)[0] * 0.5 / 100e6, rel=0.1)


def test_pump_code_scales_the_detector_gain(params):
    freq = budget.grid()
    low = budget.shape(params, freq, {"pump": ("pump", np.full_like(freq, 1e-22))})["pump"][0]
    high = budget.shape(dict(params, icp_code=3), freq, {"pump": ("pump", np.full_like(freq, 1e-22))})["pump"][0]
    assert low / high == pytest.approx(1.5 ** 2, rel=0.01)


def test_typical_loop_is_type_two_with_margin(params):
    unity, margin = budget.crossover(params)
    assert 1e6 < unity < 3e6
    assert 40 < margin < 75
    gain = budget.open_loop(params, [1e3, 2e3])
    assert abs(gain[0]) / abs(gain[1]) == pytest.approx(4, rel=0.01)


def test_shaping_limits(params):
    """Far inside the band a detector source passes with N^2, far outside the VCO passes alone."""
    freq = budget.grid()
    shaped = budget.shape(params, freq, {"pump": ("pump", np.full_like(freq, 1e-22)),
                                         "edge": ("edge", np.full_like(freq, 1e-30)),
                                         "vctrl": ("vctrl", np.full_like(freq, 1e-16)),
                                         "vco": ("vco", 1e3 / freq ** 2)})
    detector = 290e-6 / (2 * math.pi)
    assert shaped["pump"][0] == pytest.approx(1e-22 / detector ** 2 * 24 ** 2, rel=0.01)
    assert shaped["edge"][0] == pytest.approx(1e-30 * (2 * math.pi * CARRIER) ** 2, rel=0.01)
    assert shaped["vco"][-1] == pytest.approx(1e3 / 50e6 ** 2, rel=0.02)
    assert shaped["vco"][0] < 1e-3 * 1e3 / 10e3 ** 2
    assert shaped["vctrl"][-1] == pytest.approx(1e-16 * (140e6 / 50e6) ** 2, rel=0.05)


def test_sources_add_as_root_sum_square_in_either_order(params):
    freq = budget.grid()
    small, large = np.full_like(freq, 1e-12), np.full_like(freq, 4e-12)
    forward = budget.summarise(params, freq, {"a": small, "b": large})
    backward = budget.summarise(params, freq, {"b": large, "a": small})
    assert forward[0] == pytest.approx(backward[0])
    assert forward[1]["b"] == pytest.approx(2 * forward[1]["a"])
    assert forward[0] == pytest.approx(math.sqrt(5) * forward[1]["a"])


def test_unknown_kind_fails(params):
    freq = budget.grid()
    with pytest.raises(BudgetError):
        budget.shape(params, freq, {"x": ("voltage", np.ones_like(freq))})


# ---------------------------------------------------------------- source models

def test_gated_white_and_slow_noise():
    freq = budget.grid()
    white = budget.gated(freq, np.full_like(freq, 1e-22), 0.04, 1e-22)
    assert np.allclose(white, 0.04 * 1e-22)
    slow = budget.gated(freq, 1e-18 * 1e4 / freq, 0.04, 0.0 + 1e-40)
    assert slow[0] == pytest.approx(0.04 ** 2 * 1e-18, rel=1e-6)
    with pytest.raises(BudgetError):
        budget.gated(freq, np.ones_like(freq), 1.5, 1.0)


def test_edge_jitter_of_a_white_floor():
    noise_freq = np.logspace(3, 11, 801)
    density = np.full_like(noise_freq, 1e-16)
    offsets = budget.grid()
    slope, bandwidth = 1.8e10, 5e9
    psd = budget.edge_jitter(noise_freq, density, slope, bandwidth, 100e6, offsets)
    expected = 1e-16 * 2 * bandwidth / 100e6 / slope ** 2
    assert np.allclose(psd, expected, rtol=1e-3)
    steeper = budget.edge_jitter(noise_freq, density, 2 * slope, bandwidth, 100e6, offsets)
    assert np.allclose(psd / steeper, 4)
    # the variance per edge is the density over its bandwidth, divided by the slope squared
    variance = np.mean(psd) * 50e6
    assert variance == pytest.approx(1e-16 * bandwidth / slope ** 2, rel=1e-3)


def flat(level):
    return lambda f: np.full(np.shape(f), level)


def test_vco_phase_of_independent_white_node_currents():
    """Equal independent noise S on each node splits into S/2 common and S/2 differential."""
    mean, cosines, sines = 2e11, np.array([6e11, 0.0]), np.array([0.0, 1e11])
    freq = np.array([1e5, 1e6])
    phase = budget.vco_phase(freq, mean, cosines, sines, flat(0.5e-22), flat(0.5e-22), CARRIER)
    rms2 = mean ** 2 + (6e11 ** 2 + 1e11 ** 2) / 2
    assert np.allclose(phase, 2 * rms2 * 1e-22 / (2 * np.pi * freq) ** 2)


def test_common_noise_sees_the_mean_and_even_terms_only():
    freq = np.array([1e6])
    odd = budget.vco_phase(freq, 0.0, np.array([6e11]), np.array([0.0]), flat(1e-22), flat(0.0), CARRIER)
    assert odd[0] == 0
    mean = budget.vco_phase(freq, 2e11, np.array([6e11]), np.array([0.0]), flat(1e-22), flat(0.0), CARRIER)
    assert mean[0] == pytest.approx((2 * 2e11) ** 2 * 1e-22 / (2 * np.pi * 1e6) ** 2)
    differential = budget.vco_phase(freq, 2e11, np.array([0.0, 3e11]), np.array([0.0, 0.0]),
                                    flat(0.0), flat(1e-22), CARRIER)
    assert differential[0] == 0


def test_pushing_figure_replaces_twice_the_mean():
    freq = np.array([1e6])
    default = budget.vco_phase(freq, 2e11, np.array([0.0]), np.array([0.0]), flat(1e-22), flat(0.0), CARRIER)
    pushed = budget.vco_phase(freq, 2e11, np.array([0.0]), np.array([0.0]), flat(1e-22), flat(0.0), CARRIER,
                              slow=6e11)
    assert pushed[0] / default[0] == pytest.approx((6e11 / 4e11) ** 2)


def test_vco_flicker_goes_through_the_mean_only():
    freq = np.array([1e4, 1e5])

    def current(f):
        return 1e-22 + 1e-14 / np.asarray(f)

    with_mean = budget.vco_phase(freq, 1e11, np.array([5e11]), np.array([0.0]), current, current, CARRIER)
    without = budget.vco_phase(freq, 0.0, np.array([5e11]), np.array([0.0]), current, current, CARRIER)
    assert math.log10(without[0] / without[1]) == pytest.approx(2, abs=1e-6)
    assert math.log10(with_mean[0] / with_mean[1]) > 2.5


# ---------------------------------------------------------------- ISF from kicks

def kicked_tank(mean, cosine, sine, charge, sign=1, kicks=24):
    """A unit sine at 2.4 GHz whose phase jumps by charge times the ISF at each kick."""
    period = 1 / CARRIER
    times = budget.START + np.arange(kicks) * (budget.GAP * period + period / kicks)
    time = np.arange(0, times[-1] + budget.GAP * period, period / 100)
    phase = 2 * np.pi * CARRIER * time
    offset = 0.0
    for moment in times:
        theta = (2 * np.pi * CARRIER * moment + offset) % (2 * np.pi)
        jump = sign * charge * (mean + cosine * np.cos(theta) + sine * np.sin(theta))
        phase = phase + jump * (time >= moment)
        offset += jump
    return time, np.sin(phase), times


@pytest.mark.parametrize("sign", [1, -1])
def test_isf_recovered_from_synthetic_kicks(sign):
    charge = 30e-15
    time, tank, kicks = kicked_tank(1e11, 4e11, -2e11, charge, sign)
    phases, steps, carrier = budget.isf_kicks(time, tank, kicks, charge)
    assert carrier == pytest.approx(CARRIER, rel=1e-3)
    expected = sign * (1e11 + 4e11 * np.cos(phases) - 2e11 * np.sin(phases))
    assert np.allclose(steps, expected, rtol=0.02, atol=2e9)
    mean, cosines, sines = budget.isf_series(phases, steps)
    assert mean == pytest.approx(sign * 1e11, rel=0.03)
    assert cosines[0] == pytest.approx(sign * 4e11, rel=0.02)
    assert sines[0] == pytest.approx(sign * -2e11, rel=0.02)
    assert np.all(np.abs(cosines[1:]) < 5e9)


def stepped_tank(shift, step=50e-9, end=80e-9):
    """A unit sine at 2.4 GHz whose frequency moves by shift at step, settling over 2 ns."""
    time = np.arange(0, end, 1 / CARRIER / 100)
    rate = CARRIER + shift * np.clip((time - step) / 2e-9, 0, 1)
    phase = 2 * np.pi * np.cumsum(rate) * (time[1] - time[0])
    return time, np.sin(phase)


@pytest.mark.parametrize("shift, current", [(-1.1e6, 20e-6), (1.1e6, 20e-6), (-1.1e6, -20e-6)])
def test_pushing_of_a_known_frequency_step(shift, current):
    time, tank = stepped_tank(shift)
    value = budget.pushing(time, tank, 50e-9, current)
    assert value == pytest.approx(2 * np.pi * shift / current, rel=0.01)


def test_pushing_needs_its_windows():
    time, tank = stepped_tank(1e6, end=60e-9)
    with pytest.raises(BudgetError):
        budget.pushing(time, tank, 50e-9, 20e-6)
    with pytest.raises(BudgetError):
        budget.pushing(*stepped_tank(1e6), 50e-9, 0.0)


def test_isf_needs_an_oscillation_and_enough_kicks():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(ValueError):
        budget.isf_kicks(time, np.zeros_like(time), np.array([40e-9, 60e-9]), 30e-15)
    with pytest.raises(BudgetError):
        budget.isf_series(np.linspace(0, 6, 5), np.ones(5))


# ---------------------------------------------------------------- characterisation input

def test_example_characterisation_loads(params):
    assert params["n_div"] == 24
    assert params["filter"]["c3_f"] == pytest.approx(0.5e-12)
    assert params["icp_code"] == 1


@pytest.mark.parametrize("change", [
    ("drop", "kvco_hz_per_v"), ("drop", "filter"), ("set", "icp_a", "290u"), ("set", "icp_a", float("nan")),
    ("set", "icp_a", -290e-6), ("set", "band_code", 9), ("set", "band_code", True), ("set", "n_div", 24.5),
    ("filter", "r1_ohm", None), ("filter", "c1_f", "70p"), ("set", "filter", [5e3, 70e-12])])
def test_missing_or_garbled_characterisation_fails(change):
    raw = json.loads((CASES / "budget_typical.json").read_text())
    if change[0] == "drop":
        del raw[change[1]]
    elif change[0] == "set":
        raw[change[1]] = change[2]
    elif change[2] is None:
        del raw["filter"][change[1]]
    else:
        raw["filter"][change[1]] = change[2]
    with pytest.raises(BudgetError):
        budget.check_params(raw)


@pytest.mark.parametrize("name", ["budget_garbled.json", "budget_absent.json"])
def test_unreadable_characterisation_fails(name):
    with pytest.raises(BudgetError):
        budget.load_params(CASES / name)


def test_jitter_checks_its_input_before_simulating(tmp_path):
    with pytest.raises(BudgetError):
        budget.jitter({}, {"n_div": 24}, tmp_path)
    assert not any(tmp_path.iterdir())


# ---------------------------------------------------------------- run readers

def test_noise_table_is_squared():
    noise = budget.spectrum(CASES / "budget_noise_good.txt")
    assert np.allclose(noise["output"], [1e-18, 4e-18, 9e-18])
    assert np.allclose(noise["input"], [1e-20, 1e-20, 1e-16])
    assert budget.unity_frequency(noise) == pytest.approx(1e10)


@pytest.mark.parametrize("name", ["budget_noise_garbled.txt", "budget_noise_no_spectrum.txt", "budget_noise_reversed.txt"])
def test_bad_noise_table_fails(name):
    with pytest.raises((ValueError, SimulationError)):
        budget.spectrum(CASES / name)


def test_trip_takes_the_crossing_nearest_the_middle():
    sweep = np.linspace(0, 1.8, 181)
    output = np.where((sweep > 0.2) & (sweep < 0.4), 1.8, 0.0) + np.where(sweep > 1.0, 1.8, 0.0)
    output[100] = 0.6
    table = {"v-sweep": sweep, "v(x)": output}
    assert budget.trip(table, "v(x)", 0.9) == pytest.approx(1.0 + 0.01 * 0.3 / 1.2, abs=1e-6)
    assert budget.trip(table, "v(x)", 0.9, near=0.2) == pytest.approx(0.205, abs=0.006)
    with pytest.raises(BudgetError):
        budget.trip({"v-sweep": sweep, "v(x)": np.zeros_like(sweep)}, "v(x)", 0.9)


def test_slope_and_pulse_width_of_a_known_wave():
    time = np.linspace(0, 10e-9, 10001)
    ramp = np.clip((time - 2e-9) * 1.8e10, 0, 1.8) - np.clip((time - 2.5e-9) * 1.8e10, 0, 1.8)
    assert budget.slope_at(time, ramp, 0.9) == pytest.approx(1.8e10, rel=1e-3)
    assert budget.slope_at(time, ramp, 0.9, rising=False) == pytest.approx(-1.8e10, rel=1e-3)
    assert budget.pulse_width(time, ramp, 0.9) == pytest.approx(0.5e-9, rel=1e-3)
    assert budget.rise_time(time, ramp, 0.0, 1.8) == pytest.approx(80e-12, rel=1e-2)


# ---------------------------------------------------------------- plot

def test_plot_writes_a_small_png(tmp_path):
    freq = budget.grid(50)
    table = {"frequency_hz": freq, "phase_noise_dbc": {"a": -110 - 0 * freq, "b": -120 - 0 * freq},
             "total_dbc": -109.6 - 0 * freq, "jitter_s": {"a": 1e-12, "b": 0.3e-12}}
    budget.plot(table, tmp_path / "pn.png", "typical")
    data = (tmp_path / "pn.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 200_000


# ---------------------------------------------------------------- converter of a drawn prescaler

CONVERTER = ".subckt psc_conv inp inn out vbn vdd vss\nx1 out inp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n"


def test_converter_taken_from_the_netlist_when_there(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CONVERTER)
    assert budget.converter_cell({"netlist": netlist, "root": tmp_path}) == []


def test_converter_of_a_flat_extraction_from_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* prescaler, extracted by Magic\n.subckt prescaler inj_p inj_n\n.ends\n")
    (tmp_path / "build/netlist").mkdir(parents=True)
    (tmp_path / "build/netlist/prescaler.spice").write_text(".subckt psc_amp a b\n.ends\n" + CONVERTER)
    lines = budget.converter_cell({"netlist": netlist, "root": tmp_path})
    assert lines[1].startswith(".subckt psc_conv") and lines[-1] == ".ends"
    assert not any("psc_amp" in line for line in lines)


def test_converter_missing_everywhere_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt prescaler inj_p inj_n\n.ends\n")
    with pytest.raises(budget.BudgetError):
        budget.converter_cell({"netlist": netlist, "root": tmp_path})
