# ------------------------------------------------------------------
# test_vco_bench.py: band sweep of the vco bench
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from gomlock import ngspice
from gomlock.benches import vco

TUNING = np.linspace(0.3, 1.5, vco.POINTS)
TAU    = 8e-9


def rate(band, level):
    return 2.3e9 + 30e6 * band + 150e6 * level


def fake_run(monkeypatch, tail=lambda band, level: 0.0, swing=lambda band, level: 1.0, stop_early=None):
    """ngspice.run that writes, for every wrdata in the deck, a tank at rate(band, vctrl) that starts
    tail(band, vctrl) above it and settles with TAU."""
    decks = []

    def run(deck, folder, name):
        decks.append(name)
        band, level, length = 0, 0.0, None
        for line in deck.splitlines():
            found = re.match(r"alter vband(\d) dc = (\S+)", line)
            if found:
                bit = int(found.group(1))
                band = band & ~(1 << bit) | (int(float(found.group(2)) > 0) << bit)
            found = re.match(r"alter vvctrl dc = (\S+)", line)
            if found:
                level = float(found.group(1))
            found = re.match(r"tran \S+ (\S+)", line)
            if found:
                length = float(found.group(1))
            found = re.match(r"wrdata (\S+)", line)
            if found:
                end = length if stop_early is None else stop_early
                time = np.arange(0, end + 1e-15, 2e-12)
                phase = 2 * np.pi * (rate(band, level) * time + tail(band, level) * TAU * (1 - np.exp(-time / TAU)))
                tank = 0.5 * swing(band, level) * np.sin(phase)
                rows = "\n".join(f"{t:.12e} {0.8 + v:.9e} {0.8 - v:.9e}" for t, v in zip(time, tank))
                (folder / found.group(1)).write_text("time v(tank_p) v(tank_n)\n" + rows + "\n")
        return ""

    monkeypatch.setattr(vco.ngspice, "run", run)
    return decks


def window_mean(band, level, tail, end):
    """Mean frequency of the fake tank over the last READ before end."""
    start = end - vco.READ
    return rate(band, level) + tail * TAU * (np.exp(-start / TAU) - np.exp(-end / TAU)) / vco.READ


@pytest.fixture
def ctx(tmp_path):
    return {"vdd": 1.8, "corner": "typical", "header": tmp_path / "h", "netlist": tmp_path / "n",
            "root": tmp_path, "folder": tmp_path}


# ---------------------------------------------------------------- sweep

def test_short_reads_give_the_rate_and_no_tail(monkeypatch, ctx):
    fake_run(monkeypatch)
    reads = vco.sweep(ctx, TUNING, {(0, 0): vco.SHORT, (5, 3): vco.SHORT, (7, 6): vco.SHORT})
    assert set(reads) == {(0, 0), (5, 3), (7, 6)}
    for (band, point), (frequency, swing, tail) in reads.items():
        assert frequency == pytest.approx(rate(band, TUNING[point]), rel=2e-4)
        assert swing == pytest.approx(1.0, abs=0.01)
        assert np.isnan(tail)


def test_full_read_measures_its_start_tail(monkeypatch, ctx):
    fake_run(monkeypatch, tail=lambda band, level: 20e6)
    frequency, _, tail = vco.sweep(ctx, TUNING, {(2, 3): vco.FULL})[2, 3]
    expected = window_mean(2, TUNING[3], 20e6, vco.FULL)
    assert frequency == pytest.approx(expected, abs=0.3e6)
    assert tail == pytest.approx(window_mean(2, TUNING[3], 20e6, vco.SHORT) - expected, abs=0.3e6)
    assert tail > 4e6


def test_corrected_short_reads_match_full_reads(monkeypatch, ctx):
    fake_run(monkeypatch, tail=lambda band, level: 20e6)
    reads = vco.sweep(ctx, TUNING, {(0, 0): vco.FULL, (7, 6): vco.FULL, (3, 2): vco.SHORT})
    tail = vco.start_tail(reads)
    assert vco.corrected(reads[3, 2], tail) == pytest.approx(window_mean(3, TUNING[2], 20e6, vco.FULL), abs=0.3e6)
    assert vco.corrected(reads[0, 0], tail) == reads[0, 0][0]


