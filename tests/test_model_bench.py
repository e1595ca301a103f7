# ------------------------------------------------------------------
# test_model_bench.py: lock point and temperature header of the model bench
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from gomlock import ngspice
from gomlock.benches.model import at_temperature, lock_point

VOLTS = [0.6, 0.75, 0.9, 1.05, 1.2]


def line(gain, at_volts):
    return [2.4e9 + gain * (v - at_volts) for v in VOLTS]


# ---------------------------------------------------------------- lock point

def test_crossing_and_gain_on_a_straight_curve():
    volts, gain, inside = lock_point(VOLTS, line(140e6, 0.85))
    assert volts == pytest.approx(0.85, abs=1e-9)
    assert gain == pytest.approx(140e6, rel=1e-9)
    assert inside


def test_gain_of_the_segment_that_crosses():
    freqs = [2.30e9, 2.35e9, 2.38e9, 2.42e9, 2.44e9]
    volts, gain, _ = lock_point(VOLTS, freqs)
    assert gain == pytest.approx(0.04e9 / 0.15, rel=1e-9)
    assert volts == pytest.approx(0.975, abs=1e-9)


def test_falling_curve_gives_negative_gain():
    volts, gain, inside = lock_point(VOLTS, line(-140e6, 0.95))
    assert gain == pytest.approx(-140e6, rel=1e-9)
    assert volts == pytest.approx(0.95, abs=1e-9)
    assert inside


@pytest.mark.parametrize("at_volts", [0.3, 1.5])
def test_off_the_curve_is_extended_and_flagged(at_volts):
    volts, gain, inside = lock_point(VOLTS, line(100e6, at_volts))
    assert not inside
    assert volts == pytest.approx(at_volts, abs=1e-9)
    assert gain == pytest.approx(100e6, rel=1e-9)


# ---------------------------------------------------------------- temperature header

def test_header_gets_the_new_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.temp 27\n.param vdd=1.8\n")
    ctx = {"header": header, "folder": tmp_path, "temp": 27.0}
    cold = at_temperature(ctx, -40.0)
    text = Path(cold["header"]).read_text()
    assert ".temp -40\n" in text and ".temp 27" not in text
    assert cold["temp"] == -40.0 and cold["folder"] != tmp_path
    assert ctx["header"] == header


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n")
    with pytest.raises(ngspice.SimulationError):
        at_temperature({"header": header, "folder": tmp_path, "temp": 27.0}, 125.0)


# ---------------------------------------------------------------- characterisation reuse

