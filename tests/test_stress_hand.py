import re

import pytest

import batch
from conftest import CASES, load_profile
from helpers import prepared
from icwear import netlist
from icwear.profile import load
from icwear.stress import StressError, stress

# nor2b_1: XP0 drives the internal B = !B_N from B_N, XP1 is gated by B, XP2 by A
# with P(A) = 0.2 and P(B_N) = 0.7 the gates are low with these probabilities
GATE_LOW = {"XP0": 1 - 0.7, "XP1": 0.7, "XP2": 1 - 0.2}

# duty table of the case: alpha 0 0.25 0.5 0.75 1, factor 0 0.55 0.7 0.85 1
FACTOR = {
    "XP0": 0.55 + (0.30 - 0.25) / 0.25 * (0.70 - 0.55),
    "XP1": 0.70 + (0.70 - 0.50) / 0.25 * (0.85 - 0.70),
    "XP2": 0.85 + (0.80 - 0.75) / 0.25 * (1.00 - 0.85),
}

# k * T^n with T = 87660 h = 315,576,000 s and n = 0.2
FULL = 9.0e-4 * 315576000.0 ** 0.2


def sources(text, prefix="Vnbti_"):
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    devices = {words[0]: words for words in lines if words[0].upper().startswith("X")}
    found = {}
    for words in lines:
        if words[0].startswith(prefix):
            inner, outer, value = words[1], words[2], float(words[4])
            driven = [name for name, device in devices.items() if device[2] == inner]
            assert len(driven) == 1, f"{words[0]} drives {driven}"
            found[driven[0]] = (devices[driven[0]][5], outer, value)
    return found, devices


def test_vnbti_sources_match_hand_values(tmp_path, engine):
    profile = load_profile("nor2b_unequal.toml")
    plan, = prepared(["sg13g2_nor2b_1"], profile, "typ_1p20V_25C", tmp_path)
    text = plan.netlists["eol_typ_1p20V_25C"].read_text()
    found, devices = sources(text)

    assert sorted(found) == sorted(GATE_LOW)
    for name, (model, outer, value) in found.items():
        assert model == "sg13_lv_pmos"
        assert value == pytest.approx(FACTOR[name] * FULL, rel=1e-3), name
    for name, device in devices.items():
        if device[5] == "sg13_lv_nmos":
            assert "_age_" not in device[2], f"NMOS {name} is aged"


# the NMOS of nor2b_1: XN0 is gated by B_N, XN1 by A and XN2 by the internal B = !B_N; each is stressed while its
# gate is high, so with P(A) = 0.2 and P(B_N) = 0.7
GATE_HIGH = {"XN0": 0.7, "XN1": 0.2, "XN2": 1 - 0.7}

# PBTI duty table of the case: alpha 0 0.25 0.5 0.75 1, factor 0 0.3 0.5 0.75 1
PBTI_FACTOR = {
    "XN0": 0.50 + (0.70 - 0.50) / 0.25 * (0.75 - 0.50),
    "XN1": 0.00 + (0.20 - 0.00) / 0.25 * (0.30 - 0.00),
    "XN2": 0.30 + (0.30 - 0.25) / 0.25 * (0.50 - 0.30),
}

# PBTI k * T^n with k = 4.5e-4 and n = 0.25
PBTI_FULL = 4.5e-4 * 315576000.0 ** 0.25


def test_vpbti_sources_match_hand_values(tmp_path, engine):
    profile = load_profile("nor2b_unequal_pbti.toml")
    plan, = prepared(["sg13g2_nor2b_1"], profile, "typ_1p20V_25C", tmp_path)
    text = plan.netlists["eol_typ_1p20V_25C"].read_text()
    found, devices = sources(text, "Vpbti_")

    # XN1 worked by hand: alpha 0.2 gives the factor 0.2 / 0.25 * 0.3 = 0.24, and 0.24 * 59.977 mV = 14.395 mV,
    # written with the sign that lowers the internal gate
    assert PBTI_FULL * PBTI_FACTOR["XN1"] == pytest.approx(14.395e-3, rel=1e-4)
    assert found["XN1"][2] == pytest.approx(-14.395e-3, rel=1e-3)

    assert sorted(found) == sorted(GATE_HIGH)
    assert plan.stress.duty == pytest.approx({**GATE_LOW, **GATE_HIGH}, abs=1e-9)
    for name, (model, outer, value) in found.items():
        assert model == "sg13_lv_nmos"
        assert outer == devices[name][2].split("_age_")[0]
        assert value == pytest.approx(-PBTI_FACTOR[name] * PBTI_FULL, rel=1e-3), name

    # the PMOS sources are those of the profile without [pbti]
    for name, (model, outer, value) in sources(text)[0].items():
        assert value == pytest.approx(FACTOR[name] * FULL, rel=1e-3), name


