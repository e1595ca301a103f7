# ------------------------------------------------------------------
# test_prescaler_range.py: lock edge bisection and model parameters
# ------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from gomlock import prescaler_range, rnm
from gomlock.benches import logic

CASES   = Path(__file__).parent / "cases"
TYPICAL = CASES / "model_typical.json"
GHZ     = 1e9


def typical():
    return json.loads(TYPICAL.read_text())


# ---------------------------------------------------------------- bisection on a known ring

class FakeProbe:
    """A ring with a known lock range, standing in for the transistor deck."""

    low = high = free = None
    batches = []

    def __init__(self, ctx, code, temp):
        if code not in range(8):
            raise prescaler_range.RangeError(f"trim code {code}")
        FakeProbe.batches = []

    def free_running(self):
        return self.free / 4

    def locked(self, frequencies, windows):
        assert len(windows) == len(frequencies)
        FakeProbe.batches.append(list(frequencies))
        return [self.low <= frequency <= self.high for frequency in frequencies]


@pytest.fixture
def ring(monkeypatch):
    monkeypatch.setattr(prescaler_range, "Probe", FakeProbe)

    def set_ring(low, high, free):
        FakeProbe.low, FakeProbe.high, FakeProbe.free = low, high, free
        return prescaler_range.lock_range({}, 4, 27)
    return set_ring


@pytest.mark.parametrize("low, high", [(2.27 * GHZ, 2.56 * GHZ), (2.33 * GHZ, 2.45 * GHZ)])
def test_edges_found_within_resolution(ring, low, high):
    found_low, found_high = ring(low, high, 2.40 * GHZ)
    assert low <= found_low < low + prescaler_range.RESOLUTION
    assert high - prescaler_range.RESOLUTION < found_high <= high


def test_edges_keep_their_order_and_sides(ring):
    found_low, found_high = ring(2.35 * GHZ, 2.52 * GHZ, 2.40 * GHZ)
    assert found_low < 2.40 * GHZ < found_high
    assert found_high - found_low == pytest.approx(0.17 * GHZ, abs=2 * prescaler_range.RESOLUTION)


def test_both_edges_share_a_batch_and_steps_are_counted(ring):
    ring(2.27 * GHZ, 2.56 * GHZ, 2.40 * GHZ)
    steps = math.ceil(math.log2(prescaler_range.SPAN * 2.4 * GHZ / prescaler_range.RESOLUTION))
    assert len(FakeProbe.batches) <= steps + 1
    assert all(len(batch) <= 2 for batch in FakeProbe.batches)


def test_known_ring_rate_replaces_the_free_running_run(monkeypatch):
    monkeypatch.setattr(prescaler_range, "Probe", FakeProbe)
    FakeProbe.low, FakeProbe.high, FakeProbe.free = 2.27 * GHZ, 2.56 * GHZ, None
    found_low, found_high = prescaler_range.lock_range({}, 4, 27, ring_hz=0.6 * GHZ)
    assert 2.27 * GHZ <= found_low < 2.27 * GHZ + prescaler_range.RESOLUTION
    assert 2.56 * GHZ - prescaler_range.RESOLUTION < found_high <= 2.56 * GHZ


@pytest.mark.parametrize("rate", [0.0, -6e8, float("nan"), "600 MHz"])
def test_bad_ring_rate_fails(monkeypatch, rate):
    monkeypatch.setattr(prescaler_range, "Probe", FakeProbe)
    FakeProbe.low, FakeProbe.high, FakeProbe.free = 2.27 * GHZ, 2.56 * GHZ, 2.4 * GHZ
    with pytest.raises(prescaler_range.RangeError):
        prescaler_range.lock_range({}, 4, 27, ring_hz=rate)


def test_range_past_the_first_bracket_is_extended(ring):
    found_low, found_high = ring(1.60 * GHZ, 2.50 * GHZ, 2.40 * GHZ)
    assert 1.60 * GHZ <= found_low < 1.60 * GHZ + prescaler_range.RESOLUTION


