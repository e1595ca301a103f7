# ------------------------------------------------------------------
# test_ngspice.py: wrdata tables and figure printing
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gomlock import ngspice
from gomlock.measure import edges
from gomlock.ngspice import SimulationError, read_table, report

CASES = Path(__file__).parent / "cases"


# ---------------------------------------------------------------- read_table

def test_read_table_columns():
    table = read_table(CASES / "wrdata_good.txt")
    assert list(table) == ["time", "v(out)", "i(vdd)"]
    assert np.allclose(table["time"], [0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert np.allclose(table["v(out)"], [0, 0.9, 1.8, 0.9, 0])
    assert np.allclose(table["i(vdd)"], [-1e-3, -1.2e-3, -1.1e-3, -1e-3, -0.9e-3])


def test_read_table_feeds_edges():
    table = read_table(CASES / "wrdata_good.txt")
    assert np.allclose(edges(table["time"], table["v(out)"], 0.45), [0.5e-9])
    assert np.allclose(edges(table["time"], table["v(out)"], 0.45, rising=False), [3.5e-9])


def test_read_table_missing_or_empty(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "empty.txt")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_truncated.txt", "wrdata_header_only.txt"])
def test_read_table_garbled(name):
    with pytest.raises((ValueError, SimulationError)):
        read_table(CASES / name)


# ---------------------------------------------------------------- report

def test_report_prints_figure(capsys):
    report("lock_error_ps", 12.34567)
    report("overlap_min_pct", -50)
    assert capsys.readouterr().out.splitlines() == ["lock_error_ps = 12.35", "overlap_min_pct = -50"]


@pytest.mark.parametrize("value", [np.nan, np.inf, None])
def test_report_without_value(value, capsys):
    with pytest.raises(SimulationError):
        report("lock_error_ps", value)
    assert capsys.readouterr().out == ""


def test_read_table_not_finite(tmp_path):
    (tmp_path / "nan.txt").write_text(" time v(out)\n 0 0\n 1e-9 nan\n")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "nan.txt")
    (tmp_path / "one.txt").write_text(" time\n")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "one.txt")


# ---------------------------------------------------------------- CPU time

def test_cpu_minutes_by_prefix(monkeypatch):
    monkeypatch.setattr(ngspice, "CPU_SECONDS", {"char_trim": 60.0, "char_band": 30.0, "settle": 120.0, "charge": 6.0})
    assert ngspice.cpu_minutes("char_") == pytest.approx(1.5)
    assert ngspice.cpu_minutes("settle") == pytest.approx(2.0)
    assert ngspice.cpu_minutes("charge") == pytest.approx(0.1)
    assert ngspice.cpu_minutes() == pytest.approx(3.6)
    assert ngspice.cpu_minutes("transistor") == 0


def test_run_records_cpu(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "CPU_SECONDS", {})
    deck = ngspice.deck(["* divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k"], ["op", "let vb = v(b)", "print vb"])
    log = ngspice.run(deck, tmp_path, "divider")
    assert ngspice.measures(log)["vb"] == pytest.approx(0.75)
    assert list(ngspice.CPU_SECONDS) == ["divider"]
    assert 0 <= ngspice.CPU_SECONDS["divider"] < 60


def test_run_failure_still_timed(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "CPU_SECONDS", {})
    deck = ngspice.deck(["* broken", "v1 a 0 1", "x1 a b nosuchcell"], ["op"])
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "broken")
    assert "broken" in ngspice.CPU_SECONDS


def test_runs_side_by_side_keep_their_own_cpu(tmp_path, monkeypatch):
    import threading

    monkeypatch.setattr(ngspice, "CPU_SECONDS", {})
    deck = ngspice.deck(["* ladder", "v1 a 0 sin(0 1 1meg)", "r1 a b 1k", "c1 b 0 1n"], ["tran 1n 200u", "print v(b)[10]"])
    before = ngspice.child_cpu()
    runs = [threading.Thread(target=ngspice.run, args=(deck, tmp_path / name, name)) for name in ("left", "right")]
    for run in runs:
        run.start()
    for run in runs:
        run.join()
    assert sorted(ngspice.CPU_SECONDS) == ["left", "right"]
    assert sum(ngspice.CPU_SECONDS.values()) == pytest.approx(ngspice.child_cpu() - before, abs=0.02)
