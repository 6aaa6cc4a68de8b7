"""Merging an extracted netlist's parallel fingers as the schematic's instances are."""

import pytest

from quoterm import fingers

EXTRACTED = """.subckt cell a b vdd vss
X1 a g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u pre_layout=0
X2 vss g a vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.5u pre_layout=0
C1 a vss 2f
X3 a g vss vss sg13_lv_nmos ad=1p pd=2u
+ as=3p ps=4u w=5u l=0.5u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u pre_layout=0
X5 a b vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X6 a b vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X7 b g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=1u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u pre_layout=0
.ends cell
"""

SCHEMATIC = """* cell
.subckt cell a b vdd vss
XA1 a g vss vss sg13_lv_nmos w=15u l=0.5u ng=3 ; three fingers
XA2 vss g a vss sg13_lv_nmos w=5u l=0.5u ng=1
XRF a b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XP b g vdd vdd sg13_lv_pmos w=2u l=1u ng=1
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def merged():
    return fingers.merge(EXTRACTED, fingers.schematic_instances(SCHEMATIC, "cell"))


def test_fingers_merge_as_the_schematic_instances():
    text, count, written = merged()
    assert (count, written) == (7, 4)
    found = devices(text)
    # the four fingers on a, g, vss split as XA1 (3) and XA2 (1), named after them
    nets, params = found["XA1"]
    assert nets == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "3"
    assert fingers.number(params["w"]) == pytest.approx(15e-6)
    # X2 is written source first, so its areas come in swapped
    assert fingers.number(params["ad"]) == pytest.approx(1e-12 + 30e-12 + 1e-12)
    assert fingers.number(params["as"]) == pytest.approx(3e-12 + 10e-12 + 3e-12)
    assert fingers.number(params["pd"]) == pytest.approx(2e-6 + 40e-6 + 2e-6)
    assert fingers.number(params["ps"]) == pytest.approx(4e-6 + 20e-6 + 4e-6)
    nets, params = found["XA2"]
    assert params["ng"] == "1" and fingers.number(params["w"]) == pytest.approx(5e-6)
    assert params["pre_layout"] == "0"
    for name in ("X1", "X2", "X3", "X4", "X7", "X9"):
        assert name not in found


def test_dummies_rf_and_capacitors():
    text, _, _ = merged()
    found = devices(text)
    nets, params = found["X8"]
    assert nets[:3] == ["vss", "vss", "vss"] and params["ng"] == "2"
    for name in ("X5", "X6"):
        assert found[name][1]["rfmode"] == "1" and "ng" not in found[name][1]
    assert "C1 a vss 2f" in text
    assert found["XP"][1]["ng"] == "1"


def test_finger_count_against_the_schematic():
    with pytest.raises(ValueError, match="4 fingers"):
        fingers.merge(EXTRACTED, fingers.schematic_instances(SCHEMATIC.replace("ng=3", "ng=4"), "cell"))
    # the other way round: one finger short of the schematic
    short = EXTRACTED.replace("X4 a g vss vss", "X4 a g2 vss vss")
    with pytest.raises(ValueError):
        fingers.merge(short, fingers.schematic_instances(SCHEMATIC, "cell"))


def test_schematic_name_taken_by_the_extraction_fails():
    with pytest.raises(ValueError, match="shares its name"):
        fingers.merge(EXTRACTED.replace("C1 a vss 2f", "XP a vss 2f"), fingers.schematic_instances(SCHEMATIC, "cell"))


def test_garbled_input_fails():
    instances = fingers.schematic_instances(SCHEMATIC, "cell")
    with pytest.raises(ValueError):
        fingers.merge(EXTRACTED.replace("w=5u l=0.5u pre_layout=0\nX2", "w=5q l=0.5u pre_layout=0\nX2"), instances)
    with pytest.raises(ValueError):
        fingers.merge(EXTRACTED.replace("ad=1p pd=2u as=3p ps=4u w=2u", "ad=1p pd=2u as=3p ps 4u w=2u"), instances)
    with pytest.raises(ValueError):
        fingers.schematic_instances(SCHEMATIC, "nocell")


def test_files(tmp_path):
    extracted, schematic, out = tmp_path / "x.spice", tmp_path / "s.spice", tmp_path / "m.spice"
    extracted.write_text(EXTRACTED)
    schematic.write_text(SCHEMATIC)
    fingers.main(["fingers", str(extracted), str(schematic), str(out)])
    assert "XA2 " in out.read_text()
    extracted.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        fingers.main(["fingers", str(extracted), str(schematic), str(out)])
