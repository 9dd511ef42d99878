import contextlib
import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, load_profile
from icwear import age
from icwear.liberty.merge import main as merge_main
from icwear.model import TABLES
from icwear.spice.engine import InProcess
from icwear.spice.ngspice import SimulationError

ROOT = Path(__file__).parent.parent
BASE = "typ_1p20V_25C"

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("age_fixture", ROOT / "tools" / "age_fixture.py")
age_fixture = importlib.util.module_from_spec(spec)
spec.loader.exec_module(age_fixture)


class Tables:
    """Stands in for the characteriser: fills every table with one value, so that a build takes seconds."""

    def __init__(self, executor, corners, out, progress=None):
        self.corners = corners
        self.counts = {"simulated": 12, "cached": 3, "transients": 30}
        self.costs = {("sg13g2_nor2b_1", "rounds"): {"cpu": 2.5, "transients": 30, "simulated": 12}}

    def run(self, plans):
        for plan in plans:
            for arc in plan.arcs:
                for corner in self.corners:
                    value = 33e-12 if corner.aged else 30e-12
                    for group in arc.groups:
                        group.values[corner.name] = {table: np.full((len(arc.slews), len(arc.loads)), value)
                                                     for table in TABLES}
                        group.worst.update({(corner.name, table): (0.5, None) for table in TABLES})

    def capacitance(self, plans):
        for plan in plans:
            for corner in self.corners:
                plan.capacitance[corner.name] = {pin: {"rise": 2.1e-15, "fall": 2e-15} for pin in plan.inputs}


class Broken(Tables):
    def run(self, plans):
        raise SimulationError("deck nokit: planted failure")


@pytest.fixture
def quick(monkeypatch, engine):
    monkeypatch.setattr(age, "pool", lambda build, jobs, label: contextlib.nullcontext(InProcess()))
    monkeypatch.setattr(age, "Characteriser", Tables)


def merged(out, corner):
    target = out / "liberty" / f"{corner}.lib"
    assert merge_main([str(target), "--manifest", str(out / "liberty" / corner / "manifest.txt")]) == 0
    return target.read_text()


def test_second_build_replaces_the_first(tmp_path, quick):
    out = tmp_path / "eol"
    first, second = load_profile("eol.toml"), load_profile("nor2b_unequal.toml")
    age.run(["sg13g2_inv_1", "sg13g2_nor2b_1"], first, BASE, out, tmp_path)
    assert "cell (sg13g2_nor2b_1)" in merged(out, f"eol_{BASE}")

    age.run(["sg13g2_inv_1"], second, BASE, out, tmp_path)
    for corner in (BASE, f"eol_{BASE}"):
        text = merged(out, corner)
        assert "cell (sg13g2_inv_1)" in text and "sg13g2_nor2b_1" not in text
        assert sorted(path.name for path in (out / "netlists" / corner).iterdir()) == ["sg13g2_inv_1.sp"]
        assert sorted(path.name for path in (out / "liberty" / corner).glob("*.lib")) == ["sg13g2_inv_1.lib"]
    aged = merged(out, f"eol_{BASE}")
    assert second.sha256 in aged and first.sha256 not in aged and "87660 h" in aged
    assert not (out / f".staging_{BASE}").exists()


def test_report_gives_the_cost_of_the_run(tmp_path, quick):
    out = tmp_path / "eol"
    age.run(["sg13g2_inv_1"], load_profile("eol.toml"), BASE, out, tmp_path, jobs=3)
    row = next(line for line in (out / "report" / f"{BASE}.md").read_text().splitlines()
               if line.startswith("| ") and line.count("|") == 10 and "wall" not in line)
    wall, cpu, jobs, share, transients, simulated, cached, points, per_point = row.strip("| ").split(" | ")
    assert (jobs, transients, simulated, cached) == ("3", "30", "12", "3")
    assert points == str(7 * 7 * 2) and float(per_point) == pytest.approx(30 / 98, abs=0.05)
    # against the unrounded figures of the cost file
    cost = json.loads((out / "report" / f"cost_{BASE}.json").read_text())
    assert cost["wall"] > 0 and cost["jobs"] == 3
    assert (wall, cpu) == (f"{cost['wall']:.1f}", f"{cost['cpu']:.1f}")
    assert share == f"{cost['cpu'] / (cost['wall'] * 3):.2f}"


