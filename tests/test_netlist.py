import pytest

from icwear import netlist


def test_aged_netlist_places_one_source_per_pmos():
    subcircuit = netlist.read("sg13g2_nor2b_1")
    shifts = {"XP0": 0.01, "XP1": 0.02, "XP2": 0.03}
    text = netlist.aged(subcircuit, shifts, dict.fromkeys(shifts, 0.5))
    assert "XP2 Y A_age_XP2 net1 VDD sg13_lv_pmos" in text
    assert "Vnbti_XP2 A_age_XP2 A DC 0.03" in text
    assert "XN1 Y A VSS VSS sg13_lv_nmos" in text
    assert text.count("Vnbti_") == 3


def test_missing_shift_fails():
    subcircuit = netlist.read("sg13g2_nor2b_1")
    with pytest.raises(netlist.NetlistError, match="XP2"):
        netlist.aged(subcircuit, {"XP0": 0.01, "XP1": 0.01}, {"XP0": 0.5, "XP1": 0.5})


def test_shift_on_nmos_fails():
    subcircuit = netlist.read("sg13g2_inv_1")
    with pytest.raises(netlist.NetlistError, match="only sg13_lv_pmos"):
        netlist.aged(subcircuit, {"XP0": 0.01, "XN0": 0.01}, {"XP0": 0.5, "XN0": 0.5})


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError, match="nokit_cell"):
        netlist.read("nokit_cell")
