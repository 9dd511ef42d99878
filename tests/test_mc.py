import csv
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, load_profile
from icwear import mc, vth
from icwear.spice.engine import Deck

SIZES = "620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n"
HV_SIZES = "600n/450n,1200n/450n,2400n/450n,600n/900n,1200n/900n,2400n/900n"

# sigma_ref 5 mV at area_ref 0.112 um2, and k * T^n at 10 y and full duty, of the invented profile, NBTI and PBTI
SIGMA_REF = 5e-3
AREA_REF = 0.112
MEAN = 9.0e-4 * 315576000.0 ** 0.2
PBTI_SIGMA_REF = 4e-3
PBTI_MEAN = 4.5e-4 * 315576000.0 ** 0.25


def icwear(*arguments):
    return subprocess.run([sys.executable, "-m", "icwear", *arguments], capture_output=True, text=True, timeout=600)


def sample(index, fresh, repeat):
    return mc.Sample(index, 1, np.zeros(2), np.array(fresh), np.zeros(2), np.array(repeat), False)


# slope

def test_slope_against_a_hand_calculation():
    # ln a = 0, ln 2, 2 ln 2 and ln sigma = ln 8, ln 4, ln 3: the middle point has no lever, so the
    # least-squares slope is (ln 3 - ln 8) / (2 ln 2)
    hand = math.log(3 / 8) / (2 * math.log(2))
    assert hand == pytest.approx(-0.70751, abs=1e-5)
    assert mc.log_fit([1.0, 2.0, 4.0], [8.0, 4.0, 3.0])[0] == pytest.approx(hand, abs=1e-12)
    assert mc.log_fit([4.0, 2.0, 1.0], [3.0, 4.0, 8.0])[0] == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("slope", [-1.0, -0.5, -0.85, -1.15])
def test_slope_of_synthetic_sigmas_with_a_known_slope(slope):
    areas = np.array([size.area_um2 for size in vth.parse_sizes(SIZES)[0]])
    found, intercept = mc.log_fit(areas, 5.0 * (areas / AREA_REF) ** slope)
    assert found == pytest.approx(slope, abs=1e-12)
    assert intercept == pytest.approx(math.log(5.0) - slope * math.log(AREA_REF), abs=1e-12)


def test_slope_error_of_the_six_sizes():
    # the six areas are 0.1116 um2 times 1, 2, 4, 2, 4, 8, so the sum of squares of ln a about its mean is
    # 5.5 (ln 2)^2, and a sigma of 100 samples carries 1 / sqrt(198) in ln sigma
    areas = [size.area_um2 for size in vth.parse_sizes(SIZES)[0]]
    assert mc.slope_error(areas, 100) == pytest.approx(1 / math.sqrt(198) / math.sqrt(5.5) / math.log(2), rel=1e-9)


@pytest.mark.parametrize("areas, sigmas, message", [
    ([0.2, 0.2], [1.0, 2.0], "two different areas"),
    ([0.1, 0.2], [1.0, 0.0], "above 0"),
    ([0.1, -0.2], [1.0, 2.0], "above 0"),
    ([0.1, 0.2], [1.0, float("nan")], "finite"),
    ([0.1, 0.2, 0.4], [1.0, 2.0], "one sigma per area"),
])
def test_the_slope_refuses_bad_input(areas, sigmas, message):
    with pytest.raises(mc.McError, match=message):
        mc.log_fit(areas, sigmas)


# drawn shifts

def test_shift_sigma_against_hand_values():
    profile = load_profile("eol.toml")
    small, _, _, _, _, large = vth.parse_sizes(SIZES)[0]
    assert mc.shift_sigma(profile, small) == pytest.approx(SIGMA_REF * AREA_REF / (0.62 * 0.18), rel=1e-9)
    assert mc.shift_sigma(profile, large) == pytest.approx(SIGMA_REF * AREA_REF / (2.48 * 0.36), rel=1e-9)
    assert mc.shift_sigma(profile, small) == pytest.approx(5.01792e-3, rel=1e-5)
    assert mc.shift_sigma(profile, large) == pytest.approx(0.627240e-3, rel=1e-5)


