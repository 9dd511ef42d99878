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


def test_an_nmos_source_sits_below_the_driven_gate():
    subcircuit = netlist.read("sg13g2_inv_1")
    text = netlist.aged(subcircuit, {"XP0": 0.01, "XN0": 0.02}, {"XP0": 0.5, "XN0": 0.5})
    assert "XN0 Y A_age_XN0 VSS VSS sg13_lv_nmos" in text
    assert "Vpbti_XN0 A_age_XN0 A DC -0.02\n" in text
    assert "Vnbti_XP0 A_age_XP0 A DC 0.01\n" in text
    assert "* XN0 duty 0.500000 shift 20.000000 mV" in text


def test_a_zero_nmos_shift_is_written_without_a_sign():
    subcircuit = netlist.read("sg13g2_inv_1")
    text = netlist.aged(subcircuit, {"XP0": 0.01, "XN0": 0.0}, {"XP0": 0.5, "XN0": 0.5})
    assert "Vpbti_XN0 A_age_XN0 A DC 0\n" in text


def test_an_nmos_is_aged_only_where_named():
    subcircuit = netlist.read("sg13g2_inv_1")
    text = netlist.aged(subcircuit, {"XP0": 0.01}, {"XP0": 0.5})
    assert "Vpbti" not in text and "XN0 Y A VSS VSS sg13_lv_nmos" in text


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError, match="nokit_cell"):
        netlist.read("nokit_cell")
