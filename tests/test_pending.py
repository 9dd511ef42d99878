from pathlib import Path

import pytest

from icwear import pending

ROOT = Path(__file__).parent.parent


def test_the_project_list_holds_no_accuracy_gate():
    assert pending.check(ROOT / "signoff" / "pending", ROOT) == []


@pytest.mark.parametrize("key", ["check:timed_paths", "check:derate_playback", "check:disable_arcs",
                                 "icwear:check:timed_paths", "check:timed_path_eol", "check:derate_playback_eol",
                                 "check:timed-paths", "check:Timed_Paths", "check:paths", "check:three_state_disable",
                                 "output:derate_tcl", "test:timed_path_fanout_4", "check:mapping_derate",
                                 "test:derate_bound_adder4", "icwear:derate:sg13g2_ebufn_2"])
def test_an_accuracy_gate_cannot_stand_built_or_not(tmp_path, key):
    listed = tmp_path / "pending"
    listed.write_text(f"{key}   not built yet\n")
    assert "can never be pending" in pending.check(listed, tmp_path)[0]


def test_other_checks_may_stand(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("check:mapping   not built yet\n")
    assert pending.check(listed, tmp_path) == []


@pytest.mark.parametrize("key", ["icwear:arcs:sg13g2_inv_1", "icwear:reference", "icwear:arcs"])
def test_signoff_accuracy_checks_cannot_stand(tmp_path, key):
    listed = tmp_path / "pending"
    listed.write_text(f"{key}   some reason\n")
    assert pending.check(listed, tmp_path)


@pytest.mark.parametrize("text", ["icwear:spec:vth\n", "no-colon some reason\n"])
def test_garbled_row_fails(tmp_path, text):
    listed = tmp_path / "pending"
    listed.write_text(text)
    with pytest.raises(pending.PendingError):
        pending.rows(listed)


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 2


@pytest.mark.parametrize("key, variant, holds", [
    ("icwear:liberty:sg13g2_inv_1/*/present", "eol", True),
    ("icwear:liberty:sg13g2_inv_1/*/present", "release", True),
    ("icwear-eol:liberty:sg13g2_inv_1/*/present", "eol", True),
    ("icwear-eol:liberty:sg13g2_inv_1/*/present", "release", False),
    ("icwear-release:liberty:sg13g2_inv_1/*typ_1p20V_25C/present", "release", True),
    ("icwear-release:liberty:sg13g2_inv_1/*typ_1p20V_25C/present", "eol", False),
    ("icwear-eol:liberty:sg13g2_inv_1/typ_1p20V_25C/present", "eol", False),
    ("icwear-eol:liberty:sg13g2_nor2b_1/*/present", "eol", False),
])
def test_a_missed_cell_must_be_listed_for_its_variant_at_both_corners(tmp_path, key, variant, holds):
    listed = tmp_path / "pending"
    listed.write_text(f"{key}   missed between points\n")
    problems = pending.check(listed, tmp_path, missed=[("sg13g2_inv_1", "typ_1p20V_25C")], variant=variant)
    assert (problems == []) == holds, problems


def test_missed_files_of_both_variants(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("icwear-eol:liberty:sg13g2_inv_1/*slow_1p08V_125C/present   missed between points\n")
    missed = tmp_path / "slow_1p08V_125C.txt"
    missed.write_text("sg13g2_inv_1\n")
    assert pending.main([str(listed), str(missed)]) == 0
    assert pending.main([str(listed), "--variant", "release", str(missed)]) == 1
    assert pending.main([str(listed), "--variant", "nokit", str(missed)]) == 2
    assert pending.main([str(listed), "--variant"]) == 2


@pytest.mark.parametrize("key", ["icwear-eol:arcs:sg13g2_inv_1", "icwear-release:reference",
                                 "icwear-release:check:timed_paths", "icwear-eol:derate_playback"])
def test_gates_cannot_stand_under_either_variant(tmp_path, key):
    listed = tmp_path / "pending"
    listed.write_text(f"{key}   some reason\n")
    assert any("can never be pending" in problem for problem in pending.check(listed, tmp_path))


def test_both_variant_prefixes_are_accepted(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("icwear-eol:liberty:sg13g2_mux4_1/*/present   left out of the CI sample\n"
                      "icwear-release:spec:vth_shift_recovery   some reason\n")
    assert pending.check(listed, tmp_path) == []


def test_an_unknown_prefix_fails(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("icwear-nokit:mapping   some reason\nnokit:mapping   some reason\n")
    problems = pending.check(listed, tmp_path)
    assert len(problems) == 2 and all("must start with" in problem for problem in problems)
