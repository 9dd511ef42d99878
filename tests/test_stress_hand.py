import re

import pytest

from conftest import load_profile
from helpers import prepared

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


def sources(text):
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    devices = {words[0]: words for words in lines if words[0].upper().startswith("X")}
    found = {}
    for words in lines:
        if words[0].startswith("Vnbti_"):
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
