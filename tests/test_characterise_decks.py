# ------------------------------------------------------------------
# test_characterise_decks.py: characterisation decks and stage reads
# ------------------------------------------------------------------

import re
import threading
from pathlib import Path

import numpy as np
import pytest

from gomlock import characterise, measure, ngspice


@pytest.fixture
def ctx(tmp_path):
    return {"corner": "typical", "process": "tt", "vdd": 1.8, "temp": 27.0, "header": tmp_path / "header.spice",
            "netlist": tmp_path / "cells.spice", "folder": tmp_path, "root": tmp_path}


def instances(deck, cell):
    return [line for line in deck.split("\n") if line.startswith("x") and line.split()[-1] == cell]


def device(deck, name):
    found = [line for line in deck.split("\n") if line.startswith(f"x{name} ")]
    assert len(found) == 1, name
    return found[0]


class FakeSpice:
    """Stands in for ngspice.run: keeps each deck and writes the tables that its wrdata lines name,
    from a function of the table's name."""

    def __init__(self, monkeypatch, tables):
        self.decks = {}
        self.tables = tables
        monkeypatch.setattr(ngspice, "run", self.run)

    def run(self, deck, folder, name):
        self.decks[name] = deck
        for table in re.findall(r"(?m)^wrdata (\S+)", deck):
            columns = self.tables(table)
            if columns is None:
                continue
            names = list(columns)
            rows = np.column_stack([columns[key] for key in names])
            text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
            (Path(folder) / table).write_text(text + "\n")
        return ""


def clock(time, frequency, vdd=1.8, phase=0.3):
    return vdd / 2 * (1 + np.sin(2 * np.pi * frequency * time + phase))


# ---------------------------------------------------------------- bias loads

def test_pmos_diode_load_sinks_into_vdd():
    line = characterise.pmos_diode_load("iref_vco", "vcoin")
    fields = line.split()
    assert fields[:6] == ["xvcoin", "iref_vco", "iref_vco", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert "L=0.25" in fields and "W=8" in fields and "nf=2" in fields


def test_nmos_diode_load_unchanged():
    fields = characterise.diode_load("iref_div", "divin").split()
    assert fields[:6] == ["xdivin", "iref_div", "iref_div", "0", "0", "sky130_fd_pr__nfet_01v8"]


def test_no_deck_loads_iref_vco_with_an_nfet(ctx, monkeypatch):
    """iref_vco sinks current, so where no VCO takes it the deck holds a pfet diode to VDD."""
    fake = FakeSpice(monkeypatch, lambda name: None)
    for stage in (lambda: characterise.trim_rates(ctx), lambda: characterise.band_rates(ctx, 3),
                  lambda: characterise.pump(ctx, 0.9, 3.4e-12)):
        with pytest.raises(ngspice.SimulationError):
            stage()
    assert set(fake.decks) == {"char_trim", "char_band", "char_pump"}
    for name, deck in fake.decks.items():
        vco = instances(deck, "vco")
        loads = [line for line in deck.split("\n") if line.startswith("x") and line.split()[1:3] == ["iref_vco"] * 2]
        if vco:
            assert not loads, name
            assert vco[0].split()[-4] == "iref_vco", name
        else:
            assert len(loads) == 1, name
            assert loads[0].split()[3:6] == ["vdd", "vdd", "sky130_fd_pr__pfet_01v8"], name


# ---------------------------------------------------------------- trim deck and read

def divided(time, clk600, level, ratio=characterise.MMD_RATIO):
    """fb_clk from a divider that rises on every ratio-th clk600 rising edge, 0.3 ns later, with
    a 2 ns high time."""
    edges = measure.edges(time, clk600, level)[::ratio] + 0.3e-9
    high = np.zeros_like(time, dtype=bool)
    for edge in edges:
        high |= (time >= edge) & (time < edge + 2e-9)
    return 1.8 * high


def ring(rates, start=0.0, ratio=characterise.MMD_RATIO):
    def table(name):
        code = int(re.fullmatch(r"trim_(\d)\.txt", name).group(1))
        time = np.arange(0, characterise.TRIM_END, 10e-12)
        clk600 = clock(time, characterise.MMD_RATIO * rates[code]) * (time >= start)
        return {"time": time, "v(clk600)": clk600, "v(fb_clk)": divided(time, clk600, 0.9, ratio)}
    return table


def test_trim_deck_keeps_the_idle_vco(ctx, monkeypatch):
    rates = 89e6 + 3.5e6 * np.arange(8)
    fake = FakeSpice(monkeypatch, ring(rates))
    characterise.trim_rates(ctx)
    deck = fake.decks["char_trim"]
    vco = instances(deck, "vco")
    assert len(vco) == 1 and vco[0].split()[3:8] == ["vhalf", "off", "off", "off", "off"]
    assert instances(deck, "prescaler")[0].split()[3] == "off"
    assert len(instances(deck, "mmd")) == 1 and len(instances(deck, "pfd")) == 1
    assert deck.count(f"\ntran 3e-11 {characterise.TRIM_END:.3g} ") == 8
    assert deck.count("v(clk600) v(fb_clk)") == 8


def test_trim_rates_known_answer(ctx, monkeypatch):
    rates = 89e6 + 3.5e6 * np.arange(8)
    FakeSpice(monkeypatch, ring(rates))
    assert characterise.trim_rates(ctx) == pytest.approx(list(rates), rel=1e-5)


def test_trim_rate_reads_the_window_only():
    # the ring runs 1 % slow until 10 ns and at 600 MHz after it
    time = np.arange(0, characterise.TRIM_END, 5e-12)
    frequency = np.where(time < 10e-9, 594e6, 600e6)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))
    clk600 = 0.9 * (1 + np.sin(phase))
    rate = characterise.trim_rate(time, clk600, divided(time, clk600, 0.9), 0.9, "trim")
    assert rate == pytest.approx(100e6, rel=1e-5)


