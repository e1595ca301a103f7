#!/usr/bin/env python3
# ------------------------------------------------------------------
# write_logic_edges.py: prescaler lock edges into the logic cases
# ------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from gomlock import prescaler_range  # noqa: E402

CASES  = Path(__file__).resolve().parent
LIMITS = ROOT / "signoff" / "gomlock.limits.toml"
CELLS  = ("prescaler", "mmd", "bias")

# The same start-up settings as the signoff runs, so that the netlists parse alike
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

WRITTEN_BY = ("psc_lock_low_hz and psc_lock_high_hz written by tests/cases/write_logic_edges.py: "
              "prescaler_range.lock_range on the schematic at the case's corner, temperature and trim code")


# ---------------------------------------------------------------- corners

def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, temp):
    """Kit models of the corner's process, resistor and capacitor corners, and the standard cells."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    combined = kit / "libs.tech" / "combined"
    process = corner["process"]
    rescap = corner.get("res", "typical")
    if corner.get("cap", rescap) != rescap:
        raise SystemExit(f"corner {corner['name']}: resistor and capacitor corners differ")
    parameters = "nom" if rescap == "typical" else rescap
    lines = [f"* {corner['name']} models at {temp:g} C, written by tests/cases/write_logic_edges.py",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
                 f"continuous/parameters_cap_{parameters}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"):
        lines.append(f".include {combined / name}")
    lines.append(f".include {kit / 'libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}")
    lines += [f".temp {temp:g}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def context(corner, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(header(corner, temp))
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.exists()]
    if missing:
        raise SystemExit(f"netlists missing ({', '.join(missing)}): run make netlists")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in netlists))
    return {"header": folder / "models.spice", "netlist": folder / "cells.spice", "folder": folder,
            "corner": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
            "temp": float(temp), "root": ROOT}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description="measure the prescaler's lock edges for each logic case file")
    parser.add_argument("--out", required=True, help="run folder for the decks and logs")
    parser.add_argument("cases", nargs="*", help="case files (default: every tests/cases/logic_*.json)")
    args = parser.parse_args()

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(out)

    known = corners()
    paths = [Path(path) for path in args.cases] or sorted(CASES.glob("logic_*.json"))
    cases = {path: json.loads(path.read_text()) for path in paths}

    # one measurement for each corner, temperature and trim code, and its files written at once
    edges = {}
    for path, case in cases.items():
        key = (case["corner"], float(case["temp"]), int(case["trim_code"]))
        if key not in edges:
            corner = known[case["corner"]]
            if (corner["process"], float(corner["vdd"])) != (case["process"], float(case["vdd"])):
                raise SystemExit(f"{path.name}: process and supply differ from the {case['corner']} corner")
            name, temp, code = key
            started = cpu_seconds()
            folder = out / f"{name}_{prescaler_range.label(temp)}_code{code}"
            edges[key] = prescaler_range.lock_range(context(corner, temp, folder), code, temp)
            low, high = edges[key]
            print(f"{name} {temp:g} C code {code}: lock {low / 1e9:.4f} to {high / 1e9:.4f} GHz, "
                  f"cpu_s = {cpu_seconds() - started:.1f}", flush=True)

        low, high = edges[key]
        case.update({"psc_lock_low_hz": round(low), "psc_lock_high_hz": round(high),
                     "psc_lock_code": int(case["trim_code"]), "psc_lock_source": WRITTEN_BY})
        path.write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {path.name}", flush=True)


if __name__ == "__main__":
    main()