def test_unbounded_range_fails(ring):
    with pytest.raises(prescaler_range.RangeError, match="still locked"):
        ring(0.1 * GHZ, 2.50 * GHZ, 2.40 * GHZ)


def test_ring_that_does_not_lock_at_its_centre_fails(ring):
    with pytest.raises(prescaler_range.RangeError, match="does not lock"):
        ring(2.60 * GHZ, 2.70 * GHZ, 2.40 * GHZ)


def test_bad_trim_code_fails(monkeypatch):
    monkeypatch.setattr(prescaler_range, "Probe", FakeProbe)
    with pytest.raises(prescaler_range.RangeError):
        prescaler_range.lock_range({}, 8, 27)


def test_window_sees_one_slip_near_an_edge():
    # 200 MHz from the centre and 2.5 MHz outside: a beat of sqrt(2 * 200 * 2.5) = 31.6 MHz
    assert prescaler_range.window(2.2e9, 2.4e9, 2.5e6) == pytest.approx(1 / 31.623e6, rel=1e-3)
    assert prescaler_range.window(2.6e9, 2.4e9, 10e6) == pytest.approx(1 / 63.246e6, rel=1e-3)
    floor = prescaler_range.PERIODS * 4 / 2.2e9
    assert prescaler_range.window(2.2e9, 2.4e9, 100e6) == pytest.approx(floor)
    assert prescaler_range.window(2.39e9, 2.4e9, 1e6) == prescaler_range.WINDOW_CAP


def test_free_running_read_runs_its_own_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(prescaler_range, "circuit", lambda ctx, temp: ["* deck"])
    issued = []

    def run(probe, control):
        issued.extend(control)
        time = np.arange(0, prescaler_range.FREE_STOP, 1e-12)
        level = 1.8 * (np.sin(2 * math.pi * 0.6 * GHZ * time) > 0)
        probe.folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(probe.folder / "free.txt", np.column_stack([time, level]), header="time v(clk600)", comments="")

    monkeypatch.setattr(prescaler_range.Probe, "run", run)
    probe = prescaler_range.Probe({"folder": tmp_path, "vdd": 1.8}, 4, 27)
    assert probe.free_running() == pytest.approx(0.6 * GHZ, rel=1e-3)
    assert any(line.startswith("tran ") for line in issued)


def test_free_running_read_fails_on_a_stalled_ring(tmp_path, monkeypatch):
    monkeypatch.setattr(prescaler_range, "circuit", lambda ctx, temp: ["* deck"])

    def run(probe, control):
        probe.folder.mkdir(parents=True, exist_ok=True)
        (probe.folder / "free.txt").write_text("time v(clk600)\n0 0\n1e-8 0\n2e-8 0\n")

    monkeypatch.setattr(prescaler_range.Probe, "run", run)
    with pytest.raises(prescaler_range.RangeError):
        prescaler_range.Probe({"folder": tmp_path, "vdd": 1.8}, 4, 27).free_running()


# ---------------------------------------------------------------- parameter lines

def test_params_carry_each_point_edges():
    hot = typical()
    hot.update(temp=125, psc_lock_low_hz=2.25e9, psc_lock_high_hz=2.55e9, psc_lock_code=5)
    text = rnm.params_text(typical(), [typical(), hot])
    assert f"psc_lock_low_0 {typical()['psc_lock_low_hz']:.12g}\n" in text
    assert "psc_lock_low_1 2250000000\n" in text
    assert "psc_lock_high_1 2550000000\n" in text
    assert "psc_lock_code_1 5\n" in text
    assert "psc_lock_half" not in text


@pytest.mark.parametrize("key", rnm.LOCK_KEYS)
def test_missing_edge_fails(key):
    point = typical()
    del point[key]
    with pytest.raises(rnm.ModelError, match=key):
        rnm.params_text(typical(), [point])


