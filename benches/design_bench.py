"""Runs a design testbench of one block at one kit corner, outside the sign-off.

Usage: python3 benches/design_bench.py DECK NAME PROCESS VDD TEMP [RES_CAP] [--post "BENCH OPTIONS"]
RES_CAP is nominal (default), high or low. The deck includes corner.spice and cells.spice, which
are written into its run folder build/design/DECK/NAME. Each --post runs the measurement BENCH of
lpf3.post on DECK.raw in that folder.
"""

import argparse
import os
import shlex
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
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("deck")
    parser.add_argument("name")
    parser.add_argument("process", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("vdd", type=float)
    parser.add_argument("temp", type=float)
    parser.add_argument("rescap", nargs="?", default="nominal", choices=tuple(RESCAP))
    parser.add_argument("--post", action="append", default=[])
    options = parser.parse_args(argv)

    deck = Path(options.deck).stem
    folder = ROOT / "build" / "design" / deck / options.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(
        corner_header(options.process, options.vdd, options.temp, options.rescap))
    (folder / "cells.spice").write_text(
        "".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    shutil.copy(ROOT / options.deck, folder / f"{deck}.sp")

    run = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        sys.exit(f"design_bench: ngspice failed on {deck} at {options.name}, see {folder / 'run.log'}")
    for line in run.stdout.splitlines():
        if "=" in line and not line.startswith(("Doing", "Using", "No. of", "Reference")):
            print(f"{options.name}: {line.strip()}")

    for bench in options.post:
        words = shlex.split(bench)
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), *words,
                               "--raw", str(folder / f"{deck}.raw")], capture_output=True, text=True)
        if post.returncode != 0:
            sys.exit(f"design_bench: {post.stderr.strip()}")
        for line in post.stdout.splitlines():
            print(f"{options.name}: {line}")


if __name__ == "__main__":
    main(sys.argv[1:])
