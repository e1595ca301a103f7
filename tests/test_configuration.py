# ------------------------------------------------------------------
# test_configuration.py: drawn prescaler in both configurations
# ------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from gomlock import ngspice

ROOT = Path(__file__).resolve().parents[1]


def cells(name):
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    return {cell["name"]: cell for cell in config["cell"]}, config


@pytest.mark.parametrize("name", ["gomlock", "prescaler"])
def test_prescaler_simulated_from_its_layout(name):
    found, _ = cells(name)
    assert found["prescaler"]["layout"] == "build/layout/prescaler.gds"
    assert found["prescaler"]["parasitics"] == "c"


def test_other_blocks_stay_schematic():
    found, _ = cells("gomlock")
    assert [cell for cell, keys in found.items() if "layout" in keys] == ["prescaler"]


def test_benches_that_hold_the_prescaler_list_it():
    _, config = cells("gomlock")
    for bench in config["bench"]:
        if bench["name"] in ("vco", "prescaler", "loop", "model"):
            assert "prescaler" in bench["cell"], bench["name"]


def test_top_cell_has_no_wire_load_on_clk600():
    top = (ROOT / "spice/gomlock_top.spice").read_text()
    assert not [line for line in top.splitlines() if line.startswith("c") and " clk600 " in f" {line} "]


# ---------------------------------------------------------------- view of a netlist

EXTRACTED = """* prescaler, extracted by Magic
.subckt prescaler inj_p inj_n clk600 vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""

SCHEMATIC = """** sch_path: cells/prescaler/prescaler.sch
.subckt prescaler inj_p inj_n clk600 vdd vss
x1 a b c psc_cell
.ends
"""


def test_extracted_view_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC.replace("prescaler", "vco") + EXTRACTED)
    assert ngspice.extracted(path, "prescaler") == 1
    assert ngspice.extracted(path, "vco") == 0


def test_schematic_view_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    assert ngspice.extracted(path, "prescaler") == 0


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    with pytest.raises(ngspice.SimulationError):
        ngspice.extracted(path, "mmd")
