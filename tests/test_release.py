import subprocess
import sys
from pathlib import Path

import pytest

from icwear import release

ROOT = Path(__file__).parent.parent
BASES = ["typ_1p20V_25C", "slow_1p08V_125C"]
ONE, TWO = "a" * 64, "b" * 64


def library(path, comment):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'library (icwear_test) {{\n  comment : "{comment}";\n  delay_model : table_lookup;\n'
                    '  cell (sg13g2_inv_1) {\n    area : 5.4432;\n  }\n}\n')
    return path


def libraries(out, digests):
    for (base, aged), value in zip([(base, aged) for base in BASES for aged in (False, True)], digests):
        library(out / "liberty" / f"{'eol_' if aged else ''}{base}.lib", f"icwear corner, inputs sha256 {value}")


# input digest

def test_libraries_of_one_digest_pass(tmp_path):
    libraries(tmp_path, [ONE] * 4)
    assert release.check_digests(tmp_path, BASES) == ONE


@pytest.mark.parametrize("position", range(4))
def test_one_library_of_other_inputs_stops_the_release(tmp_path, position):
    digests = [ONE] * 4
    digests[position] = TWO
    libraries(tmp_path, digests)
    with pytest.raises(release.ReleaseError, match="different inputs"):
        release.check_digests(tmp_path, BASES)


def test_missing_library_or_digest_fails(tmp_path):
    libraries(tmp_path, [ONE] * 4)
    (tmp_path / "liberty" / "eol_slow_1p08V_125C.lib").unlink()
    with pytest.raises(release.ReleaseError, match="no library"):
        release.check_digests(tmp_path, BASES)
    library(tmp_path / "liberty" / "eol_slow_1p08V_125C.lib", "icwear corner, inputs sha256 abc")
    with pytest.raises(release.ReleaseError, match="0 input digests"):
        release.check_digests(tmp_path, BASES)
    library(tmp_path / "liberty" / "eol_slow_1p08V_125C.lib", f"inputs sha256 {ONE} inputs sha256 {ONE}")
    with pytest.raises(release.ReleaseError, match="2 input digests"):
        release.check_digests(tmp_path, BASES)
    with pytest.raises(release.ReleaseError, match="no corners"):
        release.check_digests(tmp_path, [])


