"""Static phase error of the pump bench with the kit's mismatch switched on in one group of devices at a time."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts.measure import MeasureError, load_wrdata  # noqa: E402
from scripts.pump_measure import OFFSETS, WAVEFORMS, measure  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ("bgr", "pfd", "cpf")

# The tt corner of the sign-off configuration.
CORNER = {"process": "tt", "vdd": 3.3, "vddd": 1.2, "temp": 27}

# MOS instances by group. The pump drivers are the LV inverters of cpf named D*,
# every other MOS of cpf counts as pump (sources, switches, servo, opamp, bias).
GROUPS = {
    "none": lambda cell, name: False,
    "pfd": lambda cell, name: cell == "pfd",
    "drivers": lambda cell, name: cell == "cpf" and name.startswith("XD"),
    "pump": lambda cell, name: cell == "cpf" and not name.startswith("XD"),
    "bgr": lambda cell, name: cell == "bgr",
    "all": lambda cell, name: cell in ("pfd", "cpf", "bgr"),
}

MOS = re.compile(r"^(X\S+)\s.*\bsg13_(lv|hv)_(n|p)mos\b", re.I)


# DECK

def cells(group):
    """The three netlists, with mismatch turned off (mm_ok=0) on every MOS outside the group."""
    keep = GROUPS[group]
    lines = []
    for cell in CELLS:
        for line in (ROOT / f"build/netlist/{cell}.spice").read_text().splitlines():
            found = MOS.match(line)
            if found and not keep(cell, found.group(1)):
                line += " mm_ok=0"
            lines.append(line)
    return "\n".join(lines) + "\n"


def header(seed):
    """Kit sections of tt. MOS models take their mismatch sections, the rest stays typical."""
    process = CORNER["process"]
    mos = f"mos_{process}_mismatch" if seed else f"mos_{process}"
    return "\n".join([
        "* pump bench, mismatch in one group of devices",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={seed}" if seed else "",
        f".temp {CORNER['temp']}",
        f".param vdd={CORNER['vdd']}",
        f".param vddd={CORNER['vddd']}",
        f'.include "{ROOT}/spice/coil.sp"',
        ".include cells.spice",
    ]) + "\n"


def write_run(folder, group, seed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells(group))
    # The bench's own bias diodes stay typical in every group.
    body = []
    for line in (ROOT / "benches/pump.sp").read_text().splitlines()[1:]:
        body.append(line + " mm_ok=0" if MOS.match(line) else line)
    (folder / "run.sp").write_text(header(seed) + "\n".join(body) + "\n")
    init = (PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")


# RUN

def run(folder):
    """One ngspice run and its figures; a run that fails gives None and says why."""
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=environment)
    if code:
        return None, f"ngspice exited with {code}"
    try:
        return measure(load_wrdata(str(folder / WAVEFORMS)), {}, OFFSETS), ""
    except MeasureError as error:
        return None, str(error)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--groups", default="none,pfd,drivers,pump")
    parser.add_argument("--samples", type=int, default=3)
    parser.add_argument("--seed", type=int, default=1, help="first seed; samples take seed, seed+1, ...")
    parser.add_argument("--dir", default=str(ROOT / "build/pump_breakdown"))
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        print("pump_breakdown: ngspice not found", file=sys.stderr)
        return 1

    failed = 0
    table = []
    for group in args.groups.split(","):
        if group not in GROUPS:
            print(f"pump_breakdown: unknown group {group}", file=sys.stderr)
            return 1
        seeds = [0] if group == "none" else range(args.seed, args.seed + args.samples)
        values = []
        for seed in seeds:
            folder = Path(args.dir) / f"{group}_seed{seed}"
            write_run(folder, group, seed)
            figures, why = run(folder)
            if figures is None:
                failed += 1
                print(f"{group} seed {seed}: failed, {why}", flush=True)
                continue
            values.append(figures["spe_ps"])
            print(f"{group} seed {seed}: spe_ps = {figures['spe_ps']:.2f}", flush=True)
        table.append((group, values))

    # SUMMARY
    print("\n| Mismatch in | Runs | spe_ps | Mean | Sigma |\n|---|---|---|---|---|")
    for group, values in table:
        shown = ", ".join(f"{value:.1f}" for value in values)
        mean = f"{np.mean(values):.1f}" if values else ""
        sigma = f"{np.std(values, ddof=1):.1f}" if len(values) > 1 else ""
        print(f"| {group} | {len(values)} | {shown} | {mean} | {sigma} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
