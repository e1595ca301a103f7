# ------------------------------------------------------------------
# test_logic.py: logic bench output parsing and figures
# ------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from gomlock.benches import logic
from gomlock.benches.logic import Case, LogicError, Result

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- bench runs
# The logic_icarus_*.log files are real runs, written by tests/cases/write_logic_logs.py; the
# planted ones ran on a changed copy of the parameter file or of the testbench.

def test_passing_case():
    result = logic.parse_case(text("logic_icarus_start_typical.log"), "start_typical")
    assert (result.checks, result.failures, result.trim_error) == (15, 0, 0)
    assert result.misses == []
    assert (result.in_lock_faults, result.other_faults) == (0, 0)


def test_misses_are_counted_and_listed():
    result = logic.parse_case(text("logic_icarus_planted_edges.log"), "start_typical")
    assert result.failures == 5
    assert result.misses[2].endswith("band 7, nearest 3 at 90.045 us")


def test_trim_error_read_from_summary():
    assert logic.parse_case(text("logic_icarus_trim_low.log"), "trim_low").trim_error == 1


def test_fault_in_the_lock_stretch_is_a_miss():
    result = logic.parse_case(text("logic_icarus_planted_headroom.log"), "start_typical")
    assert result.failures == 1
    assert result.misses == ["fault start_typical: pump out of compliance at 0.915 V at 83.105 us"]
    assert (result.in_lock_faults, result.other_faults) == (2006, 3351 - 2006)


def test_faults_outside_the_stretch_are_counted_only():
    result = logic.parse_case(text("logic_icarus_manual_band.log"), "manual_band")
    assert result.failures == 0
    assert (result.in_lock_faults, result.other_faults) == (0, 206)


def test_reached_bound_is_a_miss():
    result = logic.parse_case(text("logic_icarus_planted_bound.log"), "start_typical")
    assert result.failures == 1
    assert result.misses == ["bound start_typical: simulated-time bound of 50 us reached"]


