# ------------------------------------------------------------------
# test_model_faults.py: planted model faults reach their benches
# ------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from gomlock import measure, rnm
from gomlock.benches import logic

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_typical.json"
NS      = 1e-9

# A planted fault is a changed copy of the parameter file: an empty tuning window, no pump
# compliance, a divide ratio of 20 expected where the bench runs 24, and lock edges of 2.20 to
# 2.37 GHz, which 2.4 GHz lies above.
PLANTS = {
    "window":     {"window_margin_v": 1.0},
    "compliance": {"pump_headroom_v": 0.9},
    "ratio":      {"n_div": 20},
    "lock":       {"psc_held_locked": None, "psc_lock_low_0": 2.2e9, "psc_lock_high_0": 2.37e9,
                   "psc_lock_code_0": 4},
}
WARNING_TEXT = {"window": "outside the tuning window", "compliance": "pump out of compliance",
                "ratio": "divide ratio", "lock": "prescaler unlocked"}


def typical():
    return json.loads(TYPICAL.read_text())


def planted(text, changes):
    """The parameter file with values replaced, added, or removed where the value is None."""
    values = dict(line.split() for line in text.splitlines())
    for name, value in changes.items():
        if value is None:
            del values[name]
        else:
            values[name] = f"{value:.12g}"
    return "".join(f"{name} {value}\n" for name, value in values.items())


def write(folder, text, name="params.txt"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------- step bench: any fault fails

def test_plain_step_run_has_no_fault(tmp_path):
    lines = rnm.step_run(write(tmp_path, rnm.params_text(typical(), edges=False)), tmp_path)
    assert rnm.run_faults(lines) == {"window": 0, "lock": 0, "ratio": 0, "compliance": 0}
    assert "prescaler held injection-locked" in lines


@pytest.mark.parametrize("kind", list(PLANTS))
def test_planted_fault_fails_the_step(tmp_path, kind):
    params = write(tmp_path, planted(rnm.params_text(typical(), edges=False), PLANTS[kind]))
    with pytest.raises(rnm.ModelError, match=f"model faults in the step run \\(.*\\b\\d+ {kind}[,)]"):
        rnm.step_run(params, tmp_path)
    assert WARNING_TEXT[kind] in (tmp_path / "step.log").read_text()


def test_model_that_never_comes_up_fails_the_step(tmp_path, monkeypatch):
    """The bias never ready: the bench still ends in simulated time, and fails."""
    copy = tmp_path / "model"
    shutil.copytree(rnm.MODEL, copy)
    source = (copy / "bias.sv").read_text()
    assert source.count("else          ready <= #(start_ns) bias_en;") == 1
    (copy / "bias.sv").write_text(source.replace("else          ready <= #(start_ns) bias_en;",
                                                 "else          ready <= 1'b0;"))
    monkeypatch.setattr(rnm, "MODEL", copy)
    with pytest.raises(rnm.ModelError, match="model run step failed"):
        rnm.step_response(TYPICAL, tmp_path)
    assert "bias not up" in (tmp_path / "step.log").read_text()


def test_reached_bound_fails_a_run(tmp_path):
    (tmp_path / "stalled.sv").write_text('module stalled; initial begin #5 $display("bound_reached 5e-9"); '
                                         '$finish; end endmodule\n')
    image = rnm.compile_bench(tmp_path, "stalled", blocks=[], source=tmp_path / "stalled.sv")
    with pytest.raises(rnm.ModelError, match="simulated-time bound"):
        rnm.run_bench(image, tmp_path, [], "stalled")


# ---------------------------------------------------------------- step bench: held prescaler

def test_step_needs_no_lock_edges(tmp_path):
    data = typical()
    for key in rnm.LOCK_KEYS:
        del data[key]
    path = tmp_path / "no_edges.json"
    path.write_text(json.dumps(data))
    times, errors = rnm.step_response(path, tmp_path)
    assert errors[0] == pytest.approx(-0.5 * NS, abs=5e-12)
    text = (tmp_path / "step_params.txt").read_text()
    assert "psc_held_locked 1\n" in text
    assert "psc_lock" not in text


def test_held_prescaler_steps_as_one_locked_between_its_edges(tmp_path):
    """The typical edges (1.98 to 2.73 GHz) hold the ring over the whole step, so holding it gives
    the same trajectory to the femtosecond."""
    held = rnm.step_response(TYPICAL, tmp_path / "held")[1]
    edged = rnm.step_run(write(tmp_path, rnm.params_text(typical())), tmp_path)
    assert "prescaler locked between its measured edges" in edged
    ref, fb = rnm.edge_lists(edged)
    after = ref[ref > rnm.enable_time(edged)]
    assert np.max(np.abs(measure.phase_errors(after, fb) - held)) < 2e-15


def test_held_prescaler_with_edges_is_refused(tmp_path):
    text = rnm.params_text(typical()) + "psc_held_locked 1\n"
    with pytest.raises(rnm.ModelError, match="model run step failed"):
        rnm.step_run(write(tmp_path, text), tmp_path)


# ---------------------------------------------------------------- logic bench: faults in the lock stretch

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return folder, logic.compile_bench(folder)


def logic_params(folder, changes=None, edges=True):
    text = rnm.params_text(json.loads((CASES / "logic_typical.json").read_text()), edges=edges)
    return write(folder, planted(text, changes) if changes else text, "case.params")


@pytest.mark.parametrize("kind", ["window", "ratio"])
def test_planted_fault_in_lock_fails_the_case(bench, kind):
    folder, image = bench
    result = logic.run_case(image, folder, "start_typical", logic_params(folder, PLANTS[kind]))
    faults = [miss for miss in result.misses if miss.startswith("fault start_typical:")]
    assert len(faults) == 1 and WARNING_TEXT[kind] in faults[0]
    assert result.failures >= 1 and result.in_lock_faults > 0


def test_logic_bench_refuses_a_held_prescaler(bench):
    folder, image = bench
    with pytest.raises(logic.LogicError, match="vvp exit"):
        logic.run_case(image, folder, "start_typical", logic_params(folder, edges=False))
    assert "needs the prescaler's lock edges" in (folder / "start_typical.log").read_text()


def test_logic_bench_ends_at_its_bound(tmp_path):
    """A copy of the testbench with its bound at 50 us, inside the start-up."""
    for name in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / name, tmp_path / name)
    bench = tmp_path / "tb" / "gomlock_tb.sv"
    source = bench.read_text()
    assert source.count("BOUND_US    = 1500.0") == 1
    bench.write_text(source.replace("BOUND_US    = 1500.0", "BOUND_US    = 50.0"))
    image = logic.compile_bench(tmp_path, tmp_path)
    result = logic.run_case(image, tmp_path, "start_typical", logic_params(tmp_path))
    assert result.misses == ["bound start_typical: simulated-time bound of 50 us reached"]


