import math
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

import batch
from conftest import CASES, load_profile
from icwear import fit, kit, vth

SIZES = "620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n"
HV_SIZES = "600n/450n,1200n/450n,2400n/450n,600n/900n,1200n/900n,2400n/900n"

# the synthetic set that power_law_n judges: n of the invented profile, the paper's stress times, 179 uV rms on
# every reading including the fresh one, 100 series per shift drawn in the order 20, 30, 50 mV from seed 1
SET_N = 0.2
SET_SHIFTS = (20e-3, 30e-3, 50e-3)
SET_JUDGED = (30e-3, 50e-3)

# k * T^n of the invented profile at 10 y and full duty, NBTI and PBTI
END_OF_LIFE = 9.0e-4 * 315576000.0 ** 0.2
PBTI_END_OF_LIFE = 4.5e-4 * 315576000.0 ** 0.25


def icwear(*arguments):
    return subprocess.run([sys.executable, "-m", "icwear", *arguments], capture_output=True, text=True, timeout=300)


def result(ratio, name, reading="paper"):
    return SimpleNamespace(ratio=ratio, size=SimpleNamespace(name=name), reading=reading)


# error ratio

@pytest.mark.parametrize("planted, error, expected", [
    (38e-3, 1.95e-3, 0.975),     # the 2 mV floor holds below 40 mV, where 5% would fail it
    (38e-3, -2.05e-3, 1.025),
    (42e-3, -2.05e-3, 2.05 / 2.1),    # 5% holds above 40 mV, where the floor would fail it
    (42e-3, 2.15e-3, 2.15 / 2.1),
])
def test_allowance_on_both_sides_of_40_mV(planted, error, expected):
    assert vth.error_ratio(planted + error, planted) == pytest.approx(expected, rel=1e-9)
    assert vth.allowance(planted) == pytest.approx(max(2e-3, 0.05 * planted), rel=1e-12)


@pytest.mark.parametrize("small, large", [(0.31, 0.47), (0.47, 0.31)])
def test_worst_size_in_both_orders(small, large):
    sizes = [result(small, "620n/180n"), result(large, "2480n/360n")]
    expected = max((small, "620n/180n"), (large, "2480n/360n"))
    assert vth.shift_error_ratio(sizes) == expected
    assert vth.shift_error_ratio(sizes[::-1]) == expected


def test_no_size_is_an_error():
    with pytest.raises(vth.VthError):
        vth.shift_error_ratio([])


def test_the_worst_size_is_taken_over_one_reading():
    with pytest.raises(vth.VthError, match="one reading"):
        vth.shift_error_ratio([result(0.3, "620n/180n"), result(0.4, "2480n/360n", "fixed_drain")])


def study_of(device, paper, fixed):
    return vth.Study(device, None, 3, 7, [], [], {"paper": (paper, "620n/180n"), "fixed_drain": (fixed, "2480n/360n")},
                     [], (0.0, 30e-3), 0.0, "")


@pytest.mark.parametrize("paper, fixed", [(0.46, 0.002), (0.002, 0.46)])
def test_each_device_judges_its_own_reading_in_both_orders(paper, fixed):
    assert study_of("sg13_lv_pmos", paper, fixed).shift_error_ratio == (paper, "620n/180n")
    assert study_of("sg13_lv_nmos", paper, fixed).shift_error_ratio == (fixed, "2480n/360n")


def size_result(reading, shifts, size=vth.Size(620e-9, 180e-9)):
    times = np.array(vth.STRESS_TIMES)
    shifts = np.asarray(shifts, dtype=float)
    readings = 0.4 + shifts[:, None] * (times[None, :] / times[-1]) ** 0.2
    return vth.SizeResult(size, reading, np.full(len(shifts), 0.2), 0.4, 0.46, 60e-3, readings, readings - 0.4, [],
                          0.0, 0.0, None, False)


