# ------------------------------------------------------------------
# test_logic.py: logic bench output parsing and figures
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from gomlock.benches import logic
from gomlock.benches.logic import Case, LogicError, Result

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- bench runs

def test_passing_case():
    result = logic.parse_case(text("logic_case_pass.log"), "start_typical")
    assert (result.checks, result.failures, result.trim_error) == (15, 0, 0)
    assert result.misses == []


def test_misses_are_counted_and_listed():
    result = logic.parse_case(text("logic_case_misses.log"), "start_fast")
    assert result.failures == 3
    assert result.misses[2].endswith("band 7, nearest 2 at 90.045 us")


def test_trim_error_read_from_summary():
    assert logic.parse_case(text("logic_case_exhausted.log"), "trim_low").trim_error == 1


def test_model_assertion_error_is_a_miss():
    result = logic.parse_case(text("logic_case_assertion.log"), "drift")
    assert result.failures == 1
    assert result.misses[0].startswith("ERROR")


def test_summary_of_another_case_fails():
    with pytest.raises(LogicError, match="summary is for case start_typical"):
        logic.parse_case(text("logic_case_pass.log"), "start_slow")


def test_failure_lines_must_match_count():
    with pytest.raises(LogicError, match="failure lines"):
        logic.parse_case(text("logic_case_miscounted.log"), "lol_clear")


@pytest.mark.parametrize("content", ["", text("logic_case_cut.log"),
                                     text("logic_case_pass.log") * 2])
def test_missing_cut_or_repeated_summary_fails(content):
    with pytest.raises(LogicError, match="summary lines"):
        logic.parse_case(content, "div5")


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