def test_drawn_shifts_take_the_mean_at_full_duty():
    profile = load_profile("eol.toml")
    small, _, _, _, _, large = vth.parse_sizes(SIZES)[0]
    fixed = SimpleNamespace(standard_normal=lambda count: np.array([1.0, -2.0])[:count])
    shifts = mc.draw_shifts(profile, [small, large], fixed)
    assert MEAN == pytest.approx(45.088e-3, rel=1e-4)
    assert shifts == pytest.approx([MEAN + 5.01792e-3, MEAN - 2 * 0.627240e-3], rel=1e-5)


def test_pbti_shifts_take_the_pbti_law():
    law = load_profile("eol_pbti.toml").pbti
    small, _, _, _, _, large = vth.parse_sizes(SIZES)[0]
    # 4 mV * 0.112 / (0.62 * 0.18) = 4.01434 mV and 4 mV * 0.112 / (2.48 * 0.36) = 0.501792 mV
    assert mc.shift_sigma(law, small) == pytest.approx(4.01434e-3, rel=1e-5)
    assert mc.shift_sigma(law, large) == pytest.approx(0.501792e-3, rel=1e-5)
    fixed = SimpleNamespace(standard_normal=lambda count: np.array([1.0, -2.0])[:count])
    assert PBTI_MEAN == pytest.approx(59.9775e-3, rel=1e-5)
    assert mc.draw_shifts(law, [small, large], fixed) == pytest.approx(
        [PBTI_MEAN + 4.01434e-3, PBTI_MEAN - 2 * 0.501792e-3], rel=1e-5)


def test_streams_follow_the_seed_and_the_sample():
    seeds = {}
    for seed in (0, 7, 8):
        for index in range(50):
            spice_seed, generator = mc.streams(seed, index)
            again, repeated = mc.streams(seed, index)
            assert spice_seed == again and generator.standard_normal(3) == pytest.approx(repeated.standard_normal(3))
            assert 1 <= spice_seed <= 2**31 - 1
            seeds[seed, index] = spice_seed
    assert len(set(seeds.values())) == len(seeds)


# repeated fresh reading

@pytest.mark.parametrize("first, second", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)])
def test_the_worst_repeat_in_both_orders(first, second):
    sizes = vth.parse_sizes("620n/180n,2480n/360n")[0]
    samples = [sample(0, [0.4, 0.38], [0.4 + first, 0.38]), sample(1, [0.41, 0.37], [0.41, 0.37 - second])]
    expected = (first, 0, "620n/180n") if first > second else (second, 1, "2480n/360n")
    assert mc.repeat_error(samples, sizes) == pytest.approx(expected, abs=1e-12)
    found = mc.repeat_error(samples[::-1], sizes)
    assert found[0] == pytest.approx(expected[0], abs=1e-12) and found[1:] == expected[1:]


@pytest.mark.parametrize("difference, passes", [(0.99e-6, True), (1.01e-6, False)])
def test_the_repeat_limit(difference, passes):
    sizes = vth.parse_sizes("620n/180n,2480n/360n")[0]
    samples = [sample(3, [0.4, 0.38], [0.4, 0.38 + difference])]
    if passes:
        assert mc.hold_repeat(samples, sizes)[1:] == (3, "2480n/360n")
    else:
        with pytest.raises(mc.McError, match="sample 3, 2480n/360n"):
            mc.hold_repeat(samples, sizes)


def test_no_sample_is_an_error():
    with pytest.raises(mc.McError):
        mc.repeat_error([], vth.parse_sizes(SIZES)[0])


# simulation

@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    return mc.build_duts("sg13_lv_pmos", vth.parse_sizes(SIZES)[0], tmp_path_factory.mktemp("mc"))


