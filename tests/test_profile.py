import hashlib
import json
import math
import tomllib
from pathlib import Path

import pytest

from icwear.profile import ProfileError, check_command, lifetime_seconds, load

BASE = Path(__file__).parent / "cases" / "eol.toml"
PBTI = Path(__file__).parent / "cases" / "eol_pbti.toml"
MISSING = object()
YEAR = 365.25 * 86400


def toml(value):
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{json.dumps(key)} = {toml(item)}" for key, item in value.items()) + "}"
    return repr(value)


def variant(tmp_path, changes, base=BASE):
    document = tomllib.loads(base.read_text())
    for name, value in changes.items():
        section, _, key = name.partition(".")
        if not key:
            document[section] = value
            continue
        table = document.setdefault(section, {})
        if value is MISSING:
            del table[key]
        else:
            table[key] = value

    text = ""
    for section, table in document.items():
        if not isinstance(table, dict):
            text = f"{section} = {toml(table)}\n" + text
            continue
        text += f"[{section}]\n" + "".join(f"{key} = {toml(value)}\n" for key, value in table.items()) + "\n"
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return path


def test_base_profile(tmp_path):
    profile = load(BASE)
    assert profile.sha256 == hashlib.sha256(BASE.read_bytes()).hexdigest()
    assert profile.warnings == ()
    assert profile.pins == {}

    # t = 10 * 365.25 * 86400 = 315576000 s, ln t = 19.56991
    # t ** 0.2 = exp(3.913982) = 50.098
    # k * t ** 0.2 = 9.0e-4 * 50.098 = 45.09 mV, times the factor 0.7 at alpha 0.5 = 31.56 mV
    assert profile.shift(1.0) == pytest.approx(45.09e-3, rel=1e-3)
    assert profile.shift(0.5) == pytest.approx(31.56e-3, rel=1e-3)

    # the rewritten base must load too, or every limit case below proves nothing
    assert load(variant(tmp_path, {})).shift(0.5) == profile.shift(0.5)


LIMITS = [
    ({"model.k": 0}, "model.k = 0:"),
    ({"model.k": -1e-12}, "model.k = -1e-12:"),
    ({"model.k": True}, "model.k = true:"),
    ({"model.k": MISSING}, "model.k: missing"),
    ({"model.n": 0}, "model.n = 0:"),
    ({"model.n": 1}, "model.n = 1:"),
    ({"model.n": 1.0001}, "model.n = 1.0001:"),
    ({"model.n": float("nan")}, "model.n = nan:"),
    ({"variability.n_sigma": 0}, "variability.n_sigma = 0:"),
    ({"variability.n_mu": 0}, "variability.n_mu = 0:"),
    ({"variability.sigma_ref": 0}, "variability.sigma_ref = 0:"),
    ({"variability.area_ref": 0}, "variability.area_ref = 0:"),
    ({"mission.lifetime": "0 s"}, 'mission.lifetime = "0 s":'),
    ({"mission.lifetime": 10}, "mission.lifetime = 10:"),
    ({"mission.lifetime": "10"}, 'mission.lifetime = "10":'),
    ({"mission.lifetime": "10 years"}, 'mission.lifetime = "10 years":'),
    ({"mission.temperature": -55.1}, "mission.temperature = -55.1:"),
    ({"mission.temperature": 175.1}, "mission.temperature = 175.1:"),
    ({"mission.voltage": 0}, "mission.voltage = 0:"),
    ({"duty.alpha": [0.05, 0.25, 0.5, 0.75, 1.0]}, "duty.alpha[0] = 0.05:"),
    ({"duty.alpha": [0.0, 0.25, 0.5, 0.75, 0.95]}, "duty.alpha[4] = 0.95:"),
    ({"duty.alpha": [0.0, 0.5, 0.25, 0.75, 1.0]}, "duty.alpha[2] = 0.25:"),
    ({"duty.alpha": [0.0, 0.25, 0.25, 0.75, 1.0]}, "duty.alpha[2] = 0.25:"),
    ({"duty.factor": [-0.01, 0.55, 0.7, 0.85, 1.0]}, "duty.factor[0] = -0.01:"),
    ({"duty.factor": [0.0, 0.55, 0.7, 0.85, 1.01]}, "duty.factor[4] = 1.01:"),
    ({"duty.factor": [0.0, 0.55, 0.7, 0.85, 0.99]}, "duty.factor[4] = 0.99:"),
    ({"duty.factor": [0.0, 0.55, 0.7, 1.0]}, "duty.factor = [0, 0.55, 0.7, 1]:"),
    ({"duty.factor": [0.0, 0.61, 0.42, 0.85, 1.0]}, "duty.factor[2] = 0.42: must not be less than duty.factor[1] = 0.61"),
    ({"duty.factor": [0.0, 0.55, 0.5499, 0.85, 1.0]}, "duty.factor[2] = 0.5499:"),
    ({"duty.alpha": [1.0], "duty.factor": [1.0]}, "duty.alpha = [1]:"),
    ({"activity.probability": -0.01}, "activity.probability = -0.01:"),
    ({"activity.probability": 1.01}, "activity.probability = 1.01:"),
    ({"activity.pins": {"sg13g2_nor2b_1A": 0.2}}, 'activity.pins."sg13g2_nor2b_1A" = 0.2:'),
    ({"activity.pins": {"sg13g2_nor2b_1/A": 1.01}}, 'activity.pins."sg13g2_nor2b_1/A" = 1.01:'),
    ({"model.m": 3}, "model.m = 3: unknown key"),
    ({"extra.x": 1}, "[extra]: unknown table"),
]


