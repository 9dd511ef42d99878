import pytest

from icwear import kit, netlist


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


# devices of both classes

def test_a_kit_io_cell_holds_devices_of_both_classes():
    subcircuit = netlist.read("sg13g2_LevelUp", kit.io_netlist())
    assert subcircuit.ports == ["vdd", "iovdd", "vss", "i", "o"]
    classes = {device.name: netlist.device_class(device.model) for device in subcircuit.devices}
    assert classes == {"Xn_i_inv": "lv", "Xp_i_inv": "lv", "Xn_lvld_n": "hv", "Xn_lvld": "hv", "Xp_lvld_n": "hv",
                       "Xp_lvld": "hv", "Xn_lvld_n_inv": "hv", "Xp_lvld_n_inv": "hv"}


def test_every_pmos_of_either_class_needs_a_shift():
    subcircuit = netlist.read("sg13g2_LevelUp", kit.io_netlist())
    shifts = {"Xp_i_inv": 0.01, "Xp_lvld_n": 0.02, "Xp_lvld": 0.02}
    with pytest.raises(netlist.NetlistError, match=r"\['Xp_lvld_n_inv'\]"):
        netlist.aged(subcircuit, shifts, dict.fromkeys(shifts, 0.5))
    shifts["Xp_lvld_n_inv"] = 0.03
    text = netlist.aged(subcircuit, {**shifts, "Xn_lvld": 0.04}, dict.fromkeys([*shifts, "Xn_lvld"], 0.5))
    assert "Vnbti_Xp_lvld_n_inv lvld_n_age_Xp_lvld_n_inv lvld_n DC 0.03\n" in text
    assert "Vpbti_Xn_lvld i_n_age_Xn_lvld i_n DC -0.04\n" in text
    assert text.count("Vpbti_") == 1 and text.count("Vnbti_") == 4


def test_a_stdcell_is_read_as_before():
    assert netlist.read("sg13g2_nor2b_1").text() == netlist.read("sg13g2_nor2b_1", kit.spice_netlist()).text()


def test_a_device_of_neither_class_fails(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt nokit_cell A Y VDD VSS\nXP0 Y A VDD VDD nokit_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"nokit_cell: devices of model \['nokit_pmos'\] are neither lv"):
        netlist.read("nokit_cell", path)
    with pytest.raises(netlist.NetlistError, match="device nokit_pmos: neither an lv"):
        netlist.device_class("nokit_pmos")
