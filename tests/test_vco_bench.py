# ------------------------------------------------------------------
# test_vco_bench.py: band sweep of the vco bench
# ------------------------------------------------------------------

import re

import numpy as np

from gomlock.benches import vco


def fake_run(monkeypatch, tmp_path, rate):
    """ngspice.run that writes a sine tank at rate(band, vctrl) for every wrdata in the deck."""
    decks = []

    def run(deck, folder, name):
        decks.append(name)
        band, level = 0, 0.0
        for line in deck.splitlines():
            found = re.match(r"alter vband(\d) dc = (\S+)", line)
            if found:
                bit = int(found.group(1))
                band = band & ~(1 << bit) | (int(float(found.group(2)) > 0) << bit)
            found = re.match(r"alter vvctrl dc = (\S+)", line)
            if found:
                level = float(found.group(1))
            found = re.match(r"wrdata (\S+)", line)
            if found:
                time = np.linspace(0, vco.START + vco.SEGMENT, 20000)
                tank = 0.5 * np.sin(2 * np.pi * rate(band, level) * time)
                np.savetxt(tmp_path / found.group(1), np.column_stack([time, tank, -tank]))
        return ""

    def read_table(path):
        data = np.loadtxt(path)
        return {"time": data[:, 0], "v(tank_p)": data[:, 1], "v(tank_n)": data[:, 2]}

    monkeypatch.setattr(vco.ngspice, "run", run)
    monkeypatch.setattr(vco.ngspice, "read_table", read_table)
    return decks


def test_sweep_reads_only_the_points_asked(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, lambda band, level: 2.3e9 + 30e6 * band + 150e6 * level)
    ctx = {"vdd": 1.8, "corner": "typical", "header": tmp_path / "h", "netlist": tmp_path / "n", "root": tmp_path,
           "folder": tmp_path}
    tuning = np.linspace(0.3, 1.5, vco.POINTS)
    curves, swing = vco.sweep(ctx, tuning, codes=[0, 5], points=[0, 3, 6])
    assert curves.shape == (2, vco.POINTS)
    assert np.all(np.isnan(curves[:, [1, 2, 4, 5]]))
    assert np.allclose(curves[1, [0, 3, 6]], 2.3e9 + 150e6 + 150e6 * tuning[[0, 3, 6]], rtol=1e-4)
    assert swing > 0.9


def test_sweep_of_every_point_by_default(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, lambda band, level: 2.3e9 + 150e6 * level)
    ctx = {"vdd": 1.8, "corner": "typical", "header": tmp_path / "h", "netlist": tmp_path / "n", "root": tmp_path,
           "folder": tmp_path}
    tuning = np.linspace(0.3, 1.5, vco.POINTS)
    curves, _ = vco.sweep(ctx, tuning, codes=[2])
    assert np.all(np.isfinite(curves))
    assert np.allclose(np.diff(curves[0]) / np.diff(tuning), 150e6, rtol=1e-3)