def test_digest_command_exits_1_on_two_digests(tmp_path):
    libraries(tmp_path, [ONE, ONE, ONE, TWO])
    done = subprocess.run([sys.executable, "-m", "icwear.release", "digest", "--out", str(tmp_path), *BASES],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "different inputs" in done.stderr


def test_digest_follows_the_profile(tmp_path):
    profile = tmp_path / "profile.toml"
    profile.write_text((ROOT / "tests" / "cases" / "eol.toml").read_text())
    first = release.inputs_digest(profile)
    assert release.inputs_digest(profile) == first
    profile.write_text(profile.read_text() + "\n")
    assert release.inputs_digest(profile) != first


# worst arc

def item(name, table, low, high):
    return {"name": name, "status": "pass", "gate": True, "table_ps": table, "ngspice_ps": [low, high]}


def test_arc_ratio_by_hand():
    # delay against the slowest state: |102 - 100| over max(5% of 100, 2) ps
    assert release.arc_ratio(item("c/typ/delay/A->Y/rise", 102.0, 95.0, 100.0)) == pytest.approx(0.4)
    # a slew inside the range of the states is at 0, outside it by its distance over max(5%, 2 ps)
    assert release.arc_ratio(item("c/typ/slew/A->Y/rise", 50.0, 48.0, 52.0)) == 0.0
    assert release.arc_ratio(item("c/typ/slew/A->Y/rise", 50.0, 20.0, 49.0)) == pytest.approx(1 / 2.45)
    assert release.arc_ratio(item("c/typ/slew/A->Y/rise", 18.0, 20.0, 49.0)) == pytest.approx(1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_arc_in_either_order(reverse):
    items = [item("c/typ/delay/A->Y/rise", 102.0, 95.0, 100.0), item("c/typ/delay/B->Y/fall", 97.0, 99.0, 100.0),
             {"name": "c/typ/capacitance/A", "status": "pass", "text": ""}]
    report = {"checks": {"arcs": {"items": items[::-1] if reverse else items}},
              "figures": {"kit_median_error_typ_plain_pct": 3.3}}
    found = release.summarise(report)["typ"]
    assert found["arcs"] == 2 and found["median"] == 3.3
    assert found["worst"] == (pytest.approx(0.6), "c/typ/delay/B->Y/fall")


def test_report_without_arcs_or_with_a_garbled_median_fails():
    with pytest.raises(release.ReleaseError, match="no arcs check"):
        release.summarise({"checks": {}})
    with pytest.raises(release.ReleaseError, match="not a number"):
        release.summarise({"checks": {"arcs": {"items": []}}, "figures": {"kit_median_error_typ_plain_pct": "3%"}})


def test_report_of_the_release_sign_off_reads_back():
    # the shape of report.json that signoff 1.6c wrote for the release sign-off of commit ecbfcad, cut to two items
    report = {"verdict": "PASS", "figures": {"kit_median_error_typ_1p20V_25C_plain_pct": 2.4250368392089663},
              "checks": {"arcs": {"items": [
                  {"name": "sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall", "status": "pass", "gate": True,
                   "text": "the table gives 1245 ps at slew 1263 ps (a straight ramp), load 300 fF; ngspice 1243 ps",
                   "table_ps": 1244.93, "ngspice_ps": [1242.9865000672435, 1242.9865000672435]},
                  {"name": "sg13g2_inv_1/typ_1p20V_25C/capacitance/A", "status": "pass", "text": ""}]}}}
    found = release.summarise(report)["typ_1p20V_25C"]
    assert found["arcs"] == 1 and found["median"] == pytest.approx(2.4250368)
    assert found["worst"][0] == pytest.approx((1244.93 - 1242.9865) / max(0.05 * 1242.9865, 2.0))


# release report

def report(verdict="SIGNOFF PASS icwear-release: every check passed", pending=("test:history_start_state",)):
    corners = {"typ_1p20V_25C": {"arcs": 2, "worst": (0.6, "c/typ_1p20V_25C/delay/B->Y/fall"), "median": 3.3}}
    costs = {base: {"wall": 100.0, "cpu": 700.0, "jobs": 8, "transients": 4400, "simulated": 2100, "cached": 30,
                    "points": 400} for base in BASES}
    return release.report_text(corners, costs, BASES, ONE, "0123456789abcdef0123456789abcdef01234567",
                               "make release release-signoff", "R-1", verdict, list(pending))


def test_release_report_reads_back():
    text = report()
    assert release.check_report(text, ["test:history_start_state"]) == []
    assert "| eol_slow_1p08V_125C | 0 | - | - |" in text
    assert "| slow_1p08V_125C | 100 | 700 | 8 | 0.88 | 4400 | 2100 | 30 | 400 | 11.0 | 1.75 |" in text
    assert "Cells of each library" not in text
    assert release.check_report(report(pending=()), []) == []


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("    SIGNOFF PASS icwear-release: every check passed\n", ""), "0 verdict lines"),
    (lambda text: text.replace("SIGNOFF PASS icwear-release", "SIGNOFF PASSED icwear-release"), "cannot read"),
    (lambda text: text.replace("SIGNOFF PASS icwear-release", "SIGNOFF PASS icwear-eol"), "cannot read"),
    (lambda text: text + "SIGNOFF FAIL icwear-release\n", "2 verdict lines"),
    (lambda text: text.replace("Commit: `0123", "Commit: `x123"), "no commit"),
    (lambda text: text.replace(f"`{ONE}`", "`abc`"), "no input digest"),
    (lambda text: text.replace("signed off but not cut", "released"), "not cut"),
    (lambda text: text.replace("- `test:history_start_state`", ""), "does not name the pending rows"),
])
def test_garbled_release_report_fails(change, message):
    text = change(report())
    problems = release.check_report(text, ["test:history_start_state"])
    assert any(message in problem for problem in problems), problems


def test_a_row_added_at_the_commit_must_be_named():
    problems = release.check_report(report(), ["test:history_start_state", "corner:others"])
    assert any("corner:others" in problem for problem in problems)