def test_reading_ratio_against_a_hand_calculation():
    paper = size_result("paper", [5.0e-3, 6.0e-3, 8.0e-3])
    fixed = size_result("fixed_drain", [5.3e-3, 6.3e-3, 8.4e-3])
    # mean of 5.3/5, 6.3/6 and 8.4/8
    assert vth.reading_ratio(paper, fixed) == pytest.approx((1.06 + 1.05 + 1.05) / 3, rel=1e-9)


@pytest.mark.parametrize("paper, fixed, message", [
    (size_result("paper", [5e-3, 6e-3]), size_result("fixed_drain", [5e-3]), "samples"),
    (size_result("paper", []), size_result("fixed_drain", []), "samples"),
    (size_result("paper", [5e-3, 0.0]), size_result("fixed_drain", [5e-3, 1e-3]), "is 0 or not finite"),
    (size_result("paper", [5e-3, 6e-3]), size_result("fixed_drain", [5e-3, float("nan")]), "is 0 or not finite"),
    (size_result("fixed_drain", [5e-3]), size_result("paper", [5e-3]), "not fixed_drain of 620n/180n"),
    (size_result("paper", [5e-3]), size_result("fixed_drain", [5e-3], vth.Size(2480e-9, 360e-9)), "2480n/360n"),
])
def test_a_missing_or_garbled_reading_has_no_ratio(paper, fixed, message):
    with pytest.raises(vth.VthError, match=message):
        vth.reading_ratio(paper, fixed)


@pytest.mark.parametrize("series_error, end_error, expected", [(1.5e-3, 0.4e-3, 0.75), (0.4e-3, 1.2e-3, 0.6)])
def test_worst_point_of_a_size_in_both_orders(series_error, end_error, expected):
    times = np.array(vth.STRESS_TIMES)
    planted = 1e-3 * np.vstack([times ** 0.2, times ** 0.25])
    readings = 0.4 + planted.copy()
    readings[1, 9] += series_error
    found = vth.SizeResult(vth.Size(620e-9, 180e-9), "paper", np.array([0.2, 0.25]), 0.4, 0.4 + 20e-3 + end_error, 20e-3,
                           readings, planted, [], 0.0, 0.0, None, False)
    assert found.ratio == pytest.approx(expected, rel=1e-9)


# power-law fit

def test_fitted_n_against_a_hand_calculation():
    times = np.array(vth.STRESS_TIMES)
    readings = 0.41 + 1.7e-3 * times ** 0.23
    # two points of a noiseless power law give n = ln(shift ratio) / ln(time ratio)
    hand = math.log((readings[-1] - readings[0]) / (readings[8] - readings[0])) / math.log(20e3 / 200)
    found = fit.fit_power_law(times, readings)
    assert hand == pytest.approx(0.23, abs=1e-12)
    assert found.n == pytest.approx(hand, abs=1e-6)
    assert found.vth0 == pytest.approx(0.41, abs=1e-7)


def test_jacobian_error_against_lmfit():
    times = np.array(vth.STRESS_TIMES)
    k = 30e-3 / 20e3 ** SET_N
    found = fit.fit_power_law(times, fit.power_law(times, 0.4, k, SET_N))
    assert found.n_error == pytest.approx(fit.n_error(times, k, SET_N), rel=1e-3)


