"""Runs the bias core testbench (benches/startup_core.sp) at one kit corner.

Usage: python3 benches/core_bench.py NAME PROCESS VDD TEMP [RES_CAP]
RES_CAP is nominal (default), high or low. The run folder is build/core/NAME.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
RESCAP = {"nominal": ("nom", "nom", "res_typical__cap_typical"),
          "high": ("high", "high", "res_high__cap_high"),
          "low": ("low", "low", "res_low__cap_low")}


def corner_header(process, vdd, temp, rescap):
    res, cap, table = RESCAP[rescap]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{table}.spice", f"rescap/{table}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__)
    name, process, vdd, temp = argv[:4]
    rescap = argv[4] if len(argv) == 5 else "nominal"
    if rescap not in RESCAP or process not in ("tt", "ss", "ff", "sf", "fs"):
        sys.exit(__doc__)

    folder = ROOT / "build" / "core" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corner_header(process, float(vdd), float(temp), rescap))
    (folder / "cells.spice").write_text(
        "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("control", "bias_core")))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    shutil.copy(ROOT / "benches" / "startup_core.sp", folder)

    run = subprocess.run(["ngspice", "-b", "startup_core.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stdout.lower():
        sys.exit(f"core_bench: ngspice failed at {name}, see {folder / 'run.log'}")
    for line in run.stdout.splitlines():
        if "=" in line and not line.startswith(("Doing", "Using", "No. of", "Reference")):
            print(f"{name}: {line.strip()}")


if __name__ == "__main__":
    main(sys.argv[1:])