@pytest.mark.parametrize("low, high", [(2.5e9, 2.3e9), (2.4e9, 2.4e9), (-2.3e9, 2.5e9)])
def test_low_above_high_fails(low, high):
    point = typical()
    point.update(psc_lock_low_hz=low, psc_lock_high_hz=high)
    with pytest.raises(rnm.ModelError, match="rising pair"):
        rnm.params_text(typical(), [point])


@pytest.mark.parametrize("value", ["2.3 GHz", "2.3e9", None, True, [2.3e9, 2.4e9], float("nan")])
def test_garbled_edge_fails(value):
    point = typical()
    point["psc_lock_low_hz"] = value
    with pytest.raises(rnm.ModelError):
        rnm.params_text(typical(), [point])


@pytest.mark.parametrize("code", [8, -1, 2.5])
def test_bad_lock_code_fails(code):
    point = typical()
    point["psc_lock_code"] = code
    with pytest.raises(rnm.ModelError, match="trim code"):
        rnm.params_text(typical(), [point])


@pytest.mark.parametrize("stripped", ["logic_typical.json", "logic_typical_hot.json"])
def test_logic_case_without_edges_fails(tmp_path, monkeypatch, stripped):
    """The corner's own file is not a temperature point of a ramp case, and is checked all the same."""
    files = ["logic_typical.json", "logic_typical_cold.json", "logic_typical_hot.json"]
    for name in files:
        case = json.loads((CASES / name).read_text())
        if name == stripped:
            del case["psc_lock_high_hz"]
        (tmp_path / name).write_text(json.dumps(case))
    monkeypatch.setattr(logic, "CASES", tmp_path)
    with pytest.raises(logic.LogicError, match=f"{stripped}.*psc_lock_high_hz"):
        logic.run_bench(tmp_path, [logic.Case("stored_trim", files)])


def test_every_logic_case_file_carries_its_edges():
    for path in sorted(CASES.glob("logic_*.json")):
        case = json.loads(path.read_text())
        rnm.check_point(case)
        assert case["psc_lock_code"] == case["trim_code"], path.name


# ---------------------------------------------------------------- model prescaler

def pull(tmp_path, data, tanks, points=None, temp=27.0):
    (tmp_path / "params.txt").write_text(rnm.params_text(data, points))
    (tmp_path / "tanks.txt").write_text("".join(f"{tank:.9e}\n" for tank in tanks))
    image = rnm.compile_bench(tmp_path, "prescaler_pull_bench", blocks=["rnm_params.sv", "prescaler.sv"],
                              source=CASES / "prescaler_pull_bench.sv")
    lines = rnm.run_bench(image, tmp_path, [f"+params={tmp_path / 'params.txt'}", f"+tanks={tmp_path / 'tanks.txt'}",
                                            f"+temperature_c={temp:g}"], "pull")
    points = [line.split()[1:] for line in lines if line.startswith("point ")]
    return [float(point[1]) for point in points], [int(point[2]) for point in points]


@pytest.mark.parametrize("code", [4, 3])
def test_prescaler_locks_between_its_edges_and_is_pulled_outside(tmp_path, code):
    """Edges of 2.30 and 2.50 GHz measured in trim code 'code'; the bench runs code 4, so with
    code 3 the range moves up by the ratio of the two codes' rates. Outside the range the mean
    output follows Adler's beat relation about the range's centre."""
    data = typical()
    data.update(psc_lock_low_hz=2.30e9, psc_lock_high_hz=2.50e9, psc_lock_code=code)
    scale = data["trim_rates_hz"][4] / data["trim_rates_hz"][code]
    centre, half = 2.40e9 / 4 * scale, 0.10e9 / 4 * scale
    tanks = [4 * centre, 4 * (centre + 0.9 * half), 4 * (centre + 2 * half), 4 * (centre - 2 * half),
             4 * (centre + 20 * half), 4 * (centre - 0.99 * half)]
    out, locked = pull(tmp_path, data, tanks)
    assert locked == [1, 1, 0, 0, 0, 1]
    assert out[0] == pytest.approx(centre, rel=1e-9)
    assert out[1] == pytest.approx(centre + 0.9 * half, rel=1e-9)
    assert out[2] == pytest.approx(centre + 2 * half - math.sqrt(3) * half, rel=1e-9)
    assert out[3] == pytest.approx(centre - 2 * half + math.sqrt(3) * half, rel=1e-9)
    assert centre < out[4] < centre + 0.05 * half