def test_pbti_hand_values_tell_the_laws_and_levels_apart():
    # the NBTI law at the same duty, or the duty of a low gate, moves every NMOS source by more than 10%
    nbti = {"XN0": 0.82, "XN1": 0.44, "XN2": 0.58}
    low = {"XN0": 0.30 + 0.05 / 0.25 * 0.20, "XN1": 0.75 + 0.05 / 0.25 * 0.25, "XN2": 0.50 + 0.20 / 0.25 * 0.25}
    for name, factor in PBTI_FACTOR.items():
        assert nbti[name] * FULL != pytest.approx(factor * PBTI_FULL, rel=0.1), name
        assert low[name] * PBTI_FULL != pytest.approx(factor * PBTI_FULL, rel=0.1), name


def test_hand_values_are_distinct():
    assert FULL == pytest.approx(0.04509, rel=1e-3)
    assert len({round(value, 6) for value in FACTOR.values()}) == 3
    assert FACTOR["XP0"] != pytest.approx(0.82)


def test_fresh_netlist_is_the_kit_subcircuit(tmp_path, engine):
    from icwear import kit
    plan, = prepared(["sg13g2_nor2b_1"], load_profile("eol.toml"), "typ_1p20V_25C", tmp_path)
    written = plan.netlists["typ_1p20V_25C"].read_text()
    kit_text = kit.spice_netlist().read_text()
    body = re.search(r"^\.subckt sg13g2_nor2b_1 .*?^\.ends", kit_text, re.M | re.S).group(0)
    assert written.strip() == body.strip()


# ebufn_2: XP0 is gated by A, XP1 and XP2 by TE_B, XP3 by the internal net1 = !A
# with P(A) = 0.3 and P(TE_B) = 0.85 the gates are low with these probabilities
EBUFN_GATE_LOW = {"XP0": 1 - 0.3, "XP1": 1 - 0.85, "XP2": 1 - 0.85, "XP3": 0.3}
EBUFN_FACTOR = {
    "XP0": 0.70 + (0.70 - 0.50) / 0.25 * (0.85 - 0.70),
    "XP1": 0.00 + (0.15 - 0.00) / 0.25 * (0.55 - 0.00),
    "XP2": 0.00 + (0.15 - 0.00) / 0.25 * (0.55 - 0.00),
    "XP3": 0.55 + (0.30 - 0.25) / 0.25 * (0.70 - 0.55),
}


def test_three_state_driver_sources_match_hand_values(tmp_path, engine):
    profile = load_profile("ebufn_unequal.toml")
    plan, = prepared(["sg13g2_ebufn_2"], profile, "typ_1p20V_25C", tmp_path)
    found, devices = sources(plan.netlists["eol_typ_1p20V_25C"].read_text())

    assert sorted(found) == sorted(EBUFN_GATE_LOW)
    assert plan.stress.duty == pytest.approx(EBUFN_GATE_LOW, abs=1e-9)
    for name, (model, outer, value) in found.items():
        assert model == "sg13_lv_pmos"
        assert value == pytest.approx(EBUFN_FACTOR[name] * FULL, rel=1e-3), name
    for name, device in devices.items():
        if device[5] == "sg13_lv_nmos":
            assert "_age_" not in device[2], f"NMOS {name} is aged"


def test_three_state_hand_values_tell_the_inputs_apart():
    # A and TE_B swapped, or the table read at 1 - alpha, moves every source
    swapped = {"XP0": 0.00 + 0.15 / 0.25 * 0.55, "XP3": 0.85 + 0.10 / 0.25 * 0.15}
    assert all(EBUFN_FACTOR[name] != pytest.approx(value, rel=0.01) for name, value in swapped.items())
    flipped = {"XP0": 0.55 + 0.05 / 0.25 * 0.15, "XP1": 0.85 + 0.10 / 0.25 * 0.15}
    assert all(EBUFN_FACTOR[name] != pytest.approx(value, rel=0.01) for name, value in flipped.items())


# inv_1 with A high half of the time: both gates see duty 0.5, so XP0 takes the NBTI factor 0.7 and XN0 the PBTI
# factor 0.5
INV_LEVELS = [{"a": 0.0, "y": 1.2}, {"a": 1.2, "y": 0.0}]


