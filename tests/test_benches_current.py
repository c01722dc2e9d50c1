import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_pfd_benches_are_written_by_their_script(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches/gen/pfd_benches.py"), str(tmp_path)], check=True,
                   capture_output=True)
    for name in ("pfd.sp", "pfd_slip.sp"):
        assert filecmp.cmp(ROOT / "benches" / name, tmp_path / name, shallow=False), name


def test_div_bench_is_written_by_its_script(tmp_path):
    netlist = ROOT / "build/netlist/div.spice"
    if not netlist.exists():
        pytest.fail("build/netlist/div.spice is missing: run make netlist first")
    subprocess.run([sys.executable, str(ROOT / "benches/gen/div_bench.py"), str(netlist),
                    str(ROOT / "benches/gen/div_template.sp"), str(tmp_path / "div.sp")], check=True,
                   capture_output=True)
    assert filecmp.cmp(ROOT / "benches/div.sp", tmp_path / "div.sp", shallow=False)
