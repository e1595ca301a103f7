# ------------------------------------------------------------------
# test_rnm.py: real-number model and loop figures
# ------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from gomlock import rnm
from gomlock.compare import model_error_pct

CASES   = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_typical.json"
NS      = 1e-9


def typical():
    return json.loads(TYPICAL.read_text())


def write(folder, data, name="case.json"):
    path = Path(folder) / name
    path.write_text(json.dumps(data))
    return path


def scaled_pump(folder, factor):
    data = typical()
    data["icp_a"] *= factor
    return write(folder, data, f"pump_{factor}.json")


def first_order(kvco, icp=29e-6):
    """Pump into R1 alone: C1 so large that it does not integrate, C2, C3 and R3 negligible.
    The pump is small so that a pulse moves vctrl by 0.145 V and the tank by tens of MHz."""
    data = typical()
    data["icp_a"] = icp
    data["filter"] = {"r1_ohm": 5000.0, "c1_f": 1e-6, "c2_f": 10e-15, "r3_ohm": 10.0, "c3_f": 10e-15}
    data["vctrl_load_f"] = 1e-15
    data["tune_vctrl_v"] = [0.3, 0.9, 1.5]
    data["tune_freq_hz"] = [2.4e9 - 0.6 * kvco, 2.4e9, 2.4e9 + 0.6 * kvco]
    data["vctrl_preset_v"] = 0.9
    data["kvco_hz_per_v"] = kvco
    return data


# ---------------------------------------------------------------- step response

@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    return rnm.step_response(TYPICAL, folder)


def test_step_starts_at_the_step(nominal):
    times, errors = nominal
    assert errors[0] == pytest.approx(-0.5 * NS, abs=5e-12)
    assert np.all(np.diff(times) == pytest.approx(10 * NS, rel=1e-3))
    assert times[-1] - times[0] >= 290 * NS


def test_model_against_itself_is_zero(nominal, tmp_path):
    times, errors = rnm.step_response(TYPICAL, tmp_path)
    assert model_error_pct(*nominal, times, errors) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_doubled_and_halved_gain_fail(nominal, tmp_path, factor):
    times, errors = rnm.step_response(scaled_pump(tmp_path, factor), tmp_path)
    assert model_error_pct(*nominal, times, errors) > 20


def test_one_and_a_half_gain(nominal, tmp_path):
    times, errors = rnm.step_response(scaled_pump(tmp_path, 1.5), tmp_path)
    assert 25 < model_error_pct(*nominal, times, errors) < 40


# Each cycle's pump pulse moves the feedback edge by kvco * icp * R1 / f_vco of the error
@pytest.mark.parametrize("kvco, ratio", [(496.6e6, 0.97), (248.3e6, 0.985)])
def test_first_order_loop_decays_by_known_ratio(tmp_path, kvco, ratio):
    data = first_order(kvco)
    assert 1 - kvco * 29e-6 * 5000 / 2.4e9 == pytest.approx(ratio, abs=1e-4)
    times, errors = rnm.step_response(write(tmp_path, data), tmp_path, length_s=300 * NS)
    assert np.all(errors[:25] < 0)
    slope = np.polyfit(np.arange(25), np.log(-errors[:25]), 1)[0]
    assert math.exp(slope) == pytest.approx(ratio, abs=0.004)


# The whole filter held 10 mV off lock runs the VCO 1.4 MHz off 2.4 GHz along the 140 MHz/V
# segment. The charge lands half a period before the first stepped edge at ref_clk, and the mmd
# edge that meets the next one comes 13.6 ns later (15 ns less the 0.9 ns divider delay and the
# 0.5 ns step), so it moves by 13.6 ns x 1.4 / 2401.4 = 7.93 ps.
@pytest.mark.parametrize("volts, drift", [(10e-3, -7.929e-12), (-10e-3, 7.938e-12)])
def test_start_charge_moves_the_first_comparison(tmp_path, volts, drift):
    times, errors = rnm.step_response(TYPICAL, tmp_path, start=(volts, volts))
    assert errors[0] == pytest.approx(-0.5 * NS + drift, abs=0.3e-12)


def test_start_charge_on_c1_alone_is_slower(tmp_path):
    near = rnm.step_response(TYPICAL, tmp_path, start=(10e-3, 0.0))[1]
    whole = rnm.step_response(TYPICAL, tmp_path, start=(10e-3, 10e-3))[1]
    assert 0 < near[0] - whole[0] < 4e-12


