import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icwear import derate, paths
from icwear.liberty.tables import read_tables

CASE = Path(__file__).parent / "cases" / "derate_ebufn"
BASE = "typ_1p20V_25C"
FRESH, AGED = CASE / "liberty" / f"{BASE}.lib", CASE / "liberty" / f"eol_{BASE}.lib"
INVERTER = paths.Stage("sg13g2_inv_1", "A", "Y", {})
BUFFER = paths.Stage("sg13g2_ebufn_2", "A", "Z", {"TE_B": 0})

# the enable buffer drives three inverter pins inside the chain, so its A to Z arc is timed at a load that a design
# gives it
CHAIN = [INVERTER, BUFFER, INVERTER]


def case_rows():
    with (CASE / "derate" / f"eol_{BASE}.csv").open(newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def derate_tcl(tmp_path_factory):
    path = tmp_path_factory.mktemp("derate_chain") / f"eol_{BASE}.tcl"
    derate.write_tcl(path, case_rows(), read_tables(FRESH), f"icwear_{BASE}")
    return path


@pytest.mark.parametrize("analysis", ["late", "early"])
def test_derate_of_the_enable_buffer_chain_within_the_bound(derate_tcl, tmp_path, analysis):
    found = paths.check_derate(FRESH, AGED, derate_tcl, BASE, tmp_path, CHAIN)
    bounds = [bound for bound in found if bound.analysis == analysis]
    for bound in bounds:
        print(paths.bound_line(f"eol_{BASE} derate", bound))
    assert [bound.launch for bound in bounds] == list(paths.LAUNCHES)
    assert all(bound.holds for bound in bounds), [paths.bound_line(f"eol_{BASE} derate", bound) for bound in bounds]


def test_early_derate_of_the_enable_buffer_into_the_chain_load_holds(derate_tcl, tmp_path):
    # a larger share lifts the early fall factor above the ratio of A to Z into 50 fF: at 40% it is 1.07488, and
    # the derated early path lies 0.012 ps after the aged one
    found = paths.check_derate(FRESH, AGED, derate_tcl, BASE, tmp_path, paths.library_chain(FRESH))
    early = next(bound for bound in found if (bound.launch, bound.analysis) == ("rise", "early"))
    print(paths.bound_line(f"eol_{BASE} derate", early))
    assert early.pessimism >= 0


def test_the_rule_takes_the_disable_at_slow_slews_out_of_the_early_rise_factor():
    # the disable's cell_fall is slowest at the slowest TE_B slew (104.2 ps fresh), where ageing takes most of it
    # away (15.9 ps), so its fresh delay is kept at any share and its aged delay is not
    rows, fresh = case_rows(), read_tables(FRESH)
    fresh_only = derate.extremes(rows, fresh, 0.0)[("sg13g2_ebufn_2", "rise", "early")]
    kept = derate.extremes(rows, fresh)[("sg13g2_ebufn_2", "rise", "early")]
    assert (fresh_only.row["timing_type"], fresh_only.row["table"]) == ("three_state_disable", "cell_fall")
    assert fresh_only.point.share > 1 and fresh_only.point.ratio < 0.5
    assert kept.point.ratio > 0.9


def test_the_rule_takes_the_enable_at_slow_slews_out_of_the_late_fall_factor():
    rows, fresh = case_rows(), read_tables(FRESH)
    every = derate.extremes(rows, fresh, 0.0)[("sg13g2_ebufn_2", "fall", "late")]
    kept = derate.extremes(rows, fresh)[("sg13g2_ebufn_2", "fall", "late")]
    assert every.row["timing_type"] == "three_state_enable" and every.point.share < derate.SHARE
    assert every.point.ratio > 1.9 and kept.point.ratio < 1.3
    assert kept.point.share >= derate.SHARE


@pytest.mark.parametrize("missing", ["derate file", "aged library"])
def test_a_missing_input_fails_the_gate(derate_tcl, tmp_path, missing):
    tcl = tmp_path / "nokit.tcl" if missing == "derate file" else derate_tcl
    aged = tmp_path / "nokit.lib" if missing == "aged library" else AGED
    assert paths.derate_outcomes(FRESH, aged, tcl, BASE, tmp_path, CHAIN) == ["error"]
    assert paths.exit_status(["pass", "error"]) == 2


def test_a_bounding_derate_file_passes_the_gate(derate_tcl, tmp_path):
    outcomes = paths.derate_outcomes(FRESH, AGED, derate_tcl, BASE, tmp_path, CHAIN)
    assert len(outcomes) == 4 and set(outcomes) <= {"pass", "miss"}


# the tool that measured the share

TOOL = Path(__file__).parent.parent / "tools" / "derate_share.py"


def run_tool(out, *arguments):
    return subprocess.run([sys.executable, str(TOOL), "--out", str(out), *arguments], capture_output=True, text=True,
                          timeout=300)


def test_the_share_tool_on_the_case(tmp_path):
    done = run_tool(CASE, "--shares", "0", "--to", str(tmp_path / "share.md"))
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "share.md").read_text()
    assert "| sg13g2_ebufn_2 | fall | late | 1.9805 |" in text
    assert f"| sg13g2_ebufn_2 | fall | late | {derate.SHARE:.0%} |" in text
    assert "not mapped" in text


@pytest.mark.parametrize("change", ["no derate file", "garbled derate file"])
def test_the_share_tool_without_its_inputs_cannot_run(tmp_path, change):
    shutil.copytree(CASE, tmp_path / "case")
    table = tmp_path / "case" / "derate" / f"eol_{BASE}.csv"
    if change == "no derate file":
        table.unlink()
    else:
        table.write_text("cell,related_pin\nsg13g2_inv_1,A\n")
    done = run_tool(tmp_path / "case", "--corners", BASE, "--to", str(tmp_path / "share.md"))
    assert done.returncode == 2 and "could not run" in done.stderr
    assert not (tmp_path / "share.md").exists()