@pytest.mark.parametrize("text", ["", "some words\n", "SIGNOFF NOKIT icwear-release\n"])
def test_missing_or_garbled_verdict_of_the_run_fails(tmp_path, text):
    printed = tmp_path / "signoff.txt"
    printed.write_text(text)
    with pytest.raises(release.ReleaseError, match="not a verdict"):
        release.verdict_line(printed)


def test_committed_release_report_holds():
    path = ROOT / "reports" / "release.md"
    assert path.is_file(), "no release report"
    done = subprocess.run([sys.executable, "-m", "icwear.release", "check", str(path)], capture_output=True,
                          text=True, timeout=60, cwd=ROOT)
    assert done.returncode == 0, done.stderr


# cells of the variants

def test_variants_list_the_cells_of_the_request():
    import tomllib
    configuration = tomllib.loads((ROOT / "signoff" / "icwear.toml").read_text())
    assert release.cell_problems(configuration["library"]["cells"]) == []
    makefile = (ROOT / "Makefile").read_text()
    request = makefile.split("REQUEST_CELLS = ", 1)[1].split("\n", 1)[0].split(",")
    assert release.cell_problems(["sg13g2_inv_1", *request]) == []
    bases = makefile.split("RELEASE_BASES = ", 1)[1].split("\n", 1)[0].split()
    built = ["typ_1p20V_25C", *makefile.split("CI_SMALL_BASES = ", 1)[1].split("\n", 1)[0].split()]
    assert configuration["include"][1] == "signoff/icwear-$build.corners.toml"
    for variant, libraries in (("eol", built), ("release", bases)):
        corners = tomllib.loads((ROOT / "signoff" / f"icwear-{variant}.corners.toml").read_text())["corner"]
        assert {corner["name"] for corner in corners} == {name for base in bases for name in (base, f"eol_{base}")}
        assert {corner["name"] for corner in corners if corner.get("lib")} == \
            {name for base in libraries for name in (base, f"eol_{base}")}


@pytest.mark.parametrize("cells, problem", [
    (release.RELEASE[1:], "sg13g2_inv_1 is missing"),
    ((*release.RELEASE, "nokit_inv_1"), "nokit_inv_1 is not a cell of the release"),
    ((*release.RELEASE, "sg13g2_buf_8"), "sg13g2_buf_8 is listed twice"),
])
def test_a_cell_missing_or_extra_fails(cells, problem):
    assert release.cell_problems(cells) == [problem]


# cells of each library

def merged(path, cells):
    path.parent.mkdir(parents=True, exist_ok=True)
    body = "".join(f"  cell ({cell}) {{\n    area : 5.4432;\n  }}\n" for cell in cells)
    path.write_text(f'library (icwear_test) {{\n  comment : "inputs sha256 {ONE}";\n{body}}}\n')
    return path


def cell_table(tmp_path, lacking):
    for base in BASES:
        for name in (base, f"eol_{base}"):
            merged(tmp_path / "liberty" / f"{name}.lib", [cell for cell in release.RELEASE
                                                         if cell not in lacking.get(name, ())])
    libraries = release.release_libraries(tmp_path, BASES)
    text = release.report_text({}, {base: {"wall": 100.0, "cpu": 700.0, "jobs": 8, "transients": 4400,
                                           "simulated": 2100, "cached": 30, "points": 400} for base in BASES},
                               BASES, ONE, "0" * 40, "make release", "R-1", "SIGNOFF PASS icwear-release", [],
                               libraries=libraries)
    return text.split("## Cells of each library", 1)[1].splitlines()


def test_a_library_lacking_one_cell(tmp_path):
    rows = cell_table(tmp_path, {"eol_slow_1p08V_125C": ["sg13g2_ebufn_2"]})
    assert "| library | sg13g2_inv_1 | sg13g2_a221oi_1 | sg13g2_mux4_1 | sg13g2_xnor2_1 | sg13g2_ebufn_2 " \
           "| sg13g2_buf_8 | sg13g2_nor2b_1 |" in rows
    assert "| eol_slow_1p08V_125C | x | x | x | x | - | x | x |" in rows
    assert "| slow_1p08V_125C | x | x | x | x | x | x | x |" in rows


