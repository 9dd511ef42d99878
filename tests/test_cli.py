import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def icwear(*arguments):
    return subprocess.run([sys.executable, "-m", "icwear", *arguments], capture_output=True, text=True, timeout=120)


def test_profile_check_passes_the_case():
    done = icwear("profile", "check", str(CASES / "eol.toml"))
    assert done.returncode == 0 and "profile OK" in done.stdout


def test_age_with_a_missing_profile_exits_2(tmp_path):
    done = icwear("age", "--cells", "sg13g2_inv_1", "--profile", str(tmp_path / "nokit.toml"), "--out", str(tmp_path))
    assert done.returncode == 2 and "cannot read the profile" in done.stderr
    assert not (tmp_path / "liberty").exists()


def test_age_at_a_corner_that_the_kit_does_not_ship_exits_2(tmp_path):
    for corner, message in (("nokit_0p90V_150C", "is not of the form"), ("slow_0p90V_150C", "no shipped Liberty")):
        done = icwear("age", "--cells", "sg13g2_inv_1", "--profile", str(CASES / "eol.toml"), "--corner", corner,
                      "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"))
        assert done.returncode == 2, done.stderr
        assert done.stderr.count("\n") == 1 and message in done.stderr and corner in done.stderr
        assert not (tmp_path / "out").exists() and not (tmp_path / "build" / "run").exists()