def test_fresh_vth_repeated_after_the_aged_point_agrees_within_1_uV(engine, duts):
    measured = mc.study_sample("sg13_lv_pmos", duts, load_profile("eol.toml"), 7, 0)
    assert np.max(np.abs(measured.repeat - measured.fresh)) < 1e-6
    assert np.all(vth.error_ratio(measured.shift, measured.planted) < 1)


@pytest.fixture(scope="module")
def nmos_duts(tmp_path_factory):
    return mc.build_duts("sg13_lv_nmos", vth.parse_sizes(SIZES)[0], tmp_path_factory.mktemp("mc_nmos"))


def test_an_nmos_sample_reads_its_pbti_shift(engine, nmos_duts):
    measured = mc.study_sample("sg13_lv_nmos", nmos_duts, load_profile("eol_pbti.toml"), 7, 0)
    assert np.max(np.abs(measured.repeat - measured.fresh)) < 1e-6
    assert np.all((0.2 < measured.fresh) & (measured.fresh < 0.7))

    # the drawn shifts lie about the PBTI mean, and the extractor reads each a few percent short (see test_vth)
    assert np.all(np.abs(measured.planted - PBTI_MEAN) < 5 * 4.1e-3)
    assert np.all((0.9 < measured.shift / measured.planted) & (measured.shift / measured.planted < 1.0))


def test_the_nmos_deck_draws_the_current_out_of_each_source(nmos_duts):
    spice_seed, _ = mc.streams(7, 3)
    text = mc.deck("sg13_lv_nmos", nmos_duts, 3, spice_seed).text
    assert text.count("Vpbti_XM1 ") == 6 and "Vnbti" not in text
    assert "\nXdut5 D G s5 vth_dut_2480n_360n\nIdut5 s5 0 DC 6.88888889e-07\n" in text
    source, value = vth.planted(nmos_duts[0].subcircuit, 0.03)
    assert nmos_duts[0].alter(0.03) == f"alter @v.xdut0.{source.lower()}[dc] = {value:.12g}" and value < 0


def test_a_reset_without_the_seed_draws_the_mismatch_again(engine, duts):
    # the hazard that the 1 uV test guards: ngspice sources a deck without its seed line again on reset
    spice_seed, _ = mc.streams(7, 0)
    seeded = mc.deck("sg13_lv_pmos", duts, 0, spice_seed)
    unseeded = Deck("mc_cc_unseeded", seeded.text.replace(f".option seed={spice_seed}\n", ""), seeded.files)
    assert unseeded.text != seeded.text
    vectors = [dut.source for dut in duts]
    engine.use(unseeded)
    first = engine.run(["op"], vectors)
    again = engine.run(["reset", "op"], vectors)
    assert max(abs(first[name][0] - again[name][0]) for name in vectors) > 1e-6


def test_the_deck_holds_the_seed_the_mismatch_models_and_the_writer_sources(duts):
    spice_seed, _ = mc.streams(7, 3)
    text = mc.deck("sg13_lv_pmos", duts, 3, spice_seed).text
    assert text.startswith("* icwear mc_cc")
    assert f".option seed={spice_seed}\n" in text and "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert text.count("Vnbti_XM1 ") == 6 and "reset" not in text
    source, value = vth.planted(duts[0].subcircuit, 0.03)
    assert duts[0].alter(0.03) == f"alter @v.xdut0.{source.lower()}[dc] = {value:.12g}"
    assert "\nXdut5 D G s5 vth_dut_2480n_360n\nIdut5 0 s5 DC 6.88888889e-07\n" in text


# command line