@pytest.mark.parametrize("start", [(1e-3,), ("a", 0.0), (float("nan"), 0.0)])
def test_bad_start_fails(tmp_path, start):
    with pytest.raises(rnm.ModelError):
        rnm.step_response(TYPICAL, tmp_path, start=start)


@pytest.mark.parametrize("lines", [["ref 1e-6", "done"], ["enable 1e-6", "enable 2e-6"], ["enable x"]])
def test_pump_enable_must_print_once(lines):
    with pytest.raises(rnm.ModelError):
        rnm.enable_time(lines)


# ---------------------------------------------------------------- pump sides

def sided_pump(folder, up, down, name="sided.json"):
    data = typical()
    data["icp_up_a"], data["icp_dn_a"] = up, down
    return write(folder, data, name)


def test_equal_sides_match_icp(nominal, tmp_path):
    data = typical()
    times, errors = rnm.step_response(sided_pump(tmp_path, data["icp_a"], data["icp_a"]), tmp_path)
    assert model_error_pct(*nominal, times, errors) < 0.1


def test_down_side_sets_the_early_response(nominal, tmp_path):
    """A reference step late by 0.5 ns gives negative errors for the first cycles, which only the
    down current corrects: doubling the up side leaves them alone, doubling the down side does not."""
    icp = typical()["icp_a"]
    up = rnm.step_response(sided_pump(tmp_path, 2 * icp, icp, "up.json"), tmp_path)[1]
    down = rnm.step_response(sided_pump(tmp_path, icp, 2 * icp, "down.json"), tmp_path)[1]
    early = nominal[1] < -50e-12
    assert np.count_nonzero(early) >= 10
    assert up[early] == pytest.approx(nominal[1][early], abs=0.5e-12)
    assert np.max(np.abs(down[early] - nominal[1][early])) > 50e-12
    assert model_error_pct(*nominal, nominal[0], down) > 20


def settled_error(folder, data):
    params = folder / "params.txt"
    params.write_text(rnm.params_text(data))
    image = rnm.compile_bench(folder, "step_bench")
    lines = rnm.run_bench(image, folder, [f"+params={params}", "+step_s=5e-10", "+length_s=2e-8",
                                          f"+settle_s={rnm.SETTLE_S}"], "settle")
    return float(next(line.split()[1] for line in lines if line.startswith("settled_error_s ")))


# In lock the pump's offset over one period is cancelled by one side's pulse: 1 uA x 10 ns is
# 34.5 ps of the 290 uA down side, or 17.2 ps of the 580 uA up side.
@pytest.mark.parametrize("offset, error", [(1e-6, -34.48e-12), (-1e-6, 17.24e-12)])
def test_pump_offset_sets_the_static_phase_error(tmp_path, offset, error):
    data = typical()
    data.update({"icp_up_a": 580e-6, "icp_dn_a": 290e-6, "icp_offset_a": offset})
    assert settled_error(tmp_path, data) == pytest.approx(error, abs=0.5e-12)


def test_no_offset_locks_at_zero_error(tmp_path):
    assert settled_error(tmp_path, typical()) == pytest.approx(0.0, abs=0.2e-12)


@pytest.mark.parametrize("sides", [{"icp_up_a": 3e-4}, {"icp_up_a": 3e-4, "icp_dn_a": -1e-4},
                                   {"icp_up_a": 3e-4, "icp_dn_a": "x"}, {"icp_offset_a": 1e-6},
                                   {"icp_up_a": 3e-4, "icp_dn_a": 3e-4, "icp_offset_a": float("inf")}])
def test_bad_pump_sides_fail(sides):
    data = typical()
    data.update(sides)
    with pytest.raises(rnm.ModelError):
        rnm.params_text(data)


# ---------------------------------------------------------------- linear loop

def test_first_order_loop_figures():
    kvco = 2 * math.pi * 24 * 1e6 / (290e-6 * 5000)
    data = first_order(kvco, icp=290e-6)
    data["delay_fb_s"] = 0.0
    crossing, margin, closed = rnm.loop_figures(data)
    assert crossing == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90 - 360 * 1e6 * 5 * NS, abs=0.3)
    assert closed == pytest.approx(1e6, rel=0.05)


def test_loop_reads_only_its_own_values():
    """open_loop, which the noise budget shares, needs no more than the loop's values."""
    data = typical()
    values = {key: data[key] for key in ("filter", "vctrl_load_f", "icp_a", "kvco_hz_per_v", "n_div", "delay_fb_s")}
    freq = np.logspace(4, 8, 50)
    assert np.allclose(rnm.open_loop(values, freq), rnm.loop_gain(data, freq))
    assert rnm.unity_figures(values) == pytest.approx(rnm.loop_figures(data))


