import re
import sys
from pathlib import Path

# accuracy gates of the project's own, and the file that holds each once it is built
GATES = {
    "check:timed_paths": "sta/timed_paths.tcl",
    "check:derate_playback": "icwear/playback.py",
    "check:disable_arcs": "icwear/characterise/disable.py",
}
SIGNOFF_GATES = re.compile(r"^[\w*-]+:(arcs|reference)(:|$)")


class PendingError(Exception):
    pass


def rows(path):
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not re.fullmatch(r"[\w*/.-]+(:[\w*/.-]+)+", parts[0]):
            raise PendingError(f"{path}:{number}: a row is a key and a plain reason: {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def listed(keys, cell):
    return any(re.fullmatch(re.escape(key).replace(r"\*", ".*"), f"icwear:liberty:{cell}/x/present") for key in keys)


def check(path, root=".", missed=()):
    """Problems with the pending list: an accuracy gate may stand on it only while the gate is not built,
    and every cell left out of the library for a missed arc must stand on it."""
    problems = []
    found = rows(path)
    keys = [key for key, _ in found]
    for cell in missed:
        if not listed(keys, cell):
            problems.append(f"{cell} was left out of the library for a missed arc and is not on the list")
    for key, reason in found:
        if SIGNOFF_GATES.match(key):
            problems.append(f"{key}: a sign-off accuracy check can never be pending")
        if key in GATES and (Path(root) / GATES[key]).exists():
            problems.append(f"{key}: the gate is built ({GATES[key]}), so it must run and pass, not stand on the list")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        missed = [line.split()[0] for name in argv[1:] for line in Path(name).read_text().splitlines() if line.strip()]
        problems = check(path, missed=missed)
    except (OSError, PendingError) as error:
        print(error, file=sys.stderr)
        return 2
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
