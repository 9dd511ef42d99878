"""Worker CPU time per grid point of icwear age under two code versions, on one machine in one run.

Run from the project root: .venv/bin/python tools/bench_cost.py --before HEAD~1 --jobs 2
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BASE = "typ_1p20V_25C"
FOLDER = ROOT / "build" / "bench_cost"
VERSIONS = ("before", "after")
COUNTS = ("transients", "simulated", "points")


class BenchError(Exception):
    pass


def makefile_value(name, path=ROOT / "Makefile"):
    match = re.search(rf"^{name}\s*\??=\s*(\S.*)$", Path(path).read_text(), re.M)
    if match is None:
        raise BenchError(f"{path} sets no {name}")
    return match[1].strip()


def read_cost(path):
    """cpu, transients, simulated and points of a cost file that icwear age wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cost file {path}")
    try:
        cost = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the cost file ({error})") from None
    if not isinstance(cost, dict):
        raise BenchError(f"{path}: the cost file holds no object")

    figures = {}
    for key in ("cpu", *COUNTS):
        value = cost.get(key)
        allowed = int if key in COUNTS else (int, float)
        if isinstance(value, bool) or not isinstance(value, allowed) or not math.isfinite(value) or value < 0:
            raise BenchError(f"{path}: {key} is {value!r}, not a {'count' if key in COUNTS else 'number'} of 0 or more")
        figures[key] = value
    for key in ("cpu", "points"):
        if figures[key] == 0:
            raise BenchError(f"{path}: {key} is 0")
    return figures


# table

def per_point(figures):
    return figures["cpu"] / figures["points"]


def change(before, after):
    return f"{(per_point(after) / per_point(before) - 1) * 100:+.1f}%"


def total(runs, cells, version):
    return {key: sum(runs[(cell, version)][key] for cell in cells) for key in ("cpu", *COUNTS)}


def table(runs, labels):
    """Markdown rows of runs {(cell, version): figures}, each cell under both versions, with the change of the
    after version's CPU per grid point against the before version's."""
    cells = list(dict.fromkeys(cell for cell, _ in runs))
    rows = {(cell, version): runs[(cell, version)] for cell in cells for version in VERSIONS}
    if len(cells) > 1:
        rows |= {("all cells", version): total(runs, cells, version) for version in VERSIONS}
        cells.append("all cells")

    lines = ["| cell | version | transients | points simulated | grid points | CPU (s) | CPU per grid point (s) "
             "| transients per grid point | change in CPU per grid point |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for version in VERSIONS:
            figures = rows[(cell, version)]
            shift = change(rows[(cell, "before")], figures) if version == "after" else "-"
            lines.append(f"| {cell} | {version}, {labels[version]} | {figures['transients']} | {figures['simulated']} "
                         f"| {figures['points']} | {figures['cpu']:.1f} | {per_point(figures):.3f} "
                         f"| {figures['transients'] / figures['points']:.1f} | {shift} |")
    return lines


# code versions

def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)
    if done.returncode:
        raise BenchError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout.strip()


def drop_tree(path):
    if path.exists():
        try:
            git("worktree", "remove", "--force", str(path))
        except BenchError:
            shutil.rmtree(path)
    git("worktree", "prune")


def checkout(revision, path):
    """(tree, label) of a revision checked out into a worktree at path, or of the working tree for None."""
    if revision is None:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
        return ROOT, f"working tree {commit}{' with changes' if changed else ''}"
    try:
        commit = git("rev-parse", "--verify", "--quiet", f"{revision}^{{commit}}")
    except BenchError:
        raise BenchError(f"{revision} is not a commit of {ROOT}") from None
    drop_tree(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    git("worktree", "add", "--detach", str(path), commit)
    return path, f"{revision} {commit[:7]}"


def environment(tree):
    found = dict(os.environ, PYTHONPATH=str(tree), PDK="ihp-sg13g2")

    # the editable install of the project would otherwise serve the package of this checkout
    done = subprocess.run([sys.executable, "-c", "import icwear; print(icwear.__file__)"], cwd=tree, env=found,
                          capture_output=True, text=True, timeout=120)
    if done.returncode or not Path(done.stdout.strip()).resolve().is_relative_to(tree.resolve()):
        raise BenchError(f"the icwear package of {tree} is not the one imported: {done.stdout.strip()} "
                         f"{done.stderr.strip()}")
    return found


def run_cell(tree, env, label, cell, profile, folder, jobs):
    """Cost figures of icwear age on one cell, in a build folder of its own with an empty cache."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [sys.executable, "-m", "icwear", "age", "--cells", cell, "--profile", str(profile), "--corner", BASE,
               "--out", str(folder / "out"), "--build", str(folder / "build"), "--jobs", str(jobs)]
    log = folder / "age.log"
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=tree, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        printed = "\n".join(log.read_text().strip().splitlines()[-10:])
        raise BenchError(f"{label}, {cell}: icwear age exited {done.returncode} (log {log}):\n{printed}")
    return read_cost(folder / "out" / "report" / f"cost_{BASE}.json")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/bench_cost.py")
    parser.add_argument("--before", required=True, help="git revision")
    parser.add_argument("--after", help="git revision; the working tree when left out")
    parser.add_argument("--cells", help="comma-separated cells; the Makefile's CI_CELLS when left out")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(FOLDER / "bench.md"))
    options = parser.parse_args(argv)

    trees, worktrees = {}, []
    try:
        cells = [cell.strip() for cell in (options.cells or makefile_value("CI_CELLS")).split(",") if cell.strip()]
        profile = ROOT / makefile_value("PROFILE")
        if not cells:
            raise BenchError("no cells given")
        if not profile.is_file():
            raise BenchError(f"no profile {profile}")

        labels, environments = {}, {}
        for version, revision in zip(VERSIONS, (options.before, options.after)):
            trees[version], labels[version] = checkout(revision, FOLDER / "tree" / version)
            if revision is not None:
                worktrees.append(trees[version])
            environments[version] = environment(trees[version])

        # versions alternate cell by cell, so that a change in the machine's load falls on both
        runs = {}
        for cell in cells:
            for version in VERSIONS:
                started = time.time()
                runs[(cell, version)] = run_cell(trees[version], environments[version],
                                                 f"{version}, {labels[version]}", cell, profile,
                                                 FOLDER / "run" / version / cell, options.jobs)
                print(f"bench_cost: {version}, {labels[version]}, {cell}: {time.time() - started:.0f} s",
                      file=sys.stderr)
    except BenchError as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    finally:
        for tree in worktrees:
            drop_tree(tree)

    text = "\n".join([
        "# Cost of two code versions", "",
        f"Made by `python tools/bench_cost.py {' '.join(sys.argv[1:] if argv is None else argv)}`.", "",
        f"`icwear age` at {BASE}, fresh and end of life, with the profile {profile.relative_to(ROOT)} of the working "
        f"tree and {options.jobs} workers, each cell in a build folder of its own from an empty cache, the two "
        "versions one after the other on this machine. CPU time counts the process and its workers, and grid "
        "points count each arc's final index once per corner.", "",
        *table(runs, labels)]) + "\n"
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