def test_a_falling_series_is_fitted_with_negative_k():
    times = np.array(vth.STRESS_TIMES)
    found = fit.fit_power_law(times, 0.4 - 2e-3 * times ** 0.2)
    assert found.k == pytest.approx(-2e-3, rel=1e-4) and found.n == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("times, readings, message", [
    ([0, 1, 2], [0.4, 0.401, 0.402], "at least 4"),
    ([0, 1, 2, 5], [0.4, 0.401, float("nan"), 0.402], "not finite"),
    ([1, 2, 5, 10], [0.4, 0.401, 0.402, 0.403], "start at 0"),
    ([0, 2, 1, 5], [0.4, 0.401, 0.402, 0.403], "increase"),
])
def test_a_garbled_series_is_refused(times, readings, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit_power_law(times, readings)


def test_lognormal_fit_against_the_closed_form():
    sample = np.random.default_rng(3).lognormal(-1.6, 0.3, 400)
    mu, sigma = fit.lognormal(sample)
    assert mu == pytest.approx(np.log(sample).mean(), abs=1e-5)
    assert sigma == pytest.approx(np.log(sample).std(), rel=1e-4)


@pytest.mark.parametrize("values", [[0.2, 0.21], [0.2, 0.0, 0.3], [0.2, float("inf"), 0.3]])
def test_lognormal_fit_refuses_bad_values(values):
    with pytest.raises(fit.FitError):
        fit.lognormal(values)


def test_qq_prefers_the_family_that_drew_the_sample():
    generator = np.random.default_rng(5)
    drawn = {"lognormal": generator.lognormal(-1.6, 0.5, 300), "normal": generator.normal(0.2, 0.03, 300)}
    for family, values in drawn.items():
        found = fit.quantiles(values, *fit.lognormal(values))
        if family == "lognormal":
            assert found.r_lognormal > found.r_normal
        else:
            assert found.r_normal > found.r_lognormal
        assert np.all(np.diff(found.ordered) >= 0)


# synthetic set

def test_the_synthetic_set_is_the_stated_one():
    assert vth.SYNTHETIC_SHIFTS == SET_SHIFTS and vth.JUDGED_SHIFTS == SET_JUDGED
    assert vth.SYNTHETIC_SERIES == 100 and vth.SYNTHETIC_SEED == 1 and fit.NOISE == 179e-6
    assert vth.STRESS_TIMES == (0, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 10e3, 12e3, 18e3, 20e3)
    assert load_profile("eol.toml").n == SET_N


@pytest.fixture(scope="module")
def synthetic_sets():
    return vth.synthetic(SET_N)


def test_judged_sets_resolve_n_and_20_mV_is_just_past_the_limit(synthetic_sets):
    past, *judged = synthetic_sets
    assert past.shift == 20e-3 and not past.judged
    assert 0.01 <= past.three_sigma < 0.0125
    assert past.unresolved == len(past.fits) == 100
    for entry in judged:
        assert entry.judged and entry.three_sigma < 0.01
        assert entry.unresolved == 0


def test_spread_of_n_agrees_with_the_jacobian(synthetic_sets):
    for entry in synthetic_sets:
        spread = np.std([found.n for found in entry.fits], ddof=1)
        assert 0.75 < spread / (entry.three_sigma / 3) < 1.25, entry.shift


def fake_set(shift, worst, three_sigma=0.005):
    fits = tuple(SimpleNamespace(n=SET_N + error, resolved=True) for error in (0.001, -worst, 0.0))
    return vth.SyntheticSet(shift, SET_N, three_sigma, fits)


@pytest.mark.parametrize("first, second", [(0.004, 0.006), (0.006, 0.004)])
def test_n_fit_error_takes_the_worst_judged_set_in_both_orders(first, second):
    sets = [fake_set(20e-3, 0.02, 0.0115), fake_set(30e-3, first), fake_set(50e-3, second)]
    expected = (0.006, 30e-3 if first > second else 50e-3)
    assert vth.n_fit_error(sets) == pytest.approx(expected, abs=1e-12)
    assert vth.n_fit_error(sets[::-1]) == pytest.approx(expected, abs=1e-12)


def test_a_judged_set_that_does_not_resolve_n_is_refused():
    sets = [fake_set(30e-3, 0.004, 0.0099), fake_set(50e-3, 0.004, 0.0100)]
    with pytest.raises(fit.FitError, match="50 mV"):
        vth.n_fit_error(sets)
    with pytest.raises(fit.FitError, match="judged shifts"):
        vth.n_fit_error(sets[:1])


# simulation

@pytest.fixture(scope="module")
def both(engine, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vth")
    return vth.study_size("sg13_lv_pmos", vth.Size(620e-9, 180e-9), 0, load_profile("eol.toml"), 3, 7, folder)


@pytest.fixture(scope="module")
def measured(both):
    return both["paper"]


def test_the_shift_is_planted_by_the_netlist_writer(tmp_path):
    subcircuit = vth.dut("sg13_lv_pmos", vth.Size(620e-9, 180e-9), tmp_path)
    assert vth.planted(subcircuit, 0.03) == ("Vnbti_XM1", pytest.approx(0.03, abs=1e-12))


def sweep_deck(shift):
    return "\n".join([
        "* icwear vth second method, source voltage swept",
        f".lib {kit.models()}/cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
        "XM1 0 Ginner S S sg13_lv_pmos w=620n l=180n ng=1 m=1",
        f"Vshift Ginner 0 DC {shift:.9g}",
        "Vsource S 0 DC 0.4",
        ".dc Vsource 0.25 0.6 0.0002",
        f".meas dc vth find v(s) when i(vsource)=-{0.1e-6 * 620 / 180:.9g}",
        ".end", ""])


def nmos_sweep_deck(shift):
    # the source sits below ground and the drawn current enters Vsource at S, so i(vsource) is positive
    return "\n".join([
        "* icwear vth second method, NMOS source voltage swept",
        f".lib {kit.models()}/cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
        "XM1 0 Ginner S S sg13_lv_nmos w=620n l=180n ng=1 m=1",
        f"Vshift Ginner 0 DC {-shift:.9g}",
        "Vsource S 0 DC -0.4",
        ".dc Vsource -0.6 -0.2 0.0002",
        f".meas dc vs find v(s) when i(vsource)={0.1e-6 * 620 / 180:.9g}",
        ".end", ""])


def test_fresh_and_aged_vth_against_a_swept_source(measured, tmp_path):
    # here the internal gate is placed 45.09 mV above the grounded gate by hand, not by the writer
    fresh = batch.run(tmp_path / "fresh", sweep_deck(0.0))["vth"]
    aged = batch.run(tmp_path / "aged", sweep_deck(END_OF_LIFE))["vth"]
    assert measured.eol_planted == pytest.approx(END_OF_LIFE, rel=1e-9)
    assert measured.fresh == pytest.approx(fresh, abs=20e-6)
    assert measured.aged - measured.fresh == pytest.approx(aged - fresh, abs=20e-6)


@pytest.fixture(scope="module")
def both_nmos(engine, tmp_path_factory):
    folder = tmp_path_factory.mktemp("vth_nmos")
    return vth.study_size("sg13_lv_nmos", vth.Size(620e-9, 180e-9), 0, load_profile("eol_pbti.toml"), 3, 7, folder)


@pytest.fixture(scope="module")
def measured_nmos(both_nmos):
    return both_nmos["paper"]


def test_the_nmos_shift_is_planted_below_the_driven_gate(tmp_path):
    subcircuit = vth.dut("sg13_lv_nmos", vth.Size(620e-9, 180e-9), tmp_path)
    assert vth.planted(subcircuit, 0.03) == ("Vpbti_XM1", pytest.approx(-0.03, abs=1e-12))
    text = vth.deck("sg13_lv_nmos", vth.Size(620e-9, 180e-9), subcircuit).text
    assert "\nIforce S 0 DC 3.44444444e-07\n" in text and "Vpbti_XM1 G_age_XM1 G DC 0\n" in text


@pytest.mark.parametrize("device, force, drain", [("sg13_lv_pmos", "0 Sfixed", "-0.05"),
                                                  ("sg13_lv_nmos", "Sfixed 0", "0.05")])
def test_the_fixed_drain_copy_shares_the_deck(tmp_path, device, force, drain):
    subcircuit = vth.dut(device, vth.Size(620e-9, 180e-9), tmp_path)
    text = vth.deck(device, vth.Size(620e-9, 180e-9), subcircuit).text
    # the drain follows the source, offset towards conduction
    assert f"\nXfixed Dfixed G Sfixed {subcircuit.name}\n" in text
    assert "\nEfollow Dfollow 0 Sfixed 0 1\n" in text and f"\nVfixed Dfixed Dfollow DC {drain}\n" in text
    assert f"\nIfixed {force} DC 3.44444444e-07\n" in text


@pytest.mark.parametrize("which", ["both", "both_nmos"])
def test_the_fixed_drain_reads_the_planted_shift(request, which):
    fixed = request.getfixturevalue(which)["fixed_drain"]
    assert np.all(vth.error_ratio(fixed.measured, fixed.planted) < 1e-3)
    assert fixed.aged - fixed.fresh == pytest.approx(fixed.eol_planted, abs=1e-6)
    assert fixed.fits[1].n == pytest.approx(fixed.exponents[1], abs=1e-5)


def test_nmos_vth_against_a_swept_source(measured_nmos, tmp_path):
    # Vth of the NMOS is minus its source voltage, and the internal gate is placed the shift below the grounded
    # gate by hand here
    fresh = -batch.run(tmp_path / "fresh", nmos_sweep_deck(0.0))["vs"]
    aged = -batch.run(tmp_path / "aged", nmos_sweep_deck(PBTI_END_OF_LIFE))["vs"]
    assert measured_nmos.eol_planted == pytest.approx(PBTI_END_OF_LIFE, rel=1e-9)
    assert 0.2 < fresh < 0.6
    assert measured_nmos.fresh == pytest.approx(fresh, abs=20e-6)
    assert measured_nmos.aged - measured_nmos.fresh == pytest.approx(aged - fresh, abs=20e-6)

    # the drain stays on the driven gate while the internal gate moves, so the extractor reads the shift a few
    # percent short, as for the PMOS; a swapped sign or a factor of 2 lies far outside
    assert 0.9 < (aged - fresh) / PBTI_END_OF_LIFE < 1.0


def test_the_nmos_series_rises_with_its_own_exponents(measured_nmos):
    assert np.all(np.diff(measured_nmos.measured, axis=1) > 0)
    assert measured_nmos.fits[1].n == pytest.approx(measured_nmos.exponents[1], abs=1e-3)
    assert np.median(measured_nmos.exponents) == pytest.approx(0.25, rel=0.3)


def test_fitted_n_of_a_measured_series_against_two_points(measured):
    shift = measured.measured[1]
    hand = math.log(shift[-1] / shift[8]) / math.log(20e3 / 200)
    assert measured.fits[1].n == pytest.approx(hand, abs=2e-5)
    assert measured.fits[1].n == pytest.approx(measured.exponents[1], abs=1e-3)


def test_every_point_of_the_series_is_measured(measured):
    assert measured.readings.shape == (3, 17)
    assert np.all(measured.measured[:, 0] == 0)
    assert np.all(np.diff(measured.measured, axis=1) > 0)


# command line

@pytest.mark.parametrize("device, profile, sizes", [
    ("sg13_lv_pmos", "eol.toml", ("620n/180n", "2480n/360n")),
    ("sg13_lv_nmos", "eol_pbti.toml", ("620n/180n", "2480n/360n")),
    ("sg13_hv_pmos", "eol_hv.toml", ("600n/450n", "2400n/900n")),
    ("sg13_hv_nmos", "eol_hv.toml", ("600n/450n", "2400n/900n")),
])
def test_a_small_run_prints_both_figures(tmp_path, device, profile, sizes):
    out = tmp_path / "vth"
    done = icwear("vth", "--device", device, "--sizes", ",".join(sizes), "--profile",
                  str(CASES / profile), "--samples", "4", "--out", str(out), "--build", str(tmp_path / "build"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"shift_error_ratio", "paper_shift_error_ratio", "fixed_drain_shift_error_ratio",
                            "n_fit_error"}
    assert all(math.isfinite(float(value)) for value in figures.values())
    judged = "fixed_drain" if device.endswith("nmos") else "paper"
    assert figures["shift_error_ratio"] == figures[f"{judged}_shift_error_ratio"]
    assert f"judged reading {judged}," in done.stdout
    for name in ("sizes.csv", "readings.csv", "series.csv", "fits.csv", "qq.csv", "synthetic.csv", "series.png",
                 "n.png", "qq.png", "vth.md"):
        assert (out / name).stat().st_size > 0, name
    with open(out / "sizes.csv") as handle:
        rows = [line.split(",")[:2] for line in handle.read().splitlines()[1:]]
    assert rows == [[size, reading] for size in sizes for reading in vth.READINGS]
    report = (out / "vth.md").read_text()
    assert f"| shift_error_ratio | {judged} |" in report
    assert f"planted by the {vth.netlist.GATE_SOURCES[device][0]} source" in report
    assert ("drawn out of" if device.endswith("nmos") else "forced into") in report
    if device.startswith("sg13_hv"):
        assert "typical hv models (mos_tt)" in report and "law stated at a stress voltage of 3.3 V" in report


@pytest.mark.parametrize("change, message", [
    ({"--profile": "nokit.toml"}, "cannot read the profile"),
    ({"--sizes": "620n/180n,620n-180n"}, "size '620n-180n': must be W/L"),
    ({"--sizes": "620n/180n,620/180"}, "size '620/180': must be W/L"),
    ({"--sizes": "620n/180n,0.62u/0.18u"}, "given twice"),
    ({"--device": "nokit_pmos"}, "device nokit_pmos: not a device of the kit ihp-sg13g2"),
    ({"--device": "sg13_hv_svaricap"}, "plants its shift on sg13_lv_pmos, sg13_lv_nmos, sg13_hv_pmos and "
                                       "sg13_hv_nmos alone"),
    ({"--device": "sg13_lv_nmos"}, "has no [pbti] table, and sg13_lv_nmos is aged by PBTI"),
    ({"--device": "sg13_hv_pmos", "--sizes": HV_SIZES}, "has no [nbti_hv] table, and sg13_hv_pmos is aged by hv NBTI"),
    ({"--device": "sg13_hv_nmos", "--sizes": HV_SIZES}, "has no [pbti_hv] table, and sg13_hv_nmos is aged by hv PBTI"),
    ({"--device": "sg13_hv_nmos", "--sizes": "600n/449n,600n/900n"}, "size 600n/449n: L is below 450n"),
    ({"--samples": "2"}, "needs at least 3"),
])
def test_bad_input_fails_with_its_message(tmp_path, change, message):
    options = {"--device": "sg13_lv_pmos", "--sizes": SIZES, "--profile": str(CASES / "eol.toml"),
               "--samples": "3", "--out": str(tmp_path / "vth"), "--build": str(tmp_path / "build")}
    if change.get("--profile"):
        change = {"--profile": str(tmp_path / change["--profile"])}
    options.update(change)
    done = icwear("vth", *[word for pair in options.items() for word in pair])
    assert done.returncode == 2
    assert message in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "vth").exists()


def test_a_failed_point_names_the_deck_and_the_point(engine, tmp_path):
    size = vth.Size(620e-9, 180e-9)
    subcircuit = vth.dut("sg13_lv_pmos", size, tmp_path)
    good = vth.deck("sg13_lv_pmos", size, subcircuit)
    # the fresh subcircuit has no Vnbti source, so the alter of the first point must fail
    broken = vth.Deck("vth_cc_without_source", good.text.replace(vth.netlist.aged(
        subcircuit, {"XM1": 0.0}, {"XM1": 1.0}), subcircuit.text()), good.files)
    assert "Vnbti" in good.text and "Vnbti" not in broken.text
    with pytest.raises(vth.SimulationError, match=r"vth_cc_without_source.*point sample 0 at 1 s"):
        vth.measure(broken, subcircuit, [("sample 0 at 1 s", 1e-3)])


# hv devices

@pytest.mark.parametrize("device, length, passes", [
    ("sg13_hv_nmos", 449e-9, False), ("sg13_hv_nmos", 450e-9, True),
    ("sg13_hv_pmos", 399e-9, False), ("sg13_hv_pmos", 400e-9, True),
    ("sg13_lv_pmos", 129e-9, False), ("sg13_lv_nmos", 130e-9, True),
])
def test_the_kit_minimum_length_of_each_device(device, length, passes):
    size = vth.Size(600e-9, length)
    problems = vth.length_problems(device, [vth.Size(1e-6, 1e-6), size])
    assert problems == ([] if passes else [f"size {size.name}: L is below {round(length * 1e9) + 1}n, the kit's "
                                           f"minimum for {device}"])


def test_the_hv_deck_takes_the_hv_models(tmp_path):
    size = vth.Size(600e-9, 450e-9)
    for device, prefix, source in (("sg13_hv_pmos", "Vnbti", 0.03), ("sg13_hv_nmos", "Vpbti", -0.03)):
        subcircuit = vth.dut(device, size, tmp_path)
        assert vth.planted(subcircuit, 0.03) == (f"{prefix}_XM1", pytest.approx(source, abs=1e-12))
        deck = vth.deck(device, size, subcircuit)
        assert f"\n.lib {kit.models()}/cornerMOShv.lib mos_tt\n" in deck.text and "cornerMOSlv" not in deck.text
        assert f"XM1 D G_age_XM1 S S {device} w=600n l=450n" in deck.text
        assert str(kit.models() / "cornerMOShv.lib") in map(str, deck.files)
        assert str(kit.models() / "sg13g2_moshv_mod.lib") in map(str, deck.files)
        assert not any("moslv" in str(path) for path in deck.files)
        # the fixed-drain copy starts above every hv reading
        start = 1.5 if device == "sg13_hv_pmos" else -1.5
        assert f"\n.nodeset v(Sfixed)={start:g}\n" in deck.text


def hv_sweep_deck(shift):
    return "\n".join([
        "* icwear vth second method, hv PMOS source voltage swept",
        f".lib {kit.models()}/cornerMOShv.lib mos_tt",
        ".temp 25",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
        "XM1 0 Ginner S S sg13_hv_pmos w=600n l=450n ng=1 m=1",
        f"Vshift Ginner 0 DC {shift:.9g}",
        "Vsource S 0 DC 0.6",
        ".dc Vsource 0.4 0.9 0.0002",
        f".meas dc vth find v(s) when i(vsource)=-{0.1e-6 * 600 / 450:.9g}",
        ".end", ""])


def test_hv_vth_against_a_swept_source(engine, tmp_path):
    # the hv NBTI law of the case at 10 y and full duty, 1.2e-3 * 315576000^0.16 = 27.481 mV, placed above the
    # grounded gate by hand here
    planted = 1.2e-3 * 315576000.0 ** 0.16
    measured = vth.study_size("sg13_hv_pmos", vth.Size(600e-9, 450e-9), 0, load_profile("eol_hv.toml"), 3, 7,
                              tmp_path / "study")["paper"]
    fresh = batch.run(tmp_path / "fresh", hv_sweep_deck(0.0))["vth"]
    aged = batch.run(tmp_path / "aged", hv_sweep_deck(planted))["vth"]
    assert measured.eol_planted == pytest.approx(planted, rel=1e-9) and planted == pytest.approx(27.481e-3, rel=1e-4)
    assert 0.4 < fresh < 0.9
    assert measured.fresh == pytest.approx(fresh, abs=20e-6)
    assert measured.aged - measured.fresh == pytest.approx(aged - fresh, abs=20e-6)


@pytest.mark.parametrize("three_sigma, text", [(0.01, "lies just past that limit"),
                                               (0.00999, "lies within it at n = 0.16 (0.00999)")])
def test_the_report_says_where_the_20_mV_set_lies(three_sigma, text):
    sets = [vth.SyntheticSet(shift, 0.16, value, ()) for shift, value in ((30e-3, 0.008), (20e-3, three_sigma))]
    assert vth.past_limit_text(sets) == text


def test_the_report_needs_the_20_mV_set():
    with pytest.raises(fit.FitError, match="no 20 mV set"):
        vth.past_limit_text([vth.SyntheticSet(30e-3, 0.16, 0.008, ())])
