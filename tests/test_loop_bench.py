# ------------------------------------------------------------------
# test_loop_bench.py: start charge and edge pairing of the loop bench
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gomlock import ngspice
from gomlock.benches.loop import WIRE_VCTRL, injected_charge, pairing, start_charge
from gomlock.characterise import load

CHAR = load(Path(__file__).parent / "cases" / "characterisation_loop.json")
NEAR = CHAR["filter"]["c2_f"] + CHAR["filter"]["c3_f"] + CHAR["vctrl_load_f"] + WIRE_VCTRL
C1 = CHAR["filter"]["c1_f"]
PRESET = CHAR["vctrl_preset_v"]


def end_state(vctrl, z):
    return {"v(vctrl)": np.array([PRESET, vctrl]), "v(xtop.xlf.z)": np.array([PRESET, z])}


@pytest.mark.parametrize("vctrl, z", [(PRESET + 0.04, PRESET + 0.002), (PRESET - 0.01, PRESET + 0.003)])
def test_injected_charge(vctrl, z):
    expected = NEAR * (vctrl - PRESET) + C1 * (z - PRESET)
    assert injected_charge(CHAR, end_state(vctrl, z)) == pytest.approx(expected, rel=1e-9)


def test_start_charge_lands_on_the_preset():
    charge = 0.2e-12
    start = start_charge(CHAR, charge)
    assert start["xtop.xlf.z"] == pytest.approx(PRESET)
    assert start["vctrl"] == start["xtop.cp_out"]
    assert start["vctrl"] + charge / NEAR == pytest.approx(PRESET)
    assert start_charge(CHAR)["vctrl"] == pytest.approx(PRESET)


def test_pairing_after_a_slip():
    ref = 10e-9 * np.arange(1, 12)
    fb = ref - 0.3e-9
    fb = np.concatenate([[4e-9], fb[2:]])
    start, errors = pairing(ref, fb)
    assert start == 2
    assert np.allclose(errors, -0.3e-9)


def test_pairing_never():
    ref = 10e-9 * np.arange(1, 6)
    with pytest.raises(ngspice.SimulationError):
        pairing(ref, np.array([0.1e-9]))