def fake_main(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    ctx = {"header": header, "folder": tmp_path, "temp": 27.0}
    main = {"temp": 27.0, "vdd": 1.8, "trim_code": 4, "band_code": 3,
            "trim_rates_hz": [86e6 + 3e6 * code for code in range(8)],
            "band_rates_hz": [2.32e9 + 30e6 * code for code in range(8)],
            "tune_vctrl_v": VOLTS, "tune_freq_hz": line(150e6, 0.9)}
    return ctx, main


def test_curve_is_run_once_for_a_temperature_and_band(tmp_path, monkeypatch):
    from gomlock.benches import model
    runs = []

    def tuning(ctx, band, trim):
        runs.append((ctx["temp"], band, trim))
        return {"tune_vctrl_v": VOLTS, "tune_freq_hz": line(150e6 + 1e6 * band, 0.9)}
    monkeypatch.setattr(model.characterise, "tuning", tuning)
    corner = model.Corner(*fake_main(tmp_path))

    first = corner.curve(-40.0, 3, 4)
    again = corner.curve(-40.0, 3, 5)
    other = corner.curve(-40.0, 2, 5)
    assert runs == [(-40.0, 3, 4), (-40.0, 2, 5)]
    assert again == first and other != first

    # the corner's own curve is never run again, whatever the trim
    assert corner.curve(27.0, 3, 6) == (VOLTS, line(150e6, 0.9))
    assert len(runs) == 2


def test_codes_read_the_lock_band_at_half_alone(tmp_path, monkeypatch):
    from gomlock.benches import model
    reads, curves = [], []
    monkeypatch.setattr(model.characterise, "trim_rates", lambda ctx: [90e6 + 3e6 * code for code in range(8)])
    monkeypatch.setattr(model.characterise, "tuning", lambda ctx, band, trim: curves.append(band))

    def frequency_at_half(ctx, band, trim):
        reads.append((ctx["temp"], band, trim))
        return 2.4e9 * 0.98
    monkeypatch.setattr(model.characterise, "frequency_at_half", frequency_at_half)
    corner = model.Corner(*fake_main(tmp_path))

    # 2 % slower: band 3 of 2.41 GHz becomes 2.362, so band 4 (2.44 GHz, now 2.391) is nearest
    trims, bands, trim, band = corner.codes(125.0)
    assert reads == [(125.0, 3, 3)] and curves == []
    assert trim == 3 and band == 4
    assert bands[3] == pytest.approx(2.41e9 * 0.98, rel=1e-9)


def test_codes_reuse_a_curve_in_the_lock_band(tmp_path, monkeypatch):
    from gomlock.benches import model
    monkeypatch.setattr(model.characterise, "trim_rates", lambda ctx: [90e6 + 3e6 * code for code in range(8)])
    monkeypatch.setattr(model.characterise, "frequency_at_half", lambda ctx, band, trim: pytest.fail("read again"))
    corner = model.Corner(*fake_main(tmp_path))
    corner.curves[(-40.0, 3)] = (VOLTS, line(150e6, 0.8))
    _, bands, _, band = corner.codes(-40.0)
    # 15 MHz faster at VDD/2: band 2 of 2.38 GHz becomes 2.395, nearer than band 3 at 2.425
    assert bands[0] == pytest.approx(2.32e9 * (2.4e9 + 15e6) / 2.4e9, rel=1e-9)
    assert band == 2


# ---------------------------------------------------------------- budget, edges and ramps side by side

class Overlap:
    """Counts how many stand-in runs are inside busy() at once."""

    def __init__(self):
        import threading
        self.running, self.most, self.guard = set(), 0, threading.Lock()

    def busy(self, name):
        import time
        with self.guard:
            self.running.add(name)
            self.most = max(self.most, len(self.running))
        time.sleep(0.2)
        with self.guard:
            self.running.discard(name)


def test_edges_and_ramps_run_side_by_side(tmp_path, monkeypatch, capsys):
    from gomlock.benches import model
    from gomlock.characterise import load

    main_char = load(Path(__file__).parent / "cases" / "characterisation_loop.json")
    ctx = {"folder": tmp_path, "corner": "typical", "vdd": 1.8, "temp": 27, "root": tmp_path, "netlist": tmp_path / "cells.spice"}
    monkeypatch.setattr(model.ngspice, "extracted", lambda netlist, cell: 1)
    curve = (main_char["tune_vctrl_v"], main_char["tune_freq_hz"])
    overlap = Overlap()
    busy = overlap.busy

    def lock_range(self, temp, trim):
        if temp not in self.ranges:
            busy(f"edges {temp}")
            self.ranges[temp] = (2.0e9, 2.7e9, trim)
        return self.ranges[temp]

    def ramp(ctx, corner, name, start, end, trim, band):
        assert start in corner.ranges and end in corner.ranges
        busy(f"ramp {name}")
        return {"locked": True, "losses": 0, "band_code": band, "trim_code": trim, "lock_time_s": 80e-6,
                "vctrl_start_v": 0.8, "vctrl_end_v": 1.0, "vctrl_low_v": 0.8, "vctrl_high_v": 1.0, "peak_error_s": 3e-12}

    monkeypatch.setattr(model.ngspice, "context", lambda: ctx)
    monkeypatch.setattr(model.characterise, "characterise", lambda ctx: main_char)
    monkeypatch.setattr(model.Corner, "codes", lambda self, temp: (None, None, 4, 3))
    monkeypatch.setattr(model.Corner, "curve", lambda self, temp, band, trim: curve)
    monkeypatch.setattr(model.Corner, "lock_range", lock_range)
    monkeypatch.setattr(model, "noise_budget", lambda ctx, char: busy("budget") or [])
    monkeypatch.setattr(model, "ramp", ramp)
    model.main()

    printed = capsys.readouterr().out
    assert "ramp_lock_losses = 0" in printed
    assert "ramp_rise_trim_code = 4" in printed and "ramp_fall_band_code = 3" in printed
    assert overlap.most >= 2


def test_codes_and_curves_run_side_by_side(tmp_path, monkeypatch, capsys):
    from gomlock.benches import model
    from gomlock.characterise import load

    main_char = load(Path(__file__).parent / "cases" / "characterisation_loop.json")
    ctx = {"folder": tmp_path, "corner": "slow", "vdd": 1.71, "temp": 125.0, "root": tmp_path, "netlist": tmp_path / "cells.spice"}
    monkeypatch.setattr(model.ngspice, "extracted", lambda netlist, cell: 1)
    curve = (main_char["tune_vctrl_v"], main_char["tune_freq_hz"])
    overlap, asked = Overlap(), []
    busy = overlap.busy

    def codes(self, temp):
        if temp not in self.rates:
            busy(f"codes {temp}")
            self.rates[temp] = (None, None, 4, 1 if temp < 0 else 3)
        return self.rates[temp]

    def tuning(ctx, band, trim):
        asked.append(ctx["folder"].name)
        busy(f"curve {ctx['folder']}")
        return {"tune_vctrl_v": curve[0], "tune_freq_hz": curve[1]}

    monkeypatch.setattr(model.ngspice, "context", lambda: ctx)
    monkeypatch.setattr(model.characterise, "characterise", lambda ctx: main_char)
    monkeypatch.setattr(model.characterise, "tuning", tuning)
    monkeypatch.setattr(model.Corner, "codes", codes)
    monkeypatch.setattr(model.Corner, "context", lambda self, temp: dict(ctx, folder=tmp_path / f"t{temp:g}"))
    monkeypatch.setattr(model.Corner, "lock_range", lambda self, temp, trim: (2.0e9, 2.7e9, trim))
    monkeypatch.setattr(model, "noise_budget", lambda ctx, char: [])
    monkeypatch.setattr(model, "ramp", lambda *args: {"locked": False})
    model.main()

    # two bands at each end of the ramps: four curves, each in its own folder
    assert sorted(asked) == ["band_1", "band_1", "band_3", "band_3"]
    assert overlap.most >= 2