def test_failed_build_keeps_the_previous_outputs(tmp_path, quick, monkeypatch):
    out = tmp_path / "eol"
    age.run(["sg13g2_inv_1"], load_profile("eol.toml"), BASE, out, tmp_path)
    before = {path: path.read_bytes() for path in out.rglob("*") if path.is_file()}
    monkeypatch.setattr(age, "Characteriser", Broken)
    with pytest.raises(SimulationError):
        age.run(["sg13g2_nor2b_1"], load_profile("nor2b_unequal.toml"), BASE, out, tmp_path)
    after = {path: path.read_bytes() for path in out.rglob("*") if path.is_file() and f".staging_{BASE}" not in path.parts}
    assert after == before


def masked(path, profile):
    text = path.read_text().replace(f"from profile {profile.path} (", "from profile PROFILE (")
    return re.sub(r"inputs sha256 [0-9a-f]{64}", "inputs sha256 DIGEST", text)


def test_a_profile_without_pbti_gives_the_outputs_of_nbti_alone(tmp_path):
    # tests/cases/nbti_only holds the outputs of icwear age at commit 4e3e99d, before PBTI, with the profile path
    # and the input digest masked
    reference = CASES / "nbti_only"
    profile = load_profile("eol.toml")
    out = tmp_path / "eol"
    age.run(["sg13g2_inv_1"], profile, BASE, out, tmp_path / "build", jobs=1)
    names = sorted(path.relative_to(reference) for path in reference.rglob("*") if path.is_file())
    assert len(names) == 4
    for name in names:
        assert masked(out / name, profile) == (reference / name).read_text(), name
    assert "Vpbti" not in (out / "netlists" / f"eol_{BASE}" / "sg13g2_inv_1.sp").read_text()
    assert "## Mechanisms" not in (out / "report" / f"{BASE}.md").read_text()


def test_a_profile_without_hv_laws_gives_the_outputs_of_the_code_before_them(tmp_path):
    # tests/cases/pbti_before_hv holds the outputs of icwear age at commit e4e2452, before the hv laws, written and
    # masked by tools/age_fixture.py
    reference = CASES / "pbti_before_hv"
    profile = load_profile("eol_pbti.toml")
    out = tmp_path / "eol"
    age.run(["sg13g2_inv_1"], profile, BASE, out, tmp_path / "build", jobs=1)
    names = age_fixture.outputs("sg13g2_inv_1")
    assert sorted(names) == sorted(path.relative_to(reference) for path in reference.rglob("*.*"))
    for name in names:
        assert age_fixture.masked((out / name).read_text(), profile.path) == (reference / name).read_text(), name
    assert "Vpbti_XN0" in (out / "netlists" / f"eol_{BASE}" / "sg13g2_inv_1.sp").read_text()


def test_manifest_naming_a_missing_library_fails(tmp_path):
    (tmp_path / "manifest.txt").write_text("sg13g2_inv_1\n")
    assert merge_main([str(tmp_path / "out.lib"), "--manifest", str(tmp_path / "manifest.txt")]) == 2
    (tmp_path / "manifest.txt").write_text("")
    assert merge_main([str(tmp_path / "out.lib"), "--manifest", str(tmp_path / "manifest.txt")]) == 2


def icwear(*arguments, **environment):
    return subprocess.run([sys.executable, "-m", "icwear", *arguments], capture_output=True, text=True, timeout=120,
                          env={**os.environ, **environment})


def age_command(out, cells, corner=BASE, **environment):
    return icwear("age", "--cells", cells, "--profile", str(CASES / "eol.toml"), "--corner", corner,
                  "--out", str(out), "--build", str(out / "build"), **environment)


def test_every_problem_is_a_line_and_nothing_is_written(tmp_path):
    out = tmp_path / "eol"
    done = age_command(out, "sg13g2_inv1,sg13g2_dfrbp_1,sg13g2_inv_1")
    assert done.returncode == 2, done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 2, lines
    assert lines[0].startswith("cell sg13g2_inv1 is not in")
    assert lines[1].startswith("sg13g2_dfrbp_1:") and "pending row icwear:liberty:sg13g2_dfrbp_1/*/present" in lines[1]
    assert "Traceback" not in done.stderr and not out.exists()


