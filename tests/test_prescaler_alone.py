# ------------------------------------------------------------------
# test_prescaler_alone.py: lock misses of the prescaler alone
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from gomlock import ngspice
from gomlock.benches import prescaler, prescaler_alone


def divided(frequency, locked, stop):
    """clk600 as a square wave: a quarter of the injection when locked, else 2 % off."""
    rate = frequency / prescaler.RATIO * (1.0 if locked else 1.02)
    time = np.linspace(0, stop, 40000)
    return time, np.where(np.sin(2 * np.pi * rate * time) > 0, 1.8, 0.0)


def read_table(path):
    data = np.loadtxt(path)
    return {"time": data[:, 0], "v(clk600)": data[:, 1], "v(fb_clk)": data[:, 2], "i(vpsc)": data[:, 3]}


def faked(monkeypatch, tmp_path, run):
    """The bench's context, with ngspice replaced by run and the tables it writes read back."""
    monkeypatch.setattr(prescaler_alone.ngspice, "run", run)
    monkeypatch.setattr(prescaler.ngspice, "read_table", read_table)
    return {"folder": tmp_path, "corner": "typical", "vdd": 1.8, "header": tmp_path / "header.spice",
            "netlist": tmp_path / "cells.spice", "root": tmp_path}


def fake_bench(monkeypatch, tmp_path, band):
    """A bench whose ring locks inside band (low, high) and nowhere else."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        for frequency, label in re.findall(r"alterparam finj=([0-9.e+]+).*?wrdata (point\d+)\.txt", deck, re.S):
            frequency = float(frequency)
            locked = band[0] <= frequency <= band[1]
            time, clk = divided(frequency, locked, prescaler.LOCK_SETTLE + prescaler.LOCK_WINDOW)
            np.savetxt(tmp_path / f"{label}.txt", np.column_stack([time, clk, clk, np.zeros_like(time)]))
        return ""

    return faked(monkeypatch, tmp_path, run), decks


def test_injections_span_the_row():
    found = prescaler_alone.injections()
    assert len(found) == 9
    assert found[0] == pytest.approx(2.30e9) and found[-1] == pytest.approx(2.50e9)
    assert np.allclose(np.diff(found), 25e6)


def test_no_misses_inside_a_wide_range(monkeypatch, tmp_path):
    ctx, decks = fake_bench(monkeypatch, tmp_path, (2.2e9, 2.6e9))
    assert prescaler_alone.misses(ctx, 4, ["loads.spice"]) == []
    assert len(decks) == 1 and ".include loads.spice" in decks[0]


def test_misses_at_both_ends(monkeypatch, tmp_path):
    ctx, _ = fake_bench(monkeypatch, tmp_path, (2.33e9, 2.46e9))
    missed = prescaler_alone.misses(ctx, 4, [])
    assert missed == pytest.approx([2.300e9, 2.325e9, 2.475e9, 2.500e9])


def test_stalled_ring_is_a_miss(monkeypatch, tmp_path):
    ctx, _ = fake_bench(monkeypatch, tmp_path, (2.2e9, 2.6e9))

    def flat(path):
        time = np.linspace(0, 55e-9, 1000)
        return {"time": time, "v(clk600)": np.zeros_like(time), "v(fb_clk)": np.zeros_like(time),
                "i(vpsc)": np.zeros_like(time)}

    monkeypatch.setattr(prescaler.ngspice, "read_table", flat)
    assert len(prescaler_alone.misses(ctx, 4, [])) == 9


def test_missing_load_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="load netlists missing"):
        prescaler_alone.loads({"root": tmp_path})


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        prescaler_alone.loads({"root": tmp_path})


# ---------------------------------------------------------------- trim

def fake_trim(monkeypatch, tmp_path, rate):
    """A bench whose free-running ring runs at rate(code), with the mmd dividing it by 6."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        for b2, b1, b0, label in re.findall(r"alterparam b2=(\d)\s+alterparam b1=(\d)\s+alterparam b0=(\d)"
                                            r".*?wrdata (trim\d+)\.txt", deck, re.S):
            frequency = rate(4 * int(b2) + 2 * int(b1) + int(b0))
            time = np.arange(0, prescaler.FREE_STOP, 2e-12)
            clk = np.where((time * frequency + 0.25) % 1.0 < 0.5, 1.8, 0.0)
            fb = np.where((time * frequency / 6) % 1.0 < 0.5, 1.8, 0.0)
            np.savetxt(tmp_path / f"{label}.txt", np.column_stack([time, clk, fb, np.zeros_like(time)]))
        return ""

    return faked(monkeypatch, tmp_path, run), decks


def simulated_codes(decks):
    return sorted(int(code) for deck in decks for code in re.findall(r"wrdata trim(\d)\.txt", deck))


@pytest.mark.parametrize("start, step", [(534e6, 0.036), (560e6, 0.036), (470e6, 0.04), (640e6, 0.03),
                                         (594e6, 0.02), (548e6, 0.035)])
def test_trim_walk_picks_the_nearest_of_all_codes(monkeypatch, tmp_path, start, step):
    def rate(code):
        return start * (1 + step) ** code
    ctx, decks = fake_trim(monkeypatch, tmp_path, rate)
    code, frequencies = prescaler_alone.trim(ctx, [])
    nearest = int(np.argmin([abs(rate(index) - prescaler.F_CLK) for index in range(prescaler.CODES)]))
    assert code == nearest
    assert frequencies[code] == pytest.approx(rate(code), rel=1e-3)
    assert {3, 4} <= set(frequencies)


def test_trim_walk_runs_only_the_codes_it_needs(monkeypatch, tmp_path):
    ctx, decks = fake_trim(monkeypatch, tmp_path, lambda code: 534e6 * 1.036 ** code)
    code, _ = prescaler_alone.trim(ctx, [])
    assert code == 3 and simulated_codes(decks) == [3, 4]

    ctx, decks = fake_trim(monkeypatch, tmp_path, lambda code: 640e6 * 1.03 ** code)
    code, _ = prescaler_alone.trim(ctx, [])
    assert code == 0 and simulated_codes(decks) == [0, 1, 2, 3, 4]


def test_trim_walk_fails_when_the_rate_does_not_rise(monkeypatch, tmp_path):
    ctx, _ = fake_trim(monkeypatch, tmp_path, lambda code: 600e6 - 5e6 * code)
    with pytest.raises(ngspice.SimulationError, match="does not rise"):
        prescaler_alone.trim(ctx, [])
