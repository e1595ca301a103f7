# ------------------------------------------------------------------
# logic.py: logic bench and reset test in Icarus
# ------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from gomlock import rnm

ROOT  = Path(__file__).resolve().parents[3]
CASES = ROOT / "tests" / "cases"

SUMMARY = re.compile(r"^case (\S+) checks = (\d+) failures = (\d+) trim_error = ([01])$")
FAULTS  = re.compile(r"^model_faults (\S+) in_lock = (\d+) (\d+) (\d+) (\d+) run = (\d+) (\d+) (\d+) (\d+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
CHECKED = re.compile(r"^reset_checks = (\d+)$")


class LogicError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    files: list
    exhausted: bool = False


@dataclass
class Result:
    name: str
    checks: int
    failures: int
    trim_error: int
    misses: list = field(default_factory=list)
    in_lock_faults: int = 0
    other_faults: int = 0


# Typical cases run on the loop bench's characterisation at 27 C. stored_trim
# lists it again among its temperature points, between the -40 and 125 C
# examples, so that its trim is taken at that point and not interpolated.
LOOP_TYPICAL = "logic_loop_typical_690447b.json"

BENCH_CASES = [
    Case("start_typical",    [LOOP_TYPICAL]),
    Case("start_slow",       ["logic_slow.json"]),
    Case("start_fast",       ["logic_fast.json"]),
    Case("trim_low",         ["logic_trim_fast.json"], exhausted=True),
    Case("trim_high",        ["logic_trim_slow.json"], exhausted=True),
    Case("ring_off_code",    ["logic_ring_off_code.json"]),
    Case("band_off_step",    ["logic_band_off_step.json"]),
    Case("fb_stop_trim",     [LOOP_TYPICAL]),
    Case("fb_stop_locked",   [LOOP_TYPICAL]),
    Case("drift",            [LOOP_TYPICAL]),
    Case("div5",             ["logic_div5.json"]),
    Case("stored_trim",      [LOOP_TYPICAL, "logic_typical_cold.json", LOOP_TYPICAL, "logic_typical_hot.json"]),
    Case("manual_band",      [LOOP_TYPICAL]),
    Case("manual_both",      [LOOP_TYPICAL]),
    Case("lol_clear",        [LOOP_TYPICAL]),
    Case("manual_trim_late", [LOOP_TYPICAL]),
    Case("count_read",       [LOOP_TYPICAL]),
    Case("fb_stop_close",    [LOOP_TYPICAL]),
    Case("band_above_lock",  [LOOP_TYPICAL]),
]


# ---------------------------------------------------------------- output parsing

def parse_case(text, name):
    """Checks, failures and final trim_error of one bench run, from its printed lines. A model fault
    in the case's lock stretch, a reached simulated-time bound and an error line each add a miss."""
    lines = text.splitlines()
    summaries = [SUMMARY.match(line) for line in lines]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1:
        raise LogicError(f"case {name}: {len(summaries)} summary lines, one expected")
    summary = summaries[0]
    if summary.group(1) != name:
        raise LogicError(f"case {name}: summary is for case {summary.group(1)}")
    checks, failures, trim_error = (int(summary.group(index)) for index in (2, 3, 4))
    if checks < 1:
        raise LogicError(f"case {name}: no checks ran")

    misses = [line for line in lines if line.startswith(f"fail {name}:")]
    if len(misses) != failures or failures > checks:
        raise LogicError(f"case {name}: {len(misses)} failure lines against {failures} counted in {checks} checks")

    in_lock, run = model_faults(lines, name)
    faults = [line for line in lines if line.startswith(f"fault {name}:")]
    kinds = [kind for kind, count in in_lock.items() if count]
    if len(faults) != len(kinds):
        raise LogicError(f"case {name}: {len(faults)} fault lines against {len(kinds)} kinds of fault in lock")

    bounds = [line for line in lines if line.startswith(f"bound {name}:")]
    errors = [line for line in lines if line.startswith("ERROR")]
    extra = faults + bounds + errors
    return Result(name, checks, failures + len(extra), trim_error, misses + extra,
                  sum(in_lock.values()), sum(run.values()) - sum(in_lock.values()))


def model_faults(lines, name):
    """The model's fault counters in the case's lock stretch and over the whole run, the latter
    checked against the model's own warnings."""
    found = [FAULTS.match(line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise LogicError(f"case {name}: {len(found)} model_faults lines, one expected")
    if found[0].group(1) != name:
        raise LogicError(f"case {name}: model_faults line is for case {found[0].group(1)}")
    counts = [int(found[0].group(index)) for index in range(2, 10)]
    in_lock = dict(zip(rnm.FAULT_KINDS, counts[:4]))
    run = dict(zip(rnm.FAULT_KINDS, counts[4:]))
    try:
        warned = rnm.warned(lines)
    except rnm.ModelError as problem:
        raise LogicError(f"case {name}: {problem}") from None
    for kind in rnm.FAULT_KINDS:
        if in_lock[kind] > run[kind]:
            raise LogicError(f"case {name}: {in_lock[kind]} {kind} faults in lock and {run[kind]} in the run")
        if (run[kind] > 0) != (kind in warned):
            raise LogicError(f"case {name}: {run[kind]} {kind} faults counted and the model's warning "
                             f"{'missing' if run[kind] else 'printed'}")
    return in_lock, run


def parse_reset(text, returncode):
    """Unknown outputs after reset. The test stops with a fatal exactly when some are unknown."""
    lines = text.splitlines()
    counts = [UNKNOWN.match(line) for line in lines]
    counts = [match for match in counts if match]
    checked = [CHECKED.match(line) for line in lines]
    checked = [match for match in checked if match]
    if len(counts) != 1 or len(checked) != 1:
        raise LogicError("reset test: unknown_outputs or reset_checks missing or repeated")
    if int(checked[0].group(1)) < 1:
        raise LogicError("reset test: no checks ran")
    unknown = int(counts[0].group(1))
    if (unknown == 0) != (returncode == 0):
        raise LogicError(f"reset test: exit {returncode} with {unknown} unknown outputs")
    return unknown


def trim_error_flag(results, cases):
    """1 only when every case with the trim exhausted ends with trim_error set."""
    flags = [result.trim_error for result, case in zip(results, cases) if case.exhausted]
    if not flags:
        raise LogicError("no case with the trim exhausted was run")
    return min(flags)


# ---------------------------------------------------------------- tools

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def compile_top(top, sources, image, folder):
    done = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed on {top}; see {folder / (top + '.compile.log')}")


def simulate(image, plusargs, folder, name):
    """One run; the bench ends itself at its own simulated-time bound at the latest."""
    done = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    return text, done.returncode


def sources(root):
    rtl = sorted((root / "rtl").glob("*.sv"))
    model = [root / "model" / name for name in rnm.BLOCKS]
    missing = [str(path) for path in model if not path.exists()]
    if not rtl or missing:
        raise LogicError(f"sources missing: {', '.join(missing) or 'rtl/*.sv'}")
    return rtl, model


def characterisation(name):
    path = CASES / name
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise LogicError(f"case file {path}: {problem}") from None


# ---------------------------------------------------------------- runs

def case_data(case):
    """The case's characterisations, each checked for what the model's temperature points need,
    the prescaler's lock edges among them, also in a file that only supplies the corner."""
    files = [characterisation(name) for name in case.files]
    for name, data in zip(case.files, files):
        try:
            rnm.check_point(data)
        except rnm.ModelError as problem:
            raise LogicError(f"case {case.name}, {name}: {problem}") from None
    return files


def compile_bench(folder, root=ROOT):
    rtl, model = sources(root)
    image = folder / "gomlock_tb.vvp"
    compile_top("gomlock_tb", model + rtl + [root / "tb" / "gomlock_tb.sv"], image, folder)
    return image


def run_case(image, folder, name, params):
    text, returncode = simulate(image, [f"+params={params}", f"+case={name}"], folder, name)
    if returncode != 0:
        raise LogicError(f"case {name}: vvp exit {returncode}; see {folder / (name + '.log')}")
    return parse_case(text, name)


def run_bench(folder, cases=BENCH_CASES):
    loaded = [case_data(case) for case in cases]
    image = compile_bench(folder)

    results = []
    for case, (main, *others) in zip(cases, loaded):
        try:
            params = rnm.write_params(folder / f"{case.name}.params", main, others)
        except rnm.ModelError as problem:
            raise LogicError(f"case {case.name}: {problem}") from None
        results.append(run_case(image, folder, case.name, params))
    return results


def run_reset(folder):
    rtl, _ = sources(ROOT)
    image = folder / "gomlock_reset_tb.vvp"
    compile_top("gomlock_reset_tb", rtl + [ROOT / "tb" / "gomlock_reset_tb.sv"], image, folder)
    text, returncode = simulate(image, [], folder, "reset")
    return parse_reset(text, returncode)


# ---------------------------------------------------------------- main

def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("SIGNOFF_DIR is not set: run the bench through 'signoff sim'")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    unknown = run_reset(folder)
    results = run_bench(folder)

    for result in results:
        for miss in result.misses:
            print(miss, file=sys.stderr)
    failed = [result.name for result in results if result.failures]
    if failed:
        print(f"cases with misses: {', '.join(failed)}", file=sys.stderr)

    children = os.times()
    print(f"failures = {sum(result.failures for result in results)}")
    print(f"model_faults_in_lock = {sum(result.in_lock_faults for result in results)}")
    print(f"model_faults_outside = {sum(result.other_faults for result in results)}")
    print(f"trim_error_flag = {trim_error_flag(results, BENCH_CASES)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(results)}")
    print(f"failed_cases = {len(failed)}")
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)
