# ------------------------------------------------------------------
# test_gain_bench.py: lock-point loop gain figures
# ------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import pytest

from gomlock import rnm
from gomlock.benches.gain import figures

CASE = Path(__file__).parent / "cases" / "characterisation_loop.json"


@pytest.fixture
def char():
    return json.loads(CASE.read_text())


def crossover(char):
    """Unity gain of the plain charge-pump loop far above the zero, where the filter is R1 alone:
    Icp R1 Kvco / (2 pi N), with the pump at code 1."""
    filt = char["filter"]
    return char["icp_a"] * filt["r1_ohm"] * char["kvco_hz_per_v"] / (2 * math.pi * char["n_div"])


# ---------------------------------------------------------------- known loop

def test_bandwidth_near_the_resistor_estimate(char):
    found = figures(char)
    assert found["bandwidth_mhz"] == pytest.approx(crossover(char) / 1e6, rel=0.25)
    assert 40 < found["phase_margin_deg"] < 70
    assert found["closed_loop_3db_mhz"] > found["bandwidth_mhz"]


def test_twice_the_pump_moves_the_crossover_up(char):
    strong = copy.deepcopy(char)
    strong["icp_a"] *= 2
    ratio = figures(strong)["bandwidth_mhz"] / figures(char)["bandwidth_mhz"]
    assert 1.5 < ratio < 2.1


def test_c1_a_decade_small_loses_the_margin(char):
    small = copy.deepcopy(char)
    small["filter"]["c1_f"] /= 10
    assert figures(small)["phase_margin_deg"] < 20
    assert figures(char)["phase_margin_deg"] > 50


# ---------------------------------------------------------------- bad input

def test_missing_filter_value_fails(char):
    del char["filter"]["c1_f"]
    with pytest.raises(rnm.ModelError):
        figures(char)


def test_garbled_gain_fails(char):
    char["kvco_hz_per_v"] = "fast"
    with pytest.raises(rnm.ModelError):
        figures(char)