# ---------------------------------------------------------------- ramp bench: faults are losses

def ramp(folder, changes=None, ramp_s=10e-6):
    main = typical()
    hot = typical()
    hot["temp"] = 125
    text = rnm.params_text(main, [main, hot])
    params = write(folder, planted(text, changes) if changes else text)
    return rnm.temperature_ramp(params, folder, rnm.logic_sources(), 27, 125, ramp_s=ramp_s)


def test_fault_in_the_ramp_is_a_loss(tmp_path):
    """No pump compliance: the loop still locks and holds its phase, and only the fault counts."""
    found = ramp(tmp_path, PLANTS["compliance"])
    assert found["locked"] == 1
    assert found["peak_error_s"] < 0.1 * NS
    assert found["ramp_faults"] > 0
    assert found["losses"] == 1
    assert "ramp fault at" in (tmp_path / "ramp.log").read_text()


def test_ramp_refuses_a_held_prescaler(tmp_path):
    main = typical()
    params = write(tmp_path, rnm.params_text(main, edges=False))
    with pytest.raises(rnm.ModelError, match="model run ramp failed"):
        rnm.temperature_ramp(params, tmp_path, rnm.logic_sources(), 27, 125, ramp_s=10e-6)
    assert "needs the prescaler's lock edges" in (tmp_path / "ramp.log").read_text()


# ---------------------------------------------------------------- reading the counters

GOOD = ["faults 0 3 0 0", "WARNING: model/gomlock_model.sv:98: model: prescaler unlocked at 590.0 MHz from the tank",
        "         Time: 1000  Scope: step_bench.dut", "ramp_faults 0 1 0 0"]


def test_counters_read_in_order():
    assert rnm.run_faults(GOOD) == {"window": 0, "lock": 3, "ratio": 0, "compliance": 0}
    assert rnm.fault_counts(GOOD, "ramp_faults") == {"window": 0, "lock": 1, "ratio": 0, "compliance": 0}


@pytest.mark.parametrize("lines, problem", [
    (GOOD[1:], "0 'faults' lines"),
    (GOOD + ["faults 0 3 0 0"], "2 'faults' lines"),
    (["faults 0 3 0"] + GOOD[1:], "unreadable"),
    (["faults 0 3 x 0"] + GOOD[1:], "unreadable"),
    (["faults 0 -3 0 0"] + GOOD[1:], "unreadable"),
    (["faults 0 0 0 0"] + GOOD[1:], "disagree on lock"),
    (["faults 3 3 0 0"] + GOOD[1:], "disagree on window"),
    (GOOD + ["WARNING: model/cp.sv:52: model: pump stalled"], "unread model warning"),
])
def test_counters_missing_garbled_or_disagreeing_fail(lines, problem):
    with pytest.raises(rnm.ModelError, match=problem):
        rnm.run_faults(lines)
