import json
import multiprocessing
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from icwear import studies

CASES = Path(__file__).parent / "cases"


def written(folder, text="values\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.csv").write_text(text)
    (folder / "plots").mkdir(exist_ok=True)
    (folder / "plots" / "n.png").write_bytes(b"png")
    return folder


def test_a_kept_study_is_recalled_with_its_files_and_lines(tmp_path):
    assert studies.recall(tmp_path / "build", "k", tmp_path / "out") is None
    studies.keep(tmp_path / "build", "k", written(tmp_path / "first"), ["a = 1", "summary"])
    assert studies.recall(tmp_path / "build", "k", tmp_path / "second") == ["a = 1", "summary"]
    assert (tmp_path / "second" / "sizes.csv").read_text() == "values\n"
    assert (tmp_path / "second" / "plots" / "n.png").read_bytes() == b"png"
    assert studies.recall(tmp_path / "build", "other", tmp_path / "third") is None


def test_keeping_again_leaves_the_complete_entry(tmp_path):
    studies.keep(tmp_path / "build", "k", written(tmp_path / "first"), ["a = 1"])
    studies.keep(tmp_path / "build", "k", written(tmp_path / "again", "other\n"), ["a = 2"])
    assert studies.recall(tmp_path / "build", "k", tmp_path / "out") == ["a = 1"]
    assert (tmp_path / "out" / "sizes.csv").read_text() == "values\n"
    assert sorted(path.name for path in studies.folder(tmp_path / "build", "k").parent.iterdir()) == ["k"]


def test_keeping_over_a_damaged_entry_replaces_it(tmp_path):
    studies.keep(tmp_path / "build", "k", written(tmp_path / "first"), ["a = 1"])
    (studies.folder(tmp_path / "build", "k") / "printed.json").unlink()
    studies.keep(tmp_path / "build", "k", written(tmp_path / "again", "other\n"), ["a = 2"])
    assert studies.recall(tmp_path / "build", "k", tmp_path / "out") == ["a = 2"]
    assert (tmp_path / "out" / "sizes.csv").read_text() == "other\n"
    assert sorted(path.name for path in studies.folder(tmp_path / "build", "k").parent.iterdir()) == ["k"]


def keep_and_recall(root, index):
    source = written(Path(root) / f"source{index}")
    for _ in range(20):
        studies.keep(Path(root) / "build", "k", source, ["a = 1"])
        if studies.recall(Path(root) / "build", "k", Path(root) / f"out{index}") != ["a = 1"]:
            return False
    return True


def test_runs_in_eight_processes_keep_and_recall_one_entry(tmp_path):
    # sign-off runs a bench at twelve corners at once
    with multiprocessing.get_context("fork").Pool(8) as pool:
        assert pool.starmap(keep_and_recall, [(str(tmp_path), index) for index in range(8)]) == [True] * 8


@pytest.mark.parametrize("damage", ["no lines", "garbled lines", "lines of numbers", "no files", "empty files"])
def test_a_damaged_entry_is_missing(tmp_path, damage):
    studies.keep(tmp_path / "build", "k", written(tmp_path / "first"), ["a = 1"])
    kept = studies.folder(tmp_path / "build", "k")
    if damage == "no lines":
        (kept / "printed.json").unlink()
    elif damage == "garbled lines":
        (kept / "printed.json").write_text('["a = 1"')
    elif damage == "lines of numbers":
        (kept / "printed.json").write_text(json.dumps([1, 2]))
    else:
        shutil.rmtree(kept / "files")
        if damage == "empty files":
            (kept / "files").mkdir()
    assert studies.recall(tmp_path / "build", "k", tmp_path / "out") is None


def test_run_computes_once_and_then_recalls(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "key", lambda name, options, profile_path: f"{name}-{options['seed']}")
    runs = []

    def compute(out):
        runs.append(out)
        written(out)
        return ["a = 1", "1 size in 2.0 s"]

    build = tmp_path / "build"
    first = studies.run(build, "vth", {"seed": 7}, None, tmp_path / "one", lambda: compute(tmp_path / "one"))
    second = studies.run(build, "vth", {"seed": 7}, None, tmp_path / "two", lambda: compute(tmp_path / "two"))
    other = studies.run(build, "vth", {"seed": 8}, None, tmp_path / "three", lambda: compute(tmp_path / "three"))
    assert first == other == ["a = 1", "1 size in 2.0 s"]
    assert second == ["a = 1", "1 size in 2.0 s, from the study cache"]
    assert runs == [tmp_path / "one", tmp_path / "three"]
    assert (tmp_path / "two" / "sizes.csv").read_text() == "values\n"


def test_the_key_follows_the_options_and_the_profile(tmp_path):
    profile = tmp_path / "profile.toml"
    profile.write_text((CASES / "eol_pbti.toml").read_text())
    options = {"device": "sg13_lv_pmos", "sizes": "620n/180n", "samples": 50, "seed": 7}
    first = studies.key("vth", options, profile)
    assert studies.key("vth", options, profile) == first
    assert studies.key("mc", options, profile) != first
    assert studies.key("vth", {**options, "seed": 8}, profile) != first
    profile.write_text(profile.read_text() + "\n")
    assert studies.key("vth", options, profile) != first


def test_the_key_follows_the_package_sources(tmp_path, monkeypatch):
    profile = CASES / "eol_pbti.toml"
    options = {"device": "sg13_lv_pmos"}
    first = studies.key("vth", options, profile)
    monkeypatch.setattr(studies, "inputs_digest", lambda path: "0" * 64)
    assert studies.key("vth", options, profile) != first


def test_a_second_threshold_study_prints_the_same_figures_from_the_cache(tmp_path):
    command = [sys.executable, "-m", "icwear", "vth", "--device", "sg13_lv_pmos", "--sizes", "620n/180n,2480n/360n",
               "--profile", str(CASES / "eol_pbti.toml"), "--samples", "20", "--build", str(tmp_path / "build")]
    first = subprocess.run([*command, "--out", str(tmp_path / "one")], capture_output=True, text=True, timeout=600)
    second = subprocess.run([*command, "--out", str(tmp_path / "two")], capture_output=True, text=True, timeout=600)
    assert first.returncode == 0 and second.returncode == 0, first.stderr + second.stderr
    figures = [line for line in first.stdout.splitlines() if " = " in line]
    assert len(figures) == 4 and figures == [line for line in second.stdout.splitlines() if " = " in line]
    assert "from the study cache" in second.stdout and "from the study cache" not in first.stdout
    assert sorted(path.name for path in (tmp_path / "one").iterdir()) == sorted(
        path.name for path in (tmp_path / "two").iterdir())


def test_the_key_follows_the_models_of_the_device_class(tmp_path, monkeypatch):
    profile = tmp_path / "profile.toml"
    profile.write_text((CASES / "eol_hv.toml").read_text())
    options = {"device": "sg13_hv_pmos", "sizes": "600n/450n", "samples": 50, "seed": 7}
    first = studies.key("vth", options, profile)
    assert studies.key("vth", {**options, "device": "sg13_lv_pmos"}, profile) != first

    # an hv model file that the lv library digest does not hold
    copies = []
    for path in studies.model_files("hv")[:2]:
        copies.append(tmp_path / path.name)
        copies[-1].write_bytes(path.read_bytes())
    monkeypatch.setattr(studies, "model_files", lambda device_class: copies if device_class == "hv" else [])
    kept = studies.key("vth", options, profile)
    assert studies.key("vth", options, profile) == kept
    copies[1].write_bytes(copies[1].read_bytes() + b"\n")
    assert studies.key("vth", options, profile) != kept