@pytest.mark.parametrize("changes, message", LIMITS, ids=[message for _, message in LIMITS])
def test_limit(tmp_path, changes, message):
    with pytest.raises(ProfileError) as caught:
        load(variant(tmp_path, changes))
    assert len(caught.value.errors) == 1
    assert caught.value.errors[0].startswith(message)


def test_all_errors_reported(tmp_path):
    with pytest.raises(ProfileError) as caught:
        load(variant(tmp_path, {"model.k": 0, "model.n": 1, "mission.voltage": 0}))
    assert len(caught.value.errors) == 3
    assert str(caught.value).splitlines() == caught.value.errors


@pytest.mark.parametrize("name, value, warned", [
    ("mission.temperature", -55, False),
    ("mission.temperature", 125, False),
    ("mission.temperature", 125.1, True),
    ("mission.temperature", 175, True),
    ("mission.voltage", 1.65, False),
    ("mission.voltage", 1.66, True),
])
def test_extrapolation_warning(tmp_path, name, value, warned):
    warnings = load(variant(tmp_path, {name: value})).warnings
    assert len(warnings) == warned
    assert all(warning.startswith(f"{name} = {value} ") for warning in warnings)


def test_level_duty_factor_passes(tmp_path):
    profile = load(variant(tmp_path, {"duty.factor": [0.0, 0.55, 0.55, 0.85, 1.0]}))
    assert profile.duty_factor(0.4) == 0.55


# model.n is 0.2 in the case; the warning starts once exp(n_mu) is more than 10% away from it, on either side
@pytest.mark.parametrize("median, warned", [(0.2 * 1.0999, False), (0.2 * 1.1001, True),
                                            (0.2 * 0.9001, False), (0.2 * 0.8999, True)])
def test_n_median_against_model_n(tmp_path, median, warned):
    warnings = load(variant(tmp_path, {"variability.n_mu": math.log(median)})).warnings
    assert len(warnings) == warned
    assert all(warning.startswith("variability.n_mu = ") and "model.n = 0.2" in warning for warning in warnings)


def test_lifetime_units():
    assert lifetime_seconds("10 y") == 10 * 365.25 * 86400
    assert lifetime_seconds("1 h") == 3600
    assert lifetime_seconds("87660h") == 87660 * 3600
    assert lifetime_seconds("3.15e8 s") == 3.15e8
    assert lifetime_seconds("2 d") == 2 * 86400
    for bare in (10, 10.0, "10", "-1 y"):
        with pytest.raises(ValueError):
            lifetime_seconds(bare)


def test_lifetime_in_hours(tmp_path):
    profile = load(variant(tmp_path, {"mission.lifetime": "1 h"}))
    assert profile.lifetime_s == 3600
    assert profile.lifetime_text == "1 h"


def test_duty_interpolation():
    profile = load(BASE)
    assert profile.duty_factor(0.0) == 0.0
    assert profile.duty_factor(1.0) == 1.0
    assert profile.duty_factor(0.1) == pytest.approx(0.22)
    assert profile.duty_factor(0.25) == pytest.approx(0.55)
    assert profile.duty_factor(0.6) == pytest.approx(0.76)
    assert profile.duty_factor(0.9) == pytest.approx(0.94)
    for outside in (-0.01, 1.01):
        with pytest.raises(ValueError):
            profile.duty_factor(outside)


