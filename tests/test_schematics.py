import filecmp
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNS = [["bgr.py"], ["pfd.py"], ["cpf.py"], ["vco.py"], ["div.py", "div.sch"], ["obuf.py", "obuf.sch"]]


@pytest.fixture(scope="module")
def redrawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("redraw") / "xschem"
    shutil.copytree(ROOT / "xschem", folder)
    for path in list(folder.glob("*.sch")) + list(folder.glob("*.sym")):
        path.unlink()
    for script, *args in RUNS:
        subprocess.run([sys.executable, str(folder / "draw" / script), *args], cwd=folder, check=True,
                       capture_output=True)
    return folder


def test_every_schematic_is_drawn_by_its_script(redrawn):
    committed = sorted(p.name for p in (ROOT / "xschem").glob("*.s[cy][hm]"))
    assert committed == sorted(p.name for p in redrawn.glob("*.s[cy][hm]"))


@pytest.mark.parametrize("name", sorted(p.name for p in (ROOT / "xschem").glob("*.s[cy][hm]")))
def test_committed_schematic_is_current(redrawn, name):
    assert filecmp.cmp(ROOT / "xschem" / name, redrawn / name, shallow=False)
