# ------------------------------------------------------------------
# crossings.py: shortest block benches at corner crossings
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from gomlock import ngspice

# name: fet corner, resistor and capacitor corner, supply, temperature
CROSSINGS = {
    "slow_cold":       ("ss", "high", 1.71, -40),
    "fast_hot_low":    ("ff", "low",  1.71, 125),
    "slow_fets_low_rc": ("ss", "low",  1.71, 125),
    "fast_fets_high_rc": ("ff", "high", 1.89, -40),
}

DECKS = ["bias", "pfd", "cp", "mmd", "div2"]
COMMANDS = {"vco": "gomlock.benches.vco", "prescaler": "gomlock.benches.prescaler"}

# drawn blocks run from their extraction (signoff extract signoff/prescaler.toml prescaler)
EXTRACTED = {"prescaler": "build/extracted/prescaler.spice"}
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")


# ---------------------------------------------------------------- model header

def header(pdk, fets, rescap, vdd, temp):
    combined = Path(pdk) / "sky130A/libs.tech/combined"
    lines = ["* crossing models, written by python/gomlock/crossings.py",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"continuous/parameters_fet_{fets}.spice", f"continuous/parameters_res_{rescap}.spice",
                 f"continuous/parameters_cap_{rescap}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{fets}.spice", f"corners/{fets}/specialized_cells.spice",
                 f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"):
        lines.append(f".include {combined / name}")
    lines.append(f".include {Path(pdk) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs

def plain_deck(root, folder, name):
    """A copy of benches/NAME.sp on the crossing's models, supply and temperature."""
    text = (root / "benches" / f"{name}.sp").read_text()
    text, kits = re.subn(r"(?m)^\.include build/kit/tt\.spice$", f".include {folder / 'models.spice'}", text)
    text, temps = re.subn(r"(?m)^\.temp .*$", "", text)
    text, supplies = re.subn(r"(?m)^\.param vdd\s*=\s*1\.8\s*$", "", text)
    if (kits, temps, supplies) != (1, 1, 1):
        raise RuntimeError(f"benches/{name}.sp: expected one kit include, .temp and vdd line")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=root, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def cell_netlist(root, cell):
    path = root / EXTRACTED.get(cell, f"build/netlist/{cell}.spice")
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make crossings writes it")
    return path


def command_bench(root, folder, name, crossing):
    fets, _, vdd, temp = CROSSINGS[crossing]
    netlist = folder / "cells.spice"
    netlist.write_text("".join(cell_netlist(root, cell).read_text()
                               for cell in sorted(p.stem for p in (root / "build/netlist").glob("*.spice"))))
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    environment = os.environ | {"SIGNOFF_HEADER": str(folder / "models.spice"), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_DIR": str(run_folder), "SIGNOFF_CORNER": crossing,
                                "SIGNOFF_PROCESS": fets, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
                                "PYTHONPATH": str(root / "python")}
    done = subprocess.run([sys.executable, "-m", COMMANDS[name]], cwd=root, env=environment,
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def main():
    parser = argparse.ArgumentParser(description="block benches at corner crossings")
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=DECKS + sorted(COMMANDS))
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()

    root = Path.cwd()
    fets, rescap, vdd, temp = CROSSINGS[args.crossing]
    folder = (root / args.out / args.crossing).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(header(os.environ["PDK_ROOT"], fets, rescap, vdd, temp))

    ngspice.write_init(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    failed = 0
    for name in args.bench or DECKS + sorted(COMMANDS):
        code, log = (command_bench(root, folder, name, args.crossing) if name in COMMANDS
                     else plain_deck(root, folder, name))
        (folder / f"{name}.log").write_text(log)
        # measures repeated once a cycle are traces, not figures
        found = FIGURE.findall(log)
        counts = {key: sum(1 for other, _ in found if other == key) for key, _ in found}
        figures = [(key, value) for key, value in found if counts[key] == 1]
        state = "ran" if code == 0 else f"FAILED (exit {code})"
        print(f"{args.crossing} {name}: {state}")
        for key, value in figures:
            print(f"  {key} = {value}")
        failed += code != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
