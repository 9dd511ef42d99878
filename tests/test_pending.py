from pathlib import Path

import pytest

from icwear import pending

ROOT = Path(__file__).parent.parent


def test_the_project_list_holds_no_accuracy_gate():
    assert pending.check(ROOT / "signoff" / "pending", ROOT) == []


@pytest.mark.parametrize("key", ["check:timed_paths", "check:derate_playback", "check:disable_arcs",
                                 "icwear:check:timed_paths", "check:timed_path_eol", "check:derate_playback_eol",
                                 "check:timed-paths", "check:Timed_Paths", "check:paths", "check:three_state_disable",
                                 "output:derate_tcl", "test:timed_path_fanout_4"])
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


def test_a_missed_cell_must_be_listed(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("icwear:liberty:sg13g2_inv_1/*/present   missed between points\n")
    assert pending.check(listed, tmp_path, missed=["sg13g2_inv_1"]) == []
    assert pending.check(listed, tmp_path, missed=["sg13g2_nor2b_1"])


def test_an_unknown_prefix_fails(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("nokit:mapping   some reason\n")
    assert "must start with" in pending.check(listed, tmp_path)[0]