@pytest.mark.parametrize("corner, environment, message", [
    ("typ_9p99V_25C", {}, "no shipped Liberty for corner typ_9p99V_25C"),
    ("nokit_corner", {}, "corner 'nokit_corner' is not of the form"),
    (f"eol_{BASE}", {}, f"corner eol_{BASE}: give the base corner"),
    (BASE, {"PDK_ROOT": "/nokit"}, "kit ihp-sg13g2 not found under PDK_ROOT=/nokit"),
])
def test_corner_and_kit_problems(tmp_path, corner, environment, message):
    out = tmp_path / "eol"
    done = age_command(out, "sg13g2_inv_1", corner, **environment)
    assert done.returncode == 2, done.stderr
    assert done.stderr.strip().splitlines() == [done.stderr.strip()] and done.stderr.startswith(message), done.stderr
    assert not out.exists()


def make(out, cells, profile):
    done = subprocess.run(["make", "-C", str(ROOT), "eol", f"OUT={out}", f"CELLS={cells}", f"PROFILE={profile}",
                           f"ICWEAR=@sh {CASES / 'icwear_stub.sh'}"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.count("icwear age"), done.stdout.count("icwear merge")


def test_make_stamp_follows_cells_and_profile(tmp_path):
    profile, older = tmp_path / "profile.toml", tmp_path / "older.toml"
    for path in (profile, older):
        path.write_text((CASES / "eol.toml").read_text())
    os.utime(older, (profile.stat().st_mtime - 100,) * 2)
    out = tmp_path / "eol"
    assert make(out, "sg13g2_inv_1", profile)[0] == 1
    assert make(out, "sg13g2_inv_1", profile) == (0, 0)
    assert make(out, "sg13g2_nor2b_1", profile)[0] == 1
    os.utime(profile, (profile.stat().st_mtime + 10,) * 2)
    assert make(out, "sg13g2_nor2b_1", profile)[0] == 1
    assert make(out, "sg13g2_nor2b_1", older)[0] == 1


def test_a_run_outside_make_renews_the_merge(tmp_path):
    profile = tmp_path / "profile.toml"
    profile.write_text((CASES / "eol.toml").read_text())
    out = tmp_path / "eol"
    assert make(out, "sg13g2_inv_1", profile) == (1, 2)
    stamp = (out / f".aged_{BASE}").stat().st_mtime
    for corner in (BASE, f"eol_{BASE}"):
        os.utime(out / "liberty" / corner / "manifest.txt", (stamp + 10,) * 2)
    assert make(out, "sg13g2_inv_1", profile) == (0, 2)


def test_a_cell_without_arcs_is_refused(tmp_path):
    out = tmp_path / "eol"
    done = age_command(out, "sg13g2_tiehi")
    assert done.returncode == 2 and done.stderr.startswith("sg13g2_tiehi: has no input"), done.stderr
    assert "Traceback" not in done.stderr and not out.exists()


@pytest.mark.parametrize("key, message", [
    ("sg13g2_nor2b_1/BN", 'activity.pins."sg13g2_nor2b_1/BN": BN is not an input of sg13g2_nor2b_1 (inputs A, B_N)'),
    ("sg13g2_nokit_1/A", 'activity.pins."sg13g2_nokit_1/A": sg13g2_nokit_1 is not a cell of the kit'),
])
def test_activity_keys_just_wrong_are_refused(tmp_path, key, message):
    profile = tmp_path / "profile.toml"
    profile.write_text((CASES / "nor2b_unequal.toml").read_text().replace("sg13g2_nor2b_1/B_N", key))
    out = tmp_path / "eol"
    done = icwear("age", "--cells", "sg13g2_nor2b_1", "--profile", str(profile), "--out", str(out))
    assert done.returncode == 2 and done.stderr.strip() == message, done.stderr
    assert not out.exists()


def test_make_builds_the_environment_when_missing_or_older_than_pyproject(tmp_path):
    environment = tmp_path / "venv"

    def planned():
        done = subprocess.run(["make", "-C", str(ROOT), "-n", "test", f"VENV={environment}"], capture_output=True,
                              text=True, timeout=60)
        assert done.returncode == 0, done.stderr
        return f"python3.13 -m venv {environment}" in done.stdout

    assert planned()
    environment.mkdir()
    stamp = environment / ".installed"
    stamp.touch()
    newer = (ROOT / "pyproject.toml").stat().st_mtime + 10
    os.utime(stamp, (newer, newer))
    assert not planned()
    os.utime(stamp, (newer - 20, newer - 20))
    assert planned()