@pytest.mark.parametrize("alone, expected", [
    (None, {"XP0": 0.7 * FULL, "XN0": 0.5 * PBTI_FULL}),
    ("nbti", {"XP0": 0.7 * FULL, "XN0": 0.0}),
    ("pbti", {"XP0": 0.0, "XN0": 0.5 * PBTI_FULL}),
])
def test_one_mechanism_alone_holds_the_other_at_zero(alone, expected):
    profile = load_profile("eol_pbti.toml")
    found = stress(netlist.read("sg13g2_inv_1"), INV_LEVELS, {"A": 0.5}, 1.2, profile, alone)
    assert found.duty == {"XN0": 0.5, "XP0": 0.5}
    assert found.shift == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("profile, alone", [("eol.toml", "pbti"), ("eol_pbti.toml", "nokit")])
def test_a_mechanism_that_the_profile_lacks_is_refused(profile, alone):
    with pytest.raises(ValueError, match=f"{alone}: not a mechanism of profile"):
        stress(netlist.read("sg13g2_inv_1"), INV_LEVELS, {"A": 0.5}, 1.2, load_profile(profile), alone)


# sg13g2_LevelUp of the kit's IO cells: the lv inverter gives i_n = !i at VDD, the hv latch lvld = i and
# lvld_n = !i at IOVDD, and the hv inverter o = i. Every gate sits at a rail, and both rails of each domain lie on
# their side of VDD / 2, so the core supply splits every level.
LEVEL_UP = "sg13g2_LevelUp"
LEVEL_UP_LEVELS = [{"i": 0.0, "xdut.i_n": 1.2, "xdut.lvld": 0.0, "xdut.lvld_n": 3.3},
                   {"i": 1.2, "xdut.i_n": 0.0, "xdut.lvld": 3.3, "xdut.lvld_n": 0.0}]

# with P(i) = 0.3 each gate is at its stress level (low for a PMOS, high for an NMOS) with these probabilities
LEVEL_UP_DUTY = {"Xn_i_inv": 0.3, "Xp_i_inv": 0.7, "Xn_lvld_n": 0.3, "Xn_lvld": 0.7, "Xp_lvld_n": 0.7,
                 "Xp_lvld": 0.3, "Xn_lvld_n_inv": 0.7, "Xp_lvld_n_inv": 0.3}

# k * T^n of the hv laws at 10 y, NBTI with k = 1.2e-3 and n = 0.16, PBTI with k = 6.0e-4 and n = 0.22, and of the
# lv PBTI law
HV_FULL = 1.2e-3 * 315576000.0 ** 0.16
HV_PBTI_FULL = 6.0e-4 * 315576000.0 ** 0.22
LV_PBTI_FULL = 4.5e-4 * 315576000.0 ** 0.25

# duty factors at alpha 0.3 and 0.7 of the case's tables (alpha 0 0.25 0.5 0.75 1): hv NBTI factor 0 0.4 0.6 0.8 1,
# hv PBTI 0 0.2 0.45 0.7 1, lv NBTI 0 0.55 0.7 0.85 1 and lv PBTI 0 0.3 0.5 0.75 1
HV_NBTI = {0.3: 0.4 + 0.05 / 0.25 * 0.2, 0.7: 0.6 + 0.2 / 0.25 * 0.2}
HV_PBTI = {0.3: 0.2 + 0.05 / 0.25 * 0.25, 0.7: 0.45 + 0.2 / 0.25 * 0.25}
LV_NBTI = {0.3: 0.55 + 0.05 / 0.25 * 0.15, 0.7: 0.7 + 0.2 / 0.25 * 0.15}
LV_PBTI = {0.3: 0.3 + 0.05 / 0.25 * 0.2, 0.7: 0.5 + 0.2 / 0.25 * 0.25}

# the source of each device, each by the law of its own class, minus the shift on an NMOS
LEVEL_UP_SOURCES = {
    "Xp_i_inv": LV_NBTI[0.7] * FULL,
    "Xn_i_inv": -LV_PBTI[0.3] * LV_PBTI_FULL,
    "Xp_lvld_n": HV_NBTI[0.7] * HV_FULL,
    "Xp_lvld": HV_NBTI[0.3] * HV_FULL,
    "Xp_lvld_n_inv": HV_NBTI[0.3] * HV_FULL,
    "Xn_lvld_n": -HV_PBTI[0.3] * HV_PBTI_FULL,
    "Xn_lvld": -HV_PBTI[0.7] * HV_PBTI_FULL,
    "Xn_lvld_n_inv": -HV_PBTI[0.7] * HV_PBTI_FULL,
}


def level_up():
    from icwear import kit
    return netlist.read(LEVEL_UP, kit.io_netlist())


