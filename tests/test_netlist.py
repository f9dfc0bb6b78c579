# ==========================================================================================
# test_netlist.py : wire load on the local nets of a subcircuit
# ==========================================================================================

import pytest

from ringclock import netlist

CELL = """* two inverters
.subckt pair a y vdd vss
N1 mid a vdd vdd pmos_lvt l=20n nfin=2
N2 mid a vss vss nmos_lvt l=20n nfin=2
X3 mid y vdd vss inv
R4 y tail {1k*r_scale}
.ends
"""


def test_one_capacitor_on_each_local_net():
    text = netlist.add_wire_load(CELL)
    assert "Cwire_mid mid 0 {cw}" in text
    assert "Cwire_tail tail 0 {cw}" in text
    assert text.count("Cwire_") == 2
    assert text.index("Cwire_mid") < text.index(".ends")


def test_ports_and_ground_carry_no_wire_load():
    text = netlist.add_wire_load(CELL.replace("R4 y tail", "R4 y 0"))
    for port in ("a", "y", "vdd", "vss", "0"):
        assert f"Cwire_{port} " not in text


def test_continuation_lines_are_joined():
    text = netlist.add_wire_load(CELL.replace("N1 mid a vdd vdd", "N1 mid a\n+ vdd vdd"))
    assert "Cwire_mid" in text and "Cwire_vdd" not in text


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        netlist.add_wire_load(CELL.replace(".ends", ""))
    with pytest.raises(ValueError):
        netlist.add_wire_load(CELL.replace("R4 y tail", "Q4 y tail base"))
    with pytest.raises(ValueError):
        netlist.add_wire_load("+ orphan\n")
