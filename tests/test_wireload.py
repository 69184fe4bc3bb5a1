"""Estimated wire loads"""
import pytest

import wireload

NETLIST = """** sch_path: x.sch
.subckt cell A Y VSS
XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 Y A n1 n1 sg13_lv_pmos w=1u
+ l=0.13u ng=1 m=1
.ends
"""


def test_every_net_but_ground_gets_a_load():
    text = wireload.add_loads(NETLIST)
    assert "Cwire_Y Y VSS 1.00f" in text
    assert "Cwire_A A VSS 1.00f" in text
    assert "Cwire_n1 n1 VSS 1.00f" in text
    assert "Cwire_VSS" not in text
    assert text.index("Cwire_Y") < text.index(".ends")


def test_netlist_without_subckt_fails():
    with pytest.raises(ValueError):
        wireload.add_loads("XM1 a b c d sg13_lv_nmos\n")


def test_unknown_element_fails():
    with pytest.raises(ValueError):
        wireload.add_loads(".subckt c A VSS\nQ1 A A VSS npn\n.ends\n")