def test_hv_sources_of_the_level_shifter_match_hand_values():
    subcircuit = level_up()
    found = stress(subcircuit, LEVEL_UP_LEVELS, {"i": 0.3}, 1.2, load_profile("eol_hv.toml"))
    text = netlist.aged(subcircuit, found.shift, found.duty)
    written = {**sources(text)[0], **sources(text, "Vpbti_")[0]}

    # Xp_lvld_n worked by hand: its gate lvld is low while i is, alpha 0.7, so the hv NBTI factor is
    # 0.6 + 0.2 / 0.25 * 0.2 = 0.76, and 0.76 * 1.2e-3 * 315576000^0.16 = 0.76 * 27.481 mV = 20.886 mV
    assert HV_FULL == pytest.approx(27.481e-3, rel=1e-4)
    assert written["Xp_lvld_n"] == ("sg13_hv_pmos", "lvld", pytest.approx(20.886e-3, rel=1e-3))

    assert found.duty == pytest.approx(LEVEL_UP_DUTY, abs=1e-9)
    assert sorted(written) == sorted(LEVEL_UP_SOURCES)
    models = {device.name: device.model for device in subcircuit.devices}
    for name, (model, outer, value) in written.items():
        assert model == models[name]
        assert value == pytest.approx(LEVEL_UP_SOURCES[name], rel=1e-3), name


def test_level_shifter_hand_values_tell_the_classes_apart():
    # the lv law at the same duty moves every hv source by more than 10%
    for alpha in (0.3, 0.7):
        assert HV_NBTI[alpha] * HV_FULL != pytest.approx(LV_NBTI[alpha] * FULL, rel=0.1), alpha
        assert HV_PBTI[alpha] * HV_PBTI_FULL != pytest.approx(LV_PBTI[alpha] * LV_PBTI_FULL, rel=0.1), alpha


def test_level_shifter_levels_against_an_operating_point(tmp_path):
    from icwear import kit
    nets = ("i_n", "lvld", "lvld_n", "o")
    for index, levels in enumerate(LEVEL_UP_LEVELS):
        deck = "\n".join([
            "* icwear level shifter levels",
            f".lib {kit.models()}/cornerMOSlv.lib mos_tt",
            f".lib {kit.models()}/cornerMOShv.lib mos_tt",
            level_up().text(),
            "Xdut vdd iovdd 0 i o sg13g2_LevelUp",
            "Vvdd vdd 0 1.2",
            "Viovdd iovdd 0 3.3",
            f"Vi i 0 {levels['i']:g}",
            ".control",
            "op",
            *(f"let {net} = v(xdut.{net})" if net != "o" else "let o = v(o)" for net in nets),
            *(f"print {net}" for net in nets),
            ".endc",
            ".end", ""])
        found = batch.run(tmp_path / str(index), deck)
        for net in ("i_n", "lvld", "lvld_n"):
            assert found[net] == pytest.approx(levels[f"xdut.{net}"], abs=0.05), (index, net)
        assert found["o"] == pytest.approx(3.3 * index, abs=0.05)


@pytest.mark.parametrize("profile", ["eol_pbti.toml", "eol.toml"])
def test_a_cell_with_hv_devices_and_no_hv_law_is_refused(profile):
    with pytest.raises(StressError) as caught:
        stress(level_up(), LEVEL_UP_LEVELS, {"i": 0.3}, 1.2, load_profile(profile))
    assert str(caught.value).splitlines() == [
        f"sg13g2_LevelUp: holds hv devices (sg13_hv_nmos, sg13_hv_pmos), and profile {CASES / profile} has no "
        "[nbti_hv] table"]


def test_without_pbti_hv_the_hv_nmos_stays_fresh(tmp_path):
    path = tmp_path / "nbti_hv_alone.toml"
    path.write_text((CASES / "eol_hv.toml").read_text().split("\n[pbti_hv]")[0])
    found = stress(level_up(), LEVEL_UP_LEVELS, {"i": 0.3}, 1.2, load(path))
    assert sorted(found.shift) == ["Xn_i_inv", "Xp_i_inv", "Xp_lvld", "Xp_lvld_n", "Xp_lvld_n_inv"]
    assert found.shift["Xp_lvld_n"] == pytest.approx(0.76 * HV_FULL, rel=1e-3)


def test_an_lv_cell_is_aged_alike_with_and_without_hv_laws(tmp_path, engine):
    plain, = prepared(["sg13g2_nor2b_1"], load_profile("eol_pbti.toml"), "typ_1p20V_25C", tmp_path / "plain")
    hv, = prepared(["sg13g2_nor2b_1"], load_profile("eol_hv.toml"), "typ_1p20V_25C", tmp_path / "hv")
    texts = [plan.netlists["eol_typ_1p20V_25C"].read_text().splitlines() for plan in (plain, hv)]
    assert texts[0][0].startswith("* aged by icwear from profile ") and "eol_pbti.toml" in texts[0][0]
    assert texts[1][0].startswith("* aged by icwear from profile ") and "eol_hv.toml" in texts[1][0]
    assert texts[0][1:] == texts[1][1:]