def test_trim_rate_fails_on_a_wrong_ratio():
    time = np.arange(0, characterise.TRIM_END, 10e-12)
    clk600 = clock(time, 600e6)
    with pytest.raises(ngspice.SimulationError, match="clk600 cycles"):
        characterise.trim_rate(time, clk600, divided(time, clk600, 0.9, ratio=5), 0.9, "trim")


def test_trim_rate_fails_on_a_stopped_mmd():
    time = np.arange(0, characterise.TRIM_END, 10e-12)
    clk600 = clock(time, 600e6)
    stuck = divided(time, clk600, 0.9) * (time < 5e-9)
    with pytest.raises(ngspice.SimulationError, match="mmd"):
        characterise.trim_rate(time, clk600, stuck, 0.9, "trim")


def test_trim_rates_missing_table_fails(ctx, monkeypatch):
    table = ring(89e6 + 3.5e6 * np.arange(8))
    FakeSpice(monkeypatch, lambda name: None if name == "trim_5.txt" else table(name))
    with pytest.raises(ngspice.SimulationError):
        characterise.trim_rates(ctx)


def test_trim_rates_stalled_ring_fails(ctx, monkeypatch):
    FakeSpice(monkeypatch, ring([100e6] * 8, start=characterise.TRIM_END - 3e-9))
    with pytest.raises((ngspice.SimulationError, ValueError)):
        characterise.trim_rates(ctx)


# ---------------------------------------------------------------- oscillator deck

def band_tables(rates, swing=0.6):
    def table(name):
        code = int(re.fullmatch(r"band_(\d)\.txt", name).group(1))
        time = np.arange(0, characterise.BAND_END, characterise.TMAX_RF)
        wave = swing / 2 * np.sin(2 * np.pi * rates[code] * time)
        return {"time": time, "v(tank_p)": 0.9 + wave, "v(tank_n)": 0.9 - wave}
    return table


def test_oscillator_keeps_the_tank_loads_only():
    deck = "\n".join(characterise.oscillator("vctrl"))
    for cell in ("vco", "coil", "prescaler", "mmd", "div2_cml"):
        assert len(instances(deck, cell)) == 1, cell
    assert not instances(deck, "out_buf") and not instances(deck, "pfd")
    assert instances(deck, "prescaler")[0].split()[1:4] == ["tank_p", "tank_n", "on"]
    for node in ("i_p", "i_n", "q_p", "q_n"):
        assert re.search(rf"(?m)^cl_{node}\s+{node}\s+0\s+49f$", deck), node


def test_band_rates_known_answer(ctx, monkeypatch):
    rates = 2.33e9 + 32e6 * np.arange(8)
    FakeSpice(monkeypatch, band_tables(rates))
    assert characterise.band_rates(ctx, 3) == pytest.approx(list(rates), rel=1e-5)


def test_band_rates_dead_tank_fails(ctx, monkeypatch):
    FakeSpice(monkeypatch, band_tables(2.33e9 + 32e6 * np.arange(8), swing=0.1))
    with pytest.raises(ngspice.SimulationError):
        characterise.band_rates(ctx, 3)


# ---------------------------------------------------------------- the whole characterisation

def test_stages_run_one_after_another_on_one_thread(ctx, monkeypatch):
    calls = []

    def stage(name, value):
        def run(*args):
            calls.append((name, threading.get_ident()))
            return value
        return run

    curve = {"tune_vctrl_v": np.array([0.4, 0.65, 0.9, 1.15, 1.4]),
             "tune_freq_hz": np.array([2.30e9, 2.35e9, 2.39e9, 2.43e9, 2.47e9]),
             "vctrl_load_f": 3.4e-12, "vctrl_ripple_v": 0.01, "delay_fb_s": 3e-10, "fb_rise_s": 1.2e-10}
    pumped = {"icp_a": 2.2e-4, "icp_up_a": 2.3e-4, "icp_dn_a": 2.1e-4, "icp_offset_a": 5e-7,
              "delay_ref_s": 1.4e-10, "pump_level_error_s": 1e-12}
    values = dict(zip(characterise.FILTER_KEYS, (8.3e3, 100e-12, 1e-12, 1e3, 0.4e-15)))
    monkeypatch.setattr(characterise, "trim_rates", stage("trim", list(95e6 + 3.5e6 * np.arange(8))))
    monkeypatch.setattr(characterise, "band_rates", stage("band", list(2.33e9 + 32e6 * np.arange(8))))
    monkeypatch.setattr(characterise, "tuning", stage("tune", curve))
    monkeypatch.setattr(characterise, "pump", stage("pump", pumped))
    monkeypatch.setattr(characterise, "filter_values", stage("filter", values))

    result = characterise.characterise(ctx)
    assert [name for name, _ in calls] == ["trim", "band", "tune", "pump", "filter"]
    assert {ident for _, ident in calls} == {threading.get_ident()}
    assert result["trim_code"] == 1 and result["band_code"] == 2
    assert characterise.load(ctx["folder"] / "characterisation.json")["icp_a"] == pytest.approx(2.2e-4)
    assert not any(key.startswith("psc_lock") for key in result)