def test_error_line_is_a_miss(tmp_path):
    """An assertion without an action block, as Icarus reports it."""
    (tmp_path / "failing.sv").write_text("module failing; initial begin assert (1 == 0); $finish; end endmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", "failing.vvp", "failing.sv"], cwd=tmp_path, check=True)
    printed = subprocess.run(["vvp", "-n", "failing.vvp"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert printed.startswith("ERROR: failing.sv:1:")
    result = logic.parse_case(printed + text("logic_icarus_start_typical.log"), "start_typical")
    assert result.failures == 1
    assert result.misses[0].startswith("ERROR")


def test_summary_of_another_case_fails():
    with pytest.raises(LogicError, match="summary is for case start_typical"):
        logic.parse_case(text("logic_icarus_start_typical.log"), "start_slow")


def test_failure_lines_must_match_count():
    lines = text("logic_icarus_planted_edges.log").splitlines()
    dropped = "\n".join(line for line in lines if "a state was skipped" not in line)
    with pytest.raises(LogicError, match="failure lines"):
        logic.parse_case(dropped, "start_typical")


def cut(name, before):
    whole = text(name)
    return whole[:whole.index(before)]


@pytest.mark.parametrize("content", ["", cut("logic_icarus_start_typical.log", "case start_typical checks"),
                                     cut("logic_icarus_start_typical.log", "failures = 0"),
                                     text("logic_icarus_start_typical.log") * 2])
def test_missing_cut_or_repeated_summary_fails(content):
    with pytest.raises(LogicError, match="summary lines"):
        logic.parse_case(content, "start_typical")


def edited(name, old, new):
    whole = text(name)
    assert whole.count(old) == 1
    return whole.replace(old, new)


@pytest.mark.parametrize("name, old, new, problem", [
    ("logic_icarus_start_typical.log", "model_faults start_typical in_lock = 0 0 0 0 run = 0 0 0 0\n", "",
     "0 model_faults lines"),
    ("logic_icarus_start_typical.log", "in_lock = 0 0 0 0", "in_lock = 0 0 x 0", "0 model_faults lines"),
    ("logic_icarus_start_typical.log", "model_faults start_typical", "model_faults start_slow", "is for case"),
    ("logic_icarus_planted_headroom.log", "fault start_typical: pump out of compliance at 0.915 V at 83.105 us\n", "",
     "0 fault lines against 1"),
    ("logic_icarus_planted_headroom.log", "in_lock = 0 0 0 2006", "in_lock = 0 0 0 4000", "in lock and 3351"),
    ("logic_icarus_manual_band.log", "WARNING: model/gomlock_model.sv:89: model: vctrl 0.300 V outside", "vctrl",
     "window faults counted and the model's warning missing"),
    ("logic_icarus_manual_band.log", "run = 193 0 0 13", "run = 193 0 0 0",
     "0 compliance faults counted and the model's warning printed"),
    ("logic_icarus_manual_band.log", "model: pump out of compliance", "model: pump too warm", "unread model warning"),
])
def test_fault_lines_missing_garbled_or_disagreeing_fail(name, old, new, problem):
    case = name.removeprefix("logic_icarus_").removesuffix(".log")
    case = "start_typical" if case.startswith("planted") else case
    with pytest.raises(LogicError, match=problem):
        logic.parse_case(edited(name, old, new), case)


# ---------------------------------------------------------------- reset test

def test_reset_clean():
    assert logic.parse_reset(text("logic_reset_clean.log"), 0) == 0


def test_reset_unknown_counted():
    assert logic.parse_reset(text("logic_reset_unknown.log"), 1) == 1


@pytest.mark.parametrize("name, code", [("logic_reset_clean.log", 1), ("logic_reset_unknown.log", 0)])
def test_reset_exit_must_agree(name, code):
    with pytest.raises(LogicError, match="exit"):
        logic.parse_reset(text(name), code)


@pytest.mark.parametrize("content", ["", "unknown_outputs = 0\n", "reset_checks = 0\nunknown_outputs = 0\n",
                                     "reset_checks = 10\nunknown_outputs = x\n"])
def test_reset_missing_or_garbled_fails(content):
    with pytest.raises(LogicError):
        logic.parse_reset(content, 0)


# ---------------------------------------------------------------- figures

def results(flags):
    return [Result(f"case{index}", 5, 0, flag) for index, flag in enumerate(flags)]


@pytest.mark.parametrize("flags", [(1, 0), (0, 1)])
def test_trim_error_flag_worst_of_exhausted_cases(flags):
    cases = [Case("low", [], exhausted=True), Case("high", [], exhausted=True)]
    assert logic.trim_error_flag(results(flags), cases) == 0


def test_trim_error_flag_ignores_other_cases():
    cases = [Case("start", []), Case("low", [], exhausted=True), Case("high", [], exhausted=True)]
    assert logic.trim_error_flag(results((0, 1, 1)), cases) == 1


def test_trim_error_flag_without_exhausted_case_fails():
    with pytest.raises(LogicError, match="exhausted"):
        logic.trim_error_flag(results((1,)), [Case("start", [])])


def test_bench_lists_both_exhausted_cases():
    exhausted = [case.name for case in logic.BENCH_CASES if case.exhausted]
    assert exhausted == ["trim_low", "trim_high"]
    for case in logic.BENCH_CASES:
        for name in case.files:
            assert (CASES / name).exists(), name


def case_files(name):
    case = next(case for case in logic.BENCH_CASES if case.name == name)
    return [logic.characterisation(file) for file in case.files]


def test_stored_trim_has_its_own_27c_point():
    main, *points = case_files("stored_trim")
    assert main["temp"] == 27
    assert sorted(point["temp"] for point in points) == [-40, 27, 125]
    assert next(point for point in points if point["temp"] == 27) == main


def test_typical_cases_use_the_loop_characterisation():
    data = logic.characterisation(logic.LOOP_TYPICAL)
    assert (data["corner"], data["temp"]) == ("typical", 27.0)
    assert (CASES / logic.LOOP_TYPICAL).with_suffix(".txt").exists()
    for name in ("start_typical", "fb_stop_close", "band_above_lock"):
        assert case_files(name)[0] == data


def test_bench_lists_the_acquisition_cases():
    names = [case.name for case in logic.BENCH_CASES]
    for name in ("fb_stop_close", "band_above_lock", "manual_trim_late", "count_read"):
        assert names.count(name) == 1
    assert len(names) == len(set(names))


# ---------------------------------------------------------------- tools

def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(LogicError, match="iverilog is not on PATH"):
        logic.tool("iverilog")


def test_missing_case_file_fails():
    with pytest.raises(LogicError, match="case file"):
        logic.characterisation("logic_no_such_case.json")


def test_no_signoff_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogicError, match="SIGNOFF_DIR"):
        logic.main()
