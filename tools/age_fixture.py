"""The outputs of icwear age on one cell under one code version, masked for the byte-for-byte tests.

Run from the project root: .venv/bin/python tools/age_fixture.py --revision e4e2452 --profile tests/cases/eol_pbti.toml
--to tests/cases/pbti_before_hv
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bench_cost import BASE, ROOT, BenchError, checkout, drop_tree, environment

FOLDER = ROOT / "build" / "age_fixture"
DIGEST = re.compile(r"inputs sha256 [0-9a-f]{64}")


def outputs(cell):
    """The files of a run that the tests compare, relative to its output folder."""
    return [Path("netlists") / f"eol_{BASE}" / f"{cell}.sp", Path("liberty") / BASE / f"{cell}.lib",
            Path("liberty") / f"eol_{BASE}" / f"{cell}.lib", Path("derate") / f"eol_{BASE}.csv"]


def masked(text, profile_path):
    """The text with the profile path of the netlist comment and the input digest replaced, because both follow the
    checkout and not the outputs."""
    text = text.replace(f"from profile {profile_path} (", "from profile PROFILE (")
    return DIGEST.sub("inputs sha256 DIGEST", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/age_fixture.py")
    parser.add_argument("--revision", required=True, help="git revision whose icwear runs")
    parser.add_argument("--profile", required=True, help="profile of the working tree")
    parser.add_argument("--cell", default="sg13g2_inv_1")
    parser.add_argument("--to", required=True, help="folder of the masked outputs")
    options = parser.parse_args(argv)

    profile = (ROOT / options.profile).resolve()
    run = FOLDER / "run"
    tree = None
    try:
        if not profile.is_file():
            raise BenchError(f"no profile {profile}")
        tree, label = checkout(options.revision, FOLDER / "tree")
        if run.exists():
            shutil.rmtree(run)
        command = [sys.executable, "-m", "icwear", "age", "--cells", options.cell, "--profile", str(profile),
                   "--corner", BASE, "--out", str(run / "out"), "--build", str(run / "build"), "--jobs", "1"]
        done = subprocess.run(command, cwd=tree, env=environment(tree), capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"icwear age exited {done.returncode}: {done.stderr.strip()[-2000:]}")
        target = ROOT / options.to
        if target.exists():
            shutil.rmtree(target)
        for name in outputs(options.cell):
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            (target / name).write_text(masked((run / "out" / name).read_text(), profile))
    except (BenchError, OSError) as error:
        print(f"age_fixture: {error}", file=sys.stderr)
        return 1
    finally:
        if tree is not None:
            drop_tree(tree)

    (target / "README").write_text(
        f"Written by `python tools/age_fixture.py {' '.join(sys.argv[1:] if argv is None else argv)}`: the outputs "
        f"of `icwear age --cells {options.cell} --corner {BASE} --jobs 1` with {options.profile} at commit {label.split()[-1]}, "
        "from an empty cache, with the profile path of the aged netlist's comment and the input digest masked.\n")
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
