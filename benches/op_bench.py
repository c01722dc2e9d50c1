#!/usr/bin/env python3
"""Whole-top operating point with reset codes: supply currents and power."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/op.sp"
FIGURES = ("idda_ma", "iddd_ma")


class BenchError(Exception):
    pass


def write_deck(folder, header, netlist):
    text = TEMPLATE.read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@TOP@", ROOT / "spice/subfracsyn.sp")):
        if key not in text:
            raise BenchError(f"{TEMPLATE.name} has no {key}")
        text = text.replace(key, str(value))
    path = Path(folder) / "op.sp"
    path.write_text(text)
    return path


def read_figures(log_text):
    """Values printed as 'name = number'; a missing or non-finite one fails."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is {found[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        values[name] = value
    return values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "op.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error\b|simulation\(s\) aborted", log, re.M | re.I):
        raise BenchError(f"ngspice failed at the operating point, see {folder / 'op.log'}")
    values = read_figures(log)
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    power = values["idda_ma"] * vdd + values["iddd_ma"] * vddd
    print(f"# operating point of spice/subfracsyn.sp with reset codes at {os.environ.get('SIGNOFF_CORNER', '?')}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"op bench failed: {error}", file=sys.stderr)
        sys.exit(1)
