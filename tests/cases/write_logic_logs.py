#!/usr/bin/env python3
# ------------------------------------------------------------------
# write_logic_logs.py: logic bench logs from real Icarus runs
# ------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from gomlock import rnm  # noqa: E402
from gomlock.benches import logic  # noqa: E402

CASES = Path(__file__).resolve().parent

# ---------------------------------------------------------------- runs
# Each log is named logic_icarus_NAME.log. The planted ones change a copy of the parameter file
# or of the testbench in a temporary folder, never the project's own files.
#   name                 case           case file            planted change
RUNS = [
    ("start_typical",    "start_typical", "logic_typical.json", None),
    ("trim_low",         "trim_low",      "logic_trim_fast.json", None),
    ("manual_band",      "manual_band",   "logic_typical.json", None),
    ("planted_edges",    "start_typical", "logic_typical.json", ("params", "psc_lock_low_0", "2.2e9",
                                                                  "psc_lock_high_0", "2.37e9")),
    ("planted_headroom", "start_typical", "logic_typical.json", ("params", "pump_headroom_v", "0.9")),
    ("planted_bound",    "start_typical", "logic_typical.json", ("bench", "BOUND_US    = 1500.0",
                                                                  "BOUND_US    = 50.0")),
]


def planted_params(text, change):
    """The parameter file with each named value replaced."""
    lines = text.splitlines()
    for name, value in zip(change[1::2], change[2::2]):
        found = [index for index, line in enumerate(lines) if line.split()[0] == name]
        if len(found) != 1:
            raise SystemExit(f"parameter {name} not found once")
        lines[found[0]] = f"{name} {value}"
    return "\n".join(lines) + "\n"


def compile_copy(root):
    """The bench compiled from the copy with relative paths, so that the logs name no folder."""
    sources = [f"model/{name}" for name in rnm.BLOCKS]
    sources += sorted(f"rtl/{path.name}" for path in (root / "rtl").glob("*.sv"))
    sources.append("tb/gomlock_tb.sv")
    done = subprocess.run(["iverilog", "-g2012", "-s", "gomlock_tb", "-o", "gomlock_tb.vvp", *sources],
                          cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed: {done.stdout}{done.stderr}")
    return root / "gomlock_tb.vvp"


def copy_sources(root):
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / folder, root / folder)


# ---------------------------------------------------------------- main

def main():
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        plain = scratch / "plain"
        copy_sources(plain)
        image = compile_copy(plain)

        for name, case, case_file, change in RUNS:
            folder, run_image = plain, image
            if change and change[0] == "bench":
                folder = scratch / name
                copy_sources(folder)
                bench = folder / "tb" / "gomlock_tb.sv"
                text = bench.read_text()
                if text.count(change[1]) != 1:
                    raise SystemExit(f"{change[1]} not found once in the testbench")
                bench.write_text(text.replace(change[1], change[2]))
                run_image = compile_copy(folder)

            data = json.loads((CASES / case_file).read_text())
            params = rnm.params_text(data)
            if change and change[0] == "params":
                params = planted_params(params, change)
            (folder / f"{name}.params").write_text(params)

            done = subprocess.run(["vvp", "-n", str(run_image), f"+params={name}.params", f"+case={case}"],
                                  cwd=folder, capture_output=True, text=True)
            (CASES / f"logic_icarus_{name}.log").write_text(done.stdout + done.stderr)
            print(f"wrote logic_icarus_{name}.log (exit {done.returncode})", flush=True)


if __name__ == "__main__":
    main()
