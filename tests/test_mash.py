import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_mash_bench(tmp_path):
    image = tmp_path / "sfs_mash_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image),
         str(ROOT / "rtl/sfs_mash.sv"), str(ROOT / "tests/sfs_mash_tb.sv")],
        check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    summary = re.search(r"MASH_TB checks (\d+) errors (\d+)", run.stdout)
    assert summary, run.stdout[-2000:]
    checks, errors = int(summary.group(1)), int(summary.group(2))
    assert errors == 0, run.stdout
    assert checks >= 30
