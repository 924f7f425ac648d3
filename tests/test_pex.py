import pytest

from slotdriver import pex

NETLIST = """* test
.subckt cell A B VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X1 A G VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=1u pre_layout=0
X2 VSS G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X3 A G VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=1u pre_layout=0
X4 VDD A VSS rppd l=4u w=2u b=0
C0 A VSS 1.5f
.ends"""


def test_parallel_fingers_fold_into_m():
    text, devices, fingers = pex.fold(NETLIST)
    assert (devices, fingers) == (3, 4)
    lines = [line for line in text.split("\n") if "sg13_lv_nmos" in line]
    assert len(lines) == 3
    first = dict(word.split("=") for word in lines[0].split() if "=" in word)
    assert first["m"] == "2" and first["w"] == "4u" and first["pre_layout"] == "0"
    assert float(first["as"]) == pytest.approx(0.68e-12)
    assert float(first["ad"]) == pytest.approx(0.76e-12)


def test_other_lines_kept_in_order():
    text, _, _ = pex.fold(NETLIST)
    lines = text.split("\n")
    assert lines[0] == "* test" and lines[-1] == ".ends"
    assert "X4 VDD A VSS rppd l=4u w=2u b=0" in lines and "C0 A VSS 1.5f" in lines


def test_folded_netlist_refused():
    with pytest.raises(ValueError):
        pex.fold(NETLIST.replace("w=2u l=1u pre_layout=0", "w=2u l=1u m=2 pre_layout=0"))