def test_two_libraries_lacking_different_cells(tmp_path):
    rows = cell_table(tmp_path, {"typ_1p20V_25C": ["sg13g2_mux4_1"], "eol_slow_1p08V_125C": ["sg13g2_a221oi_1"]})
    assert "| typ_1p20V_25C | x | x | - | x | x | x | x |" in rows
    assert "| eol_typ_1p20V_25C | x | x | x | x | x | x | x |" in rows
    assert "| eol_slow_1p08V_125C | x | - | x | x | x | x | x |" in rows


def test_a_missing_library_fails_the_cell_table(tmp_path):
    for base in BASES:
        merged(tmp_path / "liberty" / f"{base}.lib", release.RELEASE)
    with pytest.raises(release.ReleaseError, match="no library .*eol_typ_1p20V_25C.lib"):
        release.release_libraries(tmp_path, BASES)


@pytest.mark.parametrize("text, message", [
    ("", "does not start with a library group"),
    ("cell (sg13g2_inv_1) {\n}\n", "does not start with a library group"),
    ("library (icwear_test) {\n  cell (sg13g2_inv_1) {\n  }\n", "unbalanced braces"),
    ("library (icwear_test) {\n  cell (sg13g2_inv_1) {\n  }\n}\n}\n", "text follows"),
    ("library (icwear_test) {\n  delay_model : table_lookup;\n}\n", "holds no cell"),
    ("library (icwear_test) {\n  cell (nokit_inv_1) {\n  }\n}\n", "not a cell of the release"),
])
def test_an_unreadable_library_fails_the_cell_table(tmp_path, text, message):
    path = tmp_path / "typ_1p20V_25C.lib"
    path.write_text(text)
    with pytest.raises(release.ReleaseError, match=message):
        release.library_cells(path)


# histograms per fresh corner

HISTOGRAMS = """# Fresh tables against the kit at typ_1p20V_25C

## Fresh tables against the kit

Some words.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at | slew (ps) |
|---|---|---|---|---|---|---|---|
| cell_rise | when | 196 | 1.38 | 4.32 | +7.92 | sg13g2_xnor2_1 A to Y when !B | 2507.4 |

### Kit below its own side states
"""


def test_histogram_rows_read_back(tmp_path):
    path = tmp_path / "histograms.md"
    path.write_text(HISTOGRAMS)
    rows = release.histogram_rows(path)
    assert rows[2] == "| cell_rise | when | 196 | 1.38 | 4.32 | +7.92 | sg13g2_xnor2_1 A to Y when !B |"
    assert len(rows) == 3


@pytest.mark.parametrize("change", [lambda text: text.replace("## Fresh tables against the kit\n", "## Other\n"),
                                    lambda text: text.replace("| table | kind |", "| kind | table |"),
                                    lambda text: text.replace(" | sg13g2_xnor2_1 A to Y when !B | 2507.4 |", " |")])
def test_garbled_histograms_fail(tmp_path, change):
    path = tmp_path / "histograms.md"
    path.write_text(change(HISTOGRAMS))
    with pytest.raises(release.ReleaseError):
        release.histogram_rows(path)


def test_release_report_of_a_sign_off_that_did_not_pass_says_so():
    verdict = "SIGNOFF FAIL icwear-release (not signed off): 5 passed; failed: spec"
    text = report(verdict=verdict)
    assert "The build is not signed off" in text and "signed off but not cut" not in text
    assert "- `test:history_start_state`" in text
    assert release.check_report(text, ["test:history_start_state"]) == []
    assert release.check_report(report(verdict=verdict, pending=()), []) == []
    # a failed verdict reported as signed off, and a passed one reported as not signed off
    claimed = text.replace("The build is not signed off, because the verdict of its sign-off is not SIGNOFF PASS.",
                           "The build is signed off but not cut, because")
    assert any("does not say that the build is not signed off" in problem
               for problem in release.check_report(claimed, ["test:history_start_state"]))
    passed = report().replace("The build is signed off but not cut", "The build is not signed off")
    assert any("says that the build is not signed off" in problem
               for problem in release.check_report(passed, ["test:history_start_state"]))
