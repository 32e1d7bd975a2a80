import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import reduce  # noqa: E402

SCHEMATIC = """.subckt cell vdd vss in out
XP0 out out vdd vdd sg13_hv_pmos w=4u l=8u ; one device, drawn as two fingers
XA a in vss vss sg13_hv_nmos w=6u l=3u
XB a in vss vss sg13_hv_nmos w=6u l=3u
XN out a vss vss sg13_hv_nmos w=1u l=1u
.ends cell
"""

EXTRACTED = """* cell, extracted
.subckt cell vdd vss in out
X0 out out vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
X1 out out vdd vdd sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
X2 a in vss vss sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=6u l=3u pre_layout=0
X3 a in vss vss sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=6u l=3u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=6u l=3u pre_layout=0
X5 out a vss vss sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=1u pre_layout=0
C0 out vss 10f
C1 a in 0.1f
.ends cell
"""


@pytest.fixture
def reduced(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "cell.spice").write_text(SCHEMATIC)
    (tmp_path / "cell.spice").write_text(EXTRACTED)
    monkeypatch.setattr(reduce, "ROOT", tmp_path)
    reduce.reduce("cell", tmp_path / "cell.spice", tmp_path / "out.spice")
    return [line.split() for line in (tmp_path / "out.spice").read_text().splitlines() if line.startswith("X")]


def test_fingers_of_one_device_are_joined_and_named(reduced):
    pmos = [words for words in reduced if "sg13_hv_pmos" in words]
    assert len(pmos) == 1
    assert pmos[0][0] == "XP0"
    assert "w=4u" in pmos[0]


def test_units_of_the_schematic_stay_units(reduced):
    units = [words for words in reduced if words[1:4] == ["a", "in", "vss"]]
    assert len(units) == 2
    assert all("w=6u" in words for words in units)
    # two twins of one key: neither is named after the schematic
    assert {words[0] for words in units} == {"X2", "X3"}


def test_dummies_dropped_and_single_devices_named(reduced):
    assert not any(words[1:5] == ["vss"] * 4 for words in reduced)
    assert ["XN", "out", "a", "vss", "vss"] in [words[:5] for words in reduced]