def read_samples(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def test_two_seeds_differ_and_one_seed_twice_gives_equal_files(tmp_path):
    out = tmp_path / "mc"
    options = ["--device", "sg13_lv_pmos", "--sizes", "620n/180n,2480n/360n", "--profile", str(CASES / "eol.toml"),
               "--samples", "3"]
    files = ("samples.csv", "sizes.csv", "sigma.png")

    # each run has its own cache, so that the second one simulates again
    first = icwear("mc", *options, "--seed", "7", "--out", str(out), "--build", str(tmp_path / "build_1"))
    assert first.returncode == 0, first.stderr
    figures = dict(line.split(" = ") for line in first.stdout.splitlines() if " = " in line)
    assert set(figures) == {"shift_slope", "fresh_slope"}
    assert all(math.isfinite(float(value)) for value in figures.values())
    written = {name: (out / name).read_bytes() for name in files}
    assert (out / "mc.md").stat().st_size > 0

    # mc.md is left out because it records the wall time and the cache use
    second = icwear("mc", *options, "--seed", "7", "--out", str(out), "--build", str(tmp_path / "build_2"))
    assert second.returncode == 0, second.stderr
    assert "0 of 3 samples served from the cache" in (out / "mc.md").read_text()
    for name in files:
        assert (out / name).read_bytes() == written[name], name

    other = icwear("mc", *options, "--seed", "8", "--out", str(tmp_path / "other"), "--build",
                   str(tmp_path / "build_3"))
    assert other.returncode == 0, other.stderr
    rows, other_rows = read_samples(out / "samples.csv"), read_samples(tmp_path / "other" / "samples.csv")
    assert len(rows) == len(other_rows) == 6
    for row, other_row in zip(rows, other_rows):
        for column in ("spice_seed", "fresh_V", "planted_mV"):
            assert row[column] != other_row[column], (row, other_row)


def test_a_small_nmos_run_prints_both_slopes(tmp_path):
    out = tmp_path / "mc"
    done = icwear("mc", "--device", "sg13_lv_nmos", "--sizes", "620n/180n,2480n/360n", "--profile",
                  str(CASES / "eol_pbti.toml"), "--samples", "3", "--out", str(out), "--build", str(tmp_path / "build"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"shift_slope", "fresh_slope"}
    report = (out / "mc.md").read_text()
    assert "PBTI law" in report and "Vpbti sources" in report and "drawn out of the source" in report
    assert f"({PBTI_MEAN * 1e3:.3f} mV" in report


@pytest.mark.parametrize("change, message", [
    ({"--profile": "nokit.toml"}, "cannot read the profile"),
    ({"--profile": "garbled.toml"}, "TOML syntax error"),
    ({"--sizes": "620n/180n,620n-180n"}, "size '620n-180n': must be W/L"),
    ({"--sizes": "1240n/180n,620n/360n"}, "at least two different areas"),
    ({"--device": "nokit_pmos"}, "device nokit_pmos: not a device of the kit ihp-sg13g2"),
    ({"--device": "sg13_hv_svaricap"}, "plants its shift on sg13_lv_pmos, sg13_lv_nmos, sg13_hv_pmos and "
                                       "sg13_hv_nmos alone"),
    ({"--device": "sg13_lv_nmos"}, "has no [pbti] table, and sg13_lv_nmos is aged by PBTI"),
    ({"--device": "sg13_hv_pmos", "--sizes": HV_SIZES}, "has no [nbti_hv] table, and sg13_hv_pmos is aged by hv NBTI"),
    ({"--device": "sg13_hv_pmos", "--sizes": "600n/399n,600n/900n"}, "size 600n/399n: L is below 400n"),
    ({"--samples": "1"}, "needs at least 2"),
    ({"--seed": "-1"}, "--seed -1: must be 0 or above"),
])
def test_bad_input_fails_with_its_message(tmp_path, change, message):
    (tmp_path / "garbled.toml").write_text("[model]\nk = = 9e-4\n")
    options = {"--device": "sg13_lv_pmos", "--sizes": SIZES, "--profile": str(CASES / "eol.toml"),
               "--samples": "2", "--seed": "7", "--out": str(tmp_path / "mc"), "--build": str(tmp_path / "build")}
    if change.get("--profile"):
        change = {"--profile": str(tmp_path / change["--profile"])}
    options.update(change)
    done = icwear("mc", *[word for pair in options.items() for word in pair])
    assert done.returncode == 2
    assert message in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "mc").exists()


# hv devices

# the hv laws of tests/cases/eol_hv.toml: NBTI sigma_ref 3 mV and PBTI 2.5 mV at area_ref 0.27 um2, k * T^n at 10 y
# and full duty
HV_MEAN = 1.2e-3 * 315576000.0 ** 0.16
HV_PBTI_MEAN = 6.0e-4 * 315576000.0 ** 0.22


def test_hv_shift_sigma_against_hand_values():
    profile = load_profile("eol_hv.toml")
    small, _, _, _, _, large = vth.parse_sizes(HV_SIZES)[0]
    # 3 mV * 0.27 / (0.6 * 0.45) = 3 mV and 3 mV * 0.27 / (2.4 * 0.9) = 0.375 mV; PBTI 2.5 mV and 0.3125 mV
    assert mc.shift_sigma(profile.nbti_hv, small) == pytest.approx(3e-3, rel=1e-9)
    assert mc.shift_sigma(profile.nbti_hv, large) == pytest.approx(0.375e-3, rel=1e-9)
    assert mc.shift_sigma(profile.pbti_hv, small) == pytest.approx(2.5e-3, rel=1e-9)
    assert mc.shift_sigma(profile.pbti_hv, large) == pytest.approx(0.3125e-3, rel=1e-9)
    fixed = SimpleNamespace(standard_normal=lambda count: np.array([1.0, -2.0])[:count])
    assert mc.draw_shifts(profile.nbti_hv, [small, large], fixed) == pytest.approx(
        [HV_MEAN + 3e-3, HV_MEAN - 2 * 0.375e-3], rel=1e-9)


@pytest.mark.parametrize("device, mean", [("sg13_hv_pmos", HV_MEAN), ("sg13_hv_nmos", HV_PBTI_MEAN)])
def test_an_hv_sample_reads_its_own_shift(engine, tmp_path, device, mean):
    duts = mc.build_duts(device, vth.parse_sizes(HV_SIZES)[0], tmp_path)
    measured = mc.study_sample(device, duts, load_profile("eol_hv.toml"), 7, 0)
    assert np.max(np.abs(measured.repeat - measured.fresh)) < 1e-6
    assert np.all((0.4 < measured.fresh) & (measured.fresh < 0.9))
    assert np.all(np.abs(measured.planted - mean) < 5 * 3e-3)
    assert np.all(vth.error_ratio(measured.shift, measured.planted) < 1)


def test_the_hv_deck_holds_the_hv_mismatch_models(tmp_path):
    duts = mc.build_duts("sg13_hv_nmos", vth.parse_sizes(HV_SIZES)[0], tmp_path)
    spice_seed, _ = mc.streams(7, 3)
    deck = mc.deck("sg13_hv_nmos", duts, 3, spice_seed)
    assert "cornerMOShv.lib mos_tt_mismatch\n" in deck.text and "cornerMOSlv" not in deck.text
    assert deck.text.count("Vpbti_XM1 ") == 6 and "Vnbti" not in deck.text
    assert "\nXdut5 D G s5 vth_dut_2400n_900n\nIdut5 s5 0 DC 2.66666667e-07\n" in deck.text
    assert any(Path(path).name == "sg13g2_moshv_mod_mismatch.lib" for path in deck.files)
    assert not any("moslv" in Path(path).name for path in deck.files)


def test_a_small_hv_run_prints_both_slopes(tmp_path):
    out = tmp_path / "mc"
    done = icwear("mc", "--device", "sg13_hv_pmos", "--sizes", "600n/450n,2400n/900n", "--profile",
                  str(CASES / "eol_hv.toml"), "--samples", "3", "--out", str(out), "--build", str(tmp_path / "build"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"shift_slope", "fresh_slope"}
    report = (out / "mc.md").read_text()
    assert "hv NBTI law stated at a stress voltage of 3.3 V" in report and "mos_tt_mismatch hv models" in report
    assert f"({HV_MEAN * 1e3:.3f} mV" in report
