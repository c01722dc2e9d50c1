import pytest

from scripts import pump_breakdown

NETLISTS = {
    "bgr": ["XMB1 a b VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1", "XR1 a b VSS rppd w=0.5e-6 l=10e-6 m=1 b=0"],
    "pfd": ["XNU1 up ref VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1"],
    "cpf": ["XDU1n DU_i up VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1",
            "XMNIO cm up_n sn_i VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1",
            "XC1 cm vtune cap_cmim w=121.05e-6 l=121.05e-6 m=1"],
}


@pytest.fixture
def tree(tmp_path, monkeypatch):
    folder = tmp_path / "build/netlist"
    folder.mkdir(parents=True)
    for cell, lines in NETLISTS.items():
        (folder / f"{cell}.spice").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(pump_breakdown, "ROOT", tmp_path)
    return tmp_path


def frozen(text):
    """Instance names that carry mm_ok=0."""
    return {line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")}


# GROUPS

def test_pfd_group_keeps_only_pfd_mismatch(tree):
    assert frozen(pump_breakdown.cells("pfd")) == {"XMB1", "XDU1n", "XMNIO"}


def test_drivers_and_pump_split_cpf(tree):
    assert frozen(pump_breakdown.cells("drivers")) == {"XMB1", "XNU1", "XMNIO"}
    assert frozen(pump_breakdown.cells("pump")) == {"XMB1", "XNU1", "XDU1n"}


def test_none_freezes_every_mos_and_no_passive(tree):
    text = pump_breakdown.cells("none")
    assert frozen(text) == {"XMB1", "XNU1", "XDU1n", "XMNIO"}
    assert "XR1 a b VSS rppd w=0.5e-6 l=10e-6 m=1 b=0\n" in text
    assert "XC1 cm vtune cap_cmim w=121.05e-6 l=121.05e-6 m=1\n" in text


# BAD INPUT

def test_unknown_group_fails(tree):
    with pytest.raises(KeyError):
        pump_breakdown.cells("opamp")


def test_missing_netlist_fails(tree):
    (tree / "build/netlist/cpf.spice").unlink()
    with pytest.raises(FileNotFoundError):
        pump_breakdown.cells("pump")