@pytest.mark.parametrize("code", [4, -1, 1.5, None])
def test_bad_pump_code_fails(code):
    with pytest.raises(rnm.ModelError):
        rnm.pump_scale(code)


def test_pump_code_scales_the_gain():
    low = rnm.loop_figures(typical(), icp_code=0)[0]
    high = rnm.loop_figures(typical(), icp_code=3)[0]
    assert high > 1.6 * low


def test_c1_decade_small_loses_margin():
    data = typical()
    margin = rnm.loop_figures(data)[1]
    data["filter"]["c1_f"] /= 10
    assert rnm.loop_figures(data)[1] < margin - 15


# ---------------------------------------------------------------- parameters and bad input

def test_params_carry_c1_and_each_temperature():
    hot = typical()
    hot["temp"] = 125
    hot["tune_freq_hz"] = [f - 40e6 for f in hot["tune_freq_hz"]]
    text = rnm.params_text(typical(), [typical(), hot])
    assert "c1_f_0 7e-11\n" in text and "c1_f_1 7e-11\n" in text
    assert "temp_points 2\n" in text
    assert "temp_1 125\n" in text
    assert f"tune_freq_1_0 {2.325e9:.12g}\n" in text


def test_points_carry_their_own_loop_values():
    """A point with the pump's two sides gives its own pump, filter, load and delays; a point
    without them takes the corner's."""
    main = typical()
    hot = typical()
    hot.update(temp=125, icp_up_a=250e-6, icp_dn_a=240e-6, icp_offset_a=2e-6, vctrl_load_f=1.2e-12,
               delay_fb_s=500e-12, delay_ref_s=150e-12,
               filter=dict(main["filter"], r1_ohm=4500.0, c1_f=72e-12))
    cold = typical()
    cold["temp"] = -40
    text = rnm.params_text(main, [cold, main, hot])
    assert f"icp_up_a_0 {main['icp_a']:.12g}\n" in text and "icp_offset_a_0 0\n" in text
    assert "icp_up_a_2 0.00025\n" in text and "icp_dn_a_2 0.00024\n" in text and "icp_offset_a_2 2e-06\n" in text
    assert "r1_ohm_2 4500\n" in text and "c1_f_2 7.2e-11\n" in text and "r1_ohm_1 5000\n" in text
    assert "vctrl_load_f_2 1.2e-12\n" in text and "delay_fb_s_2 5e-10\n" in text and "delay_ref_s_2 1.5e-10\n" in text


@pytest.mark.parametrize("drop", ["filter", "vctrl_load_f", "delay_fb_s", "delay_ref_s", "icp_dn_a"])
def test_point_with_pump_sides_and_a_missing_value_fails(drop):
    hot = typical()
    hot.update(temp=125, icp_up_a=250e-6, icp_dn_a=240e-6)
    del hot[drop]
    with pytest.raises(rnm.ModelError):
        rnm.params_text(typical(), [typical(), hot])


@pytest.mark.parametrize("change", [{"filter": {"r1_ohm": 5e3}}, {"vctrl_load_f": "1p"},
                                    {"delay_fb_s": float("nan")}, {"icp_up_a": -1e-4}])
def test_point_with_garbled_loop_values_fails(change):
    hot = typical()
    hot.update(temp=125, icp_up_a=250e-6, icp_dn_a=240e-6)
    hot.update(change)
    with pytest.raises(rnm.ModelError):
        rnm.params_text(typical(), [typical(), hot])


def lc_tank(band, volts):
    """Ideal tank: 2.5 nH, 1.7 pF fixed, 25 fF a bank code, 150 fF/V away at the varactor."""
    capacitance = 1.7e-12 + 25e-15 * band - 150e-15 * (np.asarray(volts) - 0.9)
    return 1 / (2 * math.pi * np.sqrt(2.5e-9 * capacitance))


def test_band_moves_by_a_fixed_capacitance():
    volts = np.linspace(0.4, 1.4, 5)
    rates = [float(lc_tank(band, 0.9)) for band in range(8)]
    moved = rnm.band_frequency(lc_tank(2, volts), rates, 2, 5)
    assert moved == pytest.approx(lc_tank(5, volts), rel=1e-12)
    assert rnm.band_frequency(lc_tank(2, volts), rates, 2, 2) == pytest.approx(lc_tank(2, volts), rel=0)

    # scaling by the ratio of the band rates keeps the relative gain, which is 3.5 % off here
    scaled = lc_tank(2, volts) * rates[5] / rates[2]
    gain = np.diff(moved) / np.diff(scaled)
    assert np.all(np.abs(gain - 1) > 0.02)