def test_pin_override(tmp_path):
    profile = load(variant(tmp_path, {"activity.pins": {"sg13g2_nor2b_1/A": 0.2}}))
    assert profile.pin_probability("sg13g2_nor2b_1", "A") == 0.2
    assert profile.pin_probability("sg13g2_nor2b_1", "B_N") == 0.5
    assert profile.pin_probability("sg13g2_inv_1", "A") == 0.5


def test_unreadable_files(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[model]\nk = \n")
    for path in (garbled, tmp_path / "absent.toml"):
        with pytest.raises(ProfileError) as caught:
            load(path)
        assert str(path) in str(caught.value)


def test_check_command(tmp_path, capsys):
    assert check_command(BASE) == 0
    assert capsys.readouterr().out.startswith(f"profile OK: {BASE}")

    assert check_command(variant(tmp_path, {"mission.temperature": 150})) == 0
    assert "warning: mission.temperature = 150 degC" in capsys.readouterr().out

    assert check_command(variant(tmp_path, {"model.n": 1.2})) == 2
    assert capsys.readouterr().err == "model.n = 1.2: must lie in (0, 1)\n"


# PBTI

def test_pbti_profile(tmp_path):
    profile = load(PBTI)
    assert profile.mechanisms == ("nbti", "pbti") and profile.warnings == ()
    assert profile.pbti.name == "pbti" and profile.nbti.name == "nbti"

    # ln t = 19.56991 as above, t ** 0.25 = exp(4.892478) = 133.282
    # k * t ** 0.25 = 4.5e-4 * 133.282 = 59.98 mV, times the factor 0.3 + 0.05 / 0.25 * 0.2 = 0.34 at alpha 0.3
    # (the NMOS gated by the internal B of sg13g2_nor2b_1 when B_N is high 70% of the time) = 20.39 mV
    assert profile.pbti.shift(1.0) == pytest.approx(59.98e-3, rel=1e-3)
    assert profile.pbti.shift(0.3) == pytest.approx(20.39e-3, rel=1e-3)

    # the NBTI law is that of the profile without [pbti], and the two laws differ in k, n and the duty table
    plain = load(BASE)
    assert profile.nbti == plain.nbti and profile.shift(0.3) == plain.shift(0.3)
    assert profile.pbti.shift(0.3) != pytest.approx(profile.nbti.shift(0.3), rel=0.05)
    assert load(variant(tmp_path, {}, PBTI)).pbti == profile.pbti


def test_a_profile_without_pbti_ages_by_nbti_alone():
    profile = load(BASE)
    assert profile.pbti is None and profile.mechanisms == ("nbti",)
    assert profile.nbti.shift(0.5) == profile.shift(0.5)


PBTI_LIMITS = [
    ({"pbti.k": MISSING}, "pbti.k: missing"),
    ({"pbti.k": -1e-12}, "pbti.k = -1e-12: must be > 0"),
    ({"pbti.k": 0}, "pbti.k = 0:"),
    ({"pbti.factor": [0.0, 0.61, 0.42, 0.75, 1.0]}, "pbti.factor[2] = 0.42: must not be less than pbti.factor[1] = 0.61"),
    ({"pbti.factor": [0.0, 0.3, 0.2999, 0.75, 1.0]}, "pbti.factor[2] = 0.2999:"),
    ({"pbti.factor": [0.0, 0.3, 0.5, 0.75, 0.99]}, "pbti.factor[4] = 0.99:"),
    ({"pbti.factor": [0.0, 0.3, 0.5, 1.0]}, "pbti.factor = [0, 0.3, 0.5, 1]: holds 4 points but pbti.alpha holds 5"),
    ({"pbti.alpha": [0.05, 0.25, 0.5, 0.75, 1.0]}, "pbti.alpha[0] = 0.05:"),
    ({"pbti.alpha": [0.0, 0.25, 0.25, 0.75, 1.0]}, "pbti.alpha[2] = 0.25:"),
    ({"pbti.alpha": MISSING}, "pbti.alpha: missing"),
    ({"pbti.n": 1}, "pbti.n = 1:"),
    ({"pbti.n": "0.25"}, 'pbti.n = "0.25": must be a real number'),
    ({"pbti.n_mu": 0}, "pbti.n_mu = 0:"),
    ({"pbti.n_sigma": 0}, "pbti.n_sigma = 0:"),
    ({"pbti.sigma_ref": -4.0}, "pbti.sigma_ref = -4:"),
    ({"pbti.area_ref": 0}, "pbti.area_ref = 0:"),
    ({"pbti.m": 3}, "pbti.m = 3: unknown key"),
    ({"pbti": 3}, "pbti = 3: must be a table"),
]


@pytest.mark.parametrize("changes, message", PBTI_LIMITS, ids=[message for _, message in PBTI_LIMITS])
def test_pbti_limit(tmp_path, changes, message):
    with pytest.raises(ProfileError) as caught:
        load(variant(tmp_path, changes, PBTI))
    assert len(caught.value.errors) == 1
    assert caught.value.errors[0].startswith(message)


def test_pbti_errors_are_one_line_each_on_the_command(tmp_path, capsys):
    path = variant(tmp_path, {"pbti.k": -1e-12, "pbti.factor": [0.0, 0.61, 0.42, 0.75, 1.0]}, PBTI)
    assert check_command(path) == 2
    assert capsys.readouterr().err.splitlines() == [
        "pbti.k = -1e-12: must be > 0",
        "pbti.factor[2] = 0.42: must not be less than pbti.factor[1] = 0.61, since more time under stress never "
        "gives less shift",
    ]


# pbti.n is 0.25 in the case; its own median is judged against it, not against model.n
@pytest.mark.parametrize("median, warned", [(0.25 * 1.0999, False), (0.25 * 1.1001, True),
                                            (0.25 * 0.9001, False), (0.25 * 0.8999, True)])
def test_pbti_n_median_against_pbti_n(tmp_path, median, warned):
    warnings = load(variant(tmp_path, {"pbti.n_mu": math.log(median)}, PBTI)).warnings
    assert len(warnings) == warned
    assert all(warning.startswith("pbti.n_mu = ") and "pbti.n = 0.25" in warning for warning in warnings)


# hv laws

HV = Path(__file__).parent / "cases" / "eol_hv.toml"


def test_hv_profile():
    profile = load(HV)
    assert profile.hv_mechanisms == ("nbti_hv", "pbti_hv") and profile.warnings == ()
    assert profile.mechanisms == ("nbti", "pbti")

    # ln t = 19.56991 as above, t ** 0.16 = exp(3.131186) = 22.901 and t ** 0.22 = exp(4.305380) = 74.098
    # k * t ** n = 1.2e-3 * 22.901 = 27.48 mV and 6.0e-4 * 74.098 = 44.46 mV, times the factor at alpha 0.7:
    # 0.6 + 0.2 / 0.25 * 0.2 = 0.76 and 0.45 + 0.2 / 0.25 * 0.25 = 0.65
    assert profile.nbti_hv.shift(1.0) == pytest.approx(27.48e-3, rel=1e-3)
    assert profile.pbti_hv.shift(1.0) == pytest.approx(44.46e-3, rel=1e-3)
    assert profile.nbti_hv.shift(0.7) == pytest.approx(0.76 * 27.48e-3, rel=1e-3)
    assert profile.pbti_hv.shift(0.7) == pytest.approx(0.65 * 44.46e-3, rel=1e-3)
    assert (profile.nbti_hv.voltage, profile.nbti_hv.voltage_exponent) == (3.3, 3.0)
    assert (profile.pbti_hv.voltage, profile.pbti_hv.voltage_exponent) == (3.3, None)

    # the lv laws are those of the profile without hv tables, and each hv law differs from its lv one by over 10%
    plain = load(PBTI)
    assert (profile.nbti, profile.pbti) == (plain.nbti, plain.pbti)
    assert plain.hv_mechanisms == () and plain.nbti_hv is None and plain.pbti_hv is None
    for alpha in (0.3, 0.7, 1.0):
        assert profile.nbti_hv.shift(alpha) != pytest.approx(profile.nbti.shift(alpha), rel=0.1)
        assert profile.pbti_hv.shift(alpha) != pytest.approx(profile.pbti.shift(alpha), rel=0.1)


def test_rewritten_hv_profile_loads(tmp_path):
    again = load(variant(tmp_path, {}, HV))
    assert (again.nbti_hv, again.pbti_hv) == (load(HV).nbti_hv, load(HV).pbti_hv)


def test_one_hv_table_alone(tmp_path):
    path = tmp_path / "nbti_hv_alone.toml"
    path.write_text(HV.read_text().split("\n[pbti_hv]")[0])
    profile = load(path)
    assert profile.hv_mechanisms == ("nbti_hv",) and profile.pbti_hv is None


HV_LIMITS = [
    ({"nbti_hv.k": MISSING}, "nbti_hv.k: missing"),
    ({"nbti_hv.k": -1e-12}, "nbti_hv.k = -1e-12: must be > 0"),
    ({"nbti_hv.voltage": 0}, "nbti_hv.voltage = 0: must be > 0 V"),
    ({"nbti_hv.voltage": -3.3}, "nbti_hv.voltage = -3.3: must be > 0 V"),
    ({"nbti_hv.voltage": MISSING}, "nbti_hv.voltage: missing"),
    ({"nbti_hv.voltage": "3.3 V"}, 'nbti_hv.voltage = "3.3 V": must be a real number'),
    ({"nbti_hv.voltage_exponent": 0}, "nbti_hv.voltage_exponent = 0: must be > 0"),
    ({"nbti_hv.voltage_exponent": -1e-9}, "nbti_hv.voltage_exponent = -1e-09: must be > 0"),
    ({"nbti_hv.n": 1}, "nbti_hv.n = 1:"),
    ({"nbti_hv.n_sigma": 0}, "nbti_hv.n_sigma = 0:"),
    ({"nbti_hv.area_ref": 0}, "nbti_hv.area_ref = 0:"),
    ({"nbti_hv.factor": [0.0, 0.4, 0.6, 0.8, 0.99]}, "nbti_hv.factor[4] = 0.99:"),
    ({"nbti_hv.alpha": MISSING}, "nbti_hv.alpha: missing"),
    ({"nbti_hv.m": 3}, "nbti_hv.m = 3: unknown key"),
    ({"nbti_hv": 3}, "nbti_hv = 3: must be a table"),
    ({"pbti_hv.k": MISSING}, "pbti_hv.k: missing"),
    ({"pbti_hv.k": -1e-12}, "pbti_hv.k = -1e-12: must be > 0"),
    ({"pbti_hv.voltage": 0}, "pbti_hv.voltage = 0: must be > 0 V"),
    ({"pbti_hv.voltage_exponent": 0}, "pbti_hv.voltage_exponent = 0: must be > 0"),
    ({"pbti_hv.factor": [0.0, 0.45, 0.2, 0.7, 1.0]}, "pbti_hv.factor[2] = 0.2: must not be less than pbti_hv.factor[1]"),
    ({"lv_hv.k": 1}, "[lv_hv]: unknown table"),
]


@pytest.mark.parametrize("changes, message", HV_LIMITS, ids=[message for _, message in HV_LIMITS])
def test_hv_limit(tmp_path, changes, message):
    with pytest.raises(ProfileError) as caught:
        load(variant(tmp_path, changes, HV))
    assert len(caught.value.errors) == 1
    assert caught.value.errors[0].startswith(message)


@pytest.mark.parametrize("key", ["nbti_hv.voltage", "nbti_hv.voltage_exponent", "pbti_hv.voltage"])
def test_hv_voltage_just_above_0_passes(tmp_path, key):
    section, name = key.split(".")
    assert getattr(getattr(load(variant(tmp_path, {key: 1e-9}, HV)), section), name) == 1e-9


def test_hv_errors_are_one_line_each_on_the_command(tmp_path, capsys):
    path = variant(tmp_path, {"nbti_hv.voltage": 0, "pbti_hv.k": MISSING}, HV)
    assert check_command(path) == 2
    assert capsys.readouterr().err.splitlines() == ["nbti_hv.voltage = 0: must be > 0 V", "pbti_hv.k: missing"]


# nbti_hv.n is 0.16 in the case; its own median is judged against it
@pytest.mark.parametrize("median, warned", [(0.16 * 1.0999, False), (0.16 * 1.1001, True),
                                            (0.16 * 0.9001, False), (0.16 * 0.8999, True)])
def test_hv_n_median_against_its_own_n(tmp_path, median, warned):
    warnings = load(variant(tmp_path, {"nbti_hv.n_mu": math.log(median)}, HV)).warnings
    assert len(warnings) == warned
    assert all(warning.startswith("nbti_hv.n_mu = ") and "nbti_hv.n = 0.16" in warning for warning in warnings)
