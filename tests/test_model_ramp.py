# ------------------------------------------------------------------
# test_model_ramp.py: temperature ramp of the model around the logic
# ------------------------------------------------------------------

import json
import resource
from pathlib import Path

import pytest

from gomlock import rnm

ROOT    = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"
RAMP_S  = 100e-6


def hot_point(tune_shift_hz=0.0, trim_scale=1.0):
    """The typical point moved to 125 C: tuning curve shifted, free-running ring scaled."""
    data = json.loads(TYPICAL.read_text())
    data["temp"] = 125
    data["tune_freq_hz"] = [f + tune_shift_hz for f in data["tune_freq_hz"]]
    data["band_rates_hz"] = [f + tune_shift_hz for f in data["band_rates_hz"]]
    data["trim_rates_hz"] = [f * trim_scale for f in data["trim_rates_hz"]]
    data["psc_lock_low_hz"] *= trim_scale
    data["psc_lock_high_hz"] *= trim_scale
    return data


def run(tmp_path, hot):
    main = json.loads(TYPICAL.read_text())
    params = rnm.write_params(tmp_path / "params.txt", main, [main, hot])
    return rnm.temperature_ramp(params, tmp_path, rnm.logic_sources(), 27, 125, ramp_s=RAMP_S)


def test_small_drift_keeps_lock(tmp_path):
    found = run(tmp_path, hot_point(-30e6, 0.99))
    assert found["locked"] == 1
    assert found["losses"] == 0
    assert found["ramp_faults"] == 0
    # 30 MHz lower at 140 MHz/V is about 0.21 V higher on vctrl
    assert found["vctrl_end_v"] - found["vctrl_start_v"] == pytest.approx(0.214, abs=0.02)
    # a forked wait ended by disable leaked about 1.2 GB over this ramp
    assert resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss < 300_000


def test_drift_past_the_window_is_a_loss(tmp_path):
    found = run(tmp_path, hot_point(-150e6, 1.0))
    assert found["locked"] == 1
    assert found["losses"] >= 1
    assert found["ramp_faults"] > 0
    assert "outside the tuning window" in (tmp_path / "ramp.log").read_text()


def test_ring_drift_past_the_lock_range_is_a_loss(tmp_path):
    # the typical range reaches 17 % below its centre, so the ring moves by a quarter
    found = run(tmp_path, hot_point(0.0, 1.25))
    assert found["locked"] == 1
    assert found["losses"] >= 1
    assert "ramp fault at" in (tmp_path / "ramp.log").read_text()


def test_missing_logic_fails(tmp_path):
    with pytest.raises(rnm.ModelError):
        rnm.logic_sources(tmp_path)
    main = json.loads(TYPICAL.read_text())
    params = rnm.write_params(tmp_path / "params.txt", main)
    with pytest.raises(rnm.ModelError):
        rnm.temperature_ramp(params, tmp_path, [tmp_path / "absent.sv"], 27, 125, ramp_s=RAMP_S)


def test_pump_of_each_temperature_sets_its_static_error(tmp_path):
    """The corner has no pump offset; the 125 C point has 1 uA of it and a 290 uA down side, so the
    loop ends the ramp 34.5 ps early (1 uA x 10 ns / 290 uA), as the step bench finds at one point.
    The tank does not drift, so no net charge is needed to move vctrl."""
    main = json.loads(TYPICAL.read_text())
    hot = hot_point(0.0, 1.0)
    hot.update(icp_up_a=580e-6, icp_dn_a=290e-6, icp_offset_a=1e-6, vctrl_load_f=main["vctrl_load_f"],
               delay_fb_s=main["delay_fb_s"], delay_ref_s=main["delay_ref_s"], filter=main["filter"])
    params = rnm.write_params(tmp_path / "params.txt", main, [main, hot])
    found = rnm.temperature_ramp(params, tmp_path, rnm.logic_sources(), 27, 125, ramp_s=RAMP_S)
    assert found["locked"] == 1 and found["losses"] == 0
    assert found["peak_error_s"] == pytest.approx(34.5e-12, abs=1.5e-12)