def test_band_with_no_frequency_fails():
    rates = [2.4e9] * 7 + [1e6]
    with pytest.raises(rnm.ModelError):
        rnm.band_frequency([2.4e9], rates, 7, 0)


def test_model_vco_follows_the_same_band_move(tmp_path):
    data = typical()
    volts = [0.4, 0.65, 0.9, 1.15, 1.4]
    data.update(tune_vctrl_v=volts, tune_freq_hz=[float(f) for f in lc_tank(3, volts)], band_code=3,
                band_rates_hz=[float(lc_tank(band, 0.9)) + 5e6 for band in range(8)])
    params = tmp_path / "params.txt"
    params.write_text(rnm.params_text(data))
    bench = tmp_path / "vco_bench.sv"
    bench.write_text("""`timescale 1ns/1fs
module vco_bench;
  import rnm_params::*;
  real vctrl = 0.7, temperature_c = 27.0, freq_hz;
  logic [2:0] band = 3'd6;
  vco dut (.vctrl(vctrl), .temperature_c(temperature_c), .band(band), .vco_en(1'b1), .ready(1'b1), .freq_hz(freq_hz));
  initial begin #1 $display("freq %.9e", freq_hz); $display("done"); $finish; end
endmodule
""")
    image = rnm.compile_bench(tmp_path, "vco_bench", blocks=["rnm_params.sv", "vco.sv"], source=bench)
    lines = rnm.run_bench(image, tmp_path, [f"+params={params}"], "vco")
    freq = float(next(line.split()[1] for line in lines if line.startswith("freq ")))
    along = np.interp(0.7, volts, data["tune_freq_hz"])
    expected = rnm.band_frequency([along], data["band_rates_hz"], 3, 6)[0]
    assert freq == pytest.approx(expected, rel=1e-9)
    assert freq == pytest.approx(lc_tank(6, 0.7), rel=2e-4)


@pytest.mark.parametrize("name", ["characterisation_garbled.json", "characterisation_no_c1.json", "absent.json"])
def test_bad_characterisation_fails(tmp_path, name):
    with pytest.raises(rnm.ModelError):
        rnm.step_response(CASES / name, tmp_path)


def test_same_temperature_twice_fails():
    with pytest.raises(rnm.ModelError):
        rnm.params_text(typical(), [typical(), typical()])


def test_parameter_file_without_a_value_fails(tmp_path):
    text = "".join(line + "\n" for line in rnm.params_text(typical()).splitlines() if not line.startswith("c1_f_0 "))
    (tmp_path / "params.txt").write_text(text)
    image = rnm.compile_bench(tmp_path, "step_bench")
    with pytest.raises(rnm.ModelError):
        rnm.run_bench(image, tmp_path, [f"+params={tmp_path / 'params.txt'}", "+step_s=5e-10", "+length_s=1e-7",
                                        "+settle_s=1e-6"], "short")


def test_unstable_gain_has_no_margin():
    data = typical()
    data["filter"]["c1_f"] = 1e-13
    assert rnm.loop_figures(data)[1] < 30


# ---------------------------------------------------------------- against the linear loop

def linear_step(data, times, step=0.5 * NS):
    """Phase error of the continuous-time loop (no sampling, no delay) after a reference step."""
    from scipy import signal

    filt = data["filter"]
    c3 = filt["c3_f"] + data["vctrl_load_f"]
    s = np.poly1d([1, 0])
    zero = np.poly1d([filt["r1_ohm"] * filt["c1_f"], 1])
    pole = np.poly1d([filt["r3_ohm"] * c3, 1])
    admittance = s * filt["c2_f"] * zero * pole + s * filt["c1_f"] * pole + s * c3 * zero
    gain = data["icp_a"] * data["kvco_hz_per_v"] / data["n_div"]
    error = signal.lti((s * admittance * pole).coeffs, (s * admittance * pole + gain * zero * pole).coeffs)
    fine = np.linspace(0, times[-1], 20001)
    _, response = signal.step(error, T=fine)
    return -step * np.interp(times, fine, response)


def test_model_follows_the_linear_loop(nominal):
    times, errors = nominal
    linear = linear_step(typical(), times - times[0])
    assert model_error_pct(times, linear, times, errors) < 8