def test_least_swing_is_kept_per_read(monkeypatch, ctx):
    fake_run(monkeypatch, swing=lambda band, level: 0.9 + 0.02 * band)
    reads = vco.sweep(ctx, TUNING, {(0, 0): vco.FULL, (4, 3): vco.SHORT})
    assert min(read[1] for read in reads.values()) == pytest.approx(0.9, abs=0.01)


def test_sweep_runs_one_deck(monkeypatch, ctx):
    decks = fake_run(monkeypatch)
    vco.sweep(ctx, TUNING, {(code, 3): vco.SHORT for code in range(vco.BANDS)}, "_mid")
    assert decks == ["vco_sweep_mid"]


def test_sweep_fails_on_a_run_cut_short(monkeypatch, ctx):
    fake_run(monkeypatch, stop_early=20e-9)
    with pytest.raises(ngspice.SimulationError, match="ends at"):
        vco.sweep(ctx, TUNING, {(0, 0): vco.FULL})


def test_sweep_fails_on_a_dead_tank(monkeypatch, ctx):
    fake_run(monkeypatch, swing=lambda band, level: 0.0)
    with pytest.raises(ValueError, match="rising edges"):
        vco.sweep(ctx, TUNING, {(0, 0): vco.SHORT})


def test_sweep_fails_on_missing_data(monkeypatch, ctx):
    monkeypatch.setattr(vco.ngspice, "run", lambda deck, folder, name: "")
    with pytest.raises(ngspice.SimulationError, match="no data"):
        vco.sweep(ctx, TUNING, {(0, 0): vco.SHORT})


def test_sweep_fails_on_garbled_data(monkeypatch, ctx):
    def run(deck, folder, name):
        (folder / "band0_0.txt").write_text("time v(tank_p) v(tank_n)\n0 0.8 0.8\n1e-12 0.9 nan-ish\n")
        return ""
    monkeypatch.setattr(vco.ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        vco.sweep(ctx, TUNING, {(0, 0): vco.SHORT})


# ---------------------------------------------------------------- start tail

def test_start_tail_needs_a_full_read():
    with pytest.raises(ngspice.SimulationError, match="no full-length read"):
        vco.start_tail({(0, 0): (2.3e9, 1.0, np.nan)})


def test_start_tail_is_the_mean_of_the_full_reads():
    reads = {(0, 0): (2.3e9, 1.0, 4e6), (7, 6): (2.7e9, 1.2, 5e6), (3, 3): (2.4e9, 1.1, np.nan)}
    assert vco.start_tail(reads) == pytest.approx(4.5e6)


def test_start_tail_fails_when_the_tails_disagree():
    reads = {(0, 0): (2.3e9, 1.0, 3e6), (7, 6): (2.7e9, 1.2, 3e6 + vco.SPREAD * 1.5)}
    with pytest.raises(ngspice.SimulationError, match="differ"):
        vco.start_tail(reads)


# ---------------------------------------------------------------- reads still wanted

def test_remaining_reads_the_lock_band_in_full_and_the_other_ends():
    reads = {(code, 3): (2.4e9, 1.0, np.nan) for code in range(vco.BANDS)}
    reads[0, 0] = reads[7, 6] = (2.3e9, 1.0, 4e6)
    lengths = vco.remaining(reads, 2)
    assert {point for (code, point), length in lengths.items() if code == 2} == set(range(vco.POINTS))
    assert all(length == vco.FULL for (code, _), length in lengths.items() if code == 2)
    others = {key for key in lengths if key[0] != 2}
    assert others == {(code, point) for code in (0, 1, 3, 4, 5, 6, 7) for point in (0, 6)} - {(0, 0), (7, 6)}
    assert all(lengths[key] == vco.SHORT for key in others)


def test_remaining_skips_a_full_read_of_the_lock_band():
    reads = {(code, 3): (2.4e9, 1.0, np.nan) for code in range(vco.BANDS)}
    reads[0, 0] = reads[7, 6] = (2.3e9, 1.0, 4e6)
    lengths = vco.remaining(reads, 0)
    assert (0, 0) not in lengths
    assert lengths[0, 3] == vco.FULL