def test_prescaler_uses_edges_not_the_free_running_ring(tmp_path):
    """A range well below four times the free-running ring: 2.40 GHz is outside it."""
    data = typical()
    data.update(psc_lock_low_hz=2.10e9, psc_lock_high_hz=2.30e9, psc_lock_code=4)
    out, locked = pull(tmp_path, data, [2.20e9, 2.40e9, 2.31e9])
    assert locked == [1, 0, 0]
    assert out[0] == pytest.approx(2.20e9 / 4, rel=1e-9)


def test_probe_decks_build_from_the_prescaler_bench(tmp_path, monkeypatch):
    # every run's deck and its reads, with ngspice replaced by a ring locked at 2.4 GHz
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return ""

    def read_table(path):
        time = np.linspace(0, 80e-9, 40001)
        return {"time": time, "v(clk600)": 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 600e6 * time))}

    monkeypatch.setattr(prescaler_range.ngspice, "run", run)
    monkeypatch.setattr(prescaler_range.ngspice, "read_table", read_table)
    ctx = {"folder": tmp_path, "vdd": 1.8, "corner": "typical", "header": tmp_path / "header.spice",
           "netlist": tmp_path / "cells.spice"}
    probe = prescaler_range.Probe(ctx, 4, 125)
    assert probe.free_running() == pytest.approx(600e6, rel=1e-3)
    assert probe.locked([2.4e9], [30e-9]) == [True]
    assert len(decks) == 2 and all(".temp 125" in deck for deck in decks)


# ---------------------------------------------------------------- edges at the ends alone

def three_points(middle_edges=False):
    cold, middle, hot = typical(), typical(), typical()
    cold.update(temp=-40, psc_lock_low_hz=2.00e9, psc_lock_high_hz=2.80e9, psc_lock_code=4)
    hot.update(temp=125, psc_lock_low_hz=2.10e9, psc_lock_high_hz=2.45e9, psc_lock_code=4)
    if not middle_edges:
        for key in rnm.LOCK_KEYS:
            del middle[key]
    return cold, middle, hot


def test_middle_point_without_edges_interpolates_between_the_ends(tmp_path):
    """At 27 C the edges lie 67/165 of the way from the -40 C to the 125 C pair: 2.0406 and 2.6579 GHz."""
    share = 67 / 165
    low, high = 2.00e9 + share * 0.10e9, 2.80e9 - share * 0.35e9
    _, locked = pull(tmp_path, typical(), [low + 2e6, low - 2e6, high - 2e6, high + 2e6], three_points(), 27.0)
    assert locked == [1, 0, 1, 0]


def test_middle_point_edges_are_used_where_given(tmp_path):
    _, locked = pull(tmp_path, typical(), [2.45e9, 2.52e9], three_points(middle_edges=True), 27.0)
    assert locked == [1, 1]
    cold, middle, hot = three_points(middle_edges=True)
    middle.update(psc_lock_high_hz=2.50e9)
    _, locked = pull(tmp_path, typical(), [2.45e9, 2.52e9], [cold, middle, hot], 27.0)
    assert locked == [1, 0]


@pytest.mark.parametrize("end", [0, 2])
def test_end_point_without_edges_fails(end):
    points = list(three_points(middle_edges=True))
    for key in rnm.LOCK_KEYS:
        del points[end][key]
    with pytest.raises(rnm.ModelError, match="psc_lock"):
        rnm.params_text(typical(), points)


def test_middle_point_with_part_of_its_edges_fails():
    cold, middle, hot = three_points()
    middle["psc_lock_low_hz"] = 2.0e9
    with pytest.raises(rnm.ModelError, match="psc_lock_high_hz"):
        rnm.params_text(typical(), [cold, middle, hot])
