"""Merging an extracted netlist's parallel fingers."""

import pytest

from quoterm import fingers

NETLIST = """.subckt cell a b vdd vss
X1 a g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u pre_layout=0
X2 vss g a vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=0.5u pre_layout=0
C1 a vss 2f
X3 a g vss vss sg13_lv_nmos ad=1p pd=2u
+ as=3p ps=4u w=5u l=0.5u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X5 a b vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X6 a b vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.13u pre_layout=0 rfmode=1
X7 b g vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u pre_layout=0
.ends cell
"""


def device(text, name):
    line = next(line for line in text.splitlines() if line.split() and line.split()[0] == name)
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge():
    text, merged, devices = fingers.merge(NETLIST)
    assert (merged, devices) == (5, 3)
    nets, params = device(text, "X1")
    assert nets == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "3"
    assert fingers.number(params["w"]) == pytest.approx(15e-6)
    # X2 is written source first, so its areas come in swapped
    assert fingers.number(params["ad"]) == pytest.approx(1e-12 + 30e-12 + 1e-12)
    assert fingers.number(params["as"]) == pytest.approx(3e-12 + 10e-12 + 3e-12)
    assert fingers.number(params["pd"]) == pytest.approx(2e-6 + 40e-6 + 2e-6)
    assert fingers.number(params["ps"]) == pytest.approx(4e-6 + 20e-6 + 4e-6)
    assert params["pre_layout"] == "0"
    for name in ("X2", "X3"):
        assert name not in text.split()


def test_other_length_rf_and_capacitors_kept():
    text, _, _ = fingers.merge(NETLIST)
    nets, params = device(text, "X4")
    assert params["l"] == "1u" and params["ng"] == "1"
    for name in ("X5", "X6"):
        _, params = device(text, name)
        assert params["rfmode"] == "1" and "ng" not in params
    assert "C1 a vss 2f" in text
    _, params = device(text, "X7")
    assert params["ng"] == "1" and fingers.number(params["w"]) == pytest.approx(2e-6)


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        fingers.merge(NETLIST.replace("w=5u l=0.5u pre_layout=0\nX2", "w=5q l=0.5u pre_layout=0\nX2"))
    with pytest.raises(ValueError):
        fingers.merge(NETLIST.replace("ad=1p pd=2u as=3p ps=4u w=2u", "ad=1p pd=2u as=3p ps 4u w=2u"))


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        fingers.main(["fingers", str(empty), str(tmp_path / "out.spice")])
