import os
import shutil
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_deck(name, folder):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", os.path.join(CASES, name)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


# The kit's svaricap stops every transient above 50 C, so the ss corner at 125 C can't run with it,
# and the vco uses inversion-mode sg13_hv_pmos varactors instead. This pair keeps the fault in view:
# the day the hot deck runs, kit/svaricap can close.

def test_svaricap_tank_runs_at_room(tmp_path):
    code, log = run_deck("svaricap_room.sp", tmp_path)
    assert code == 0, log[-2000:]
    assert "Timestep too small" not in log


def test_svaricap_tank_stops_when_hot(tmp_path):
    code, log = run_deck("svaricap_hot.sp", tmp_path)
    assert code != 0
    assert "Timestep too small" in log
