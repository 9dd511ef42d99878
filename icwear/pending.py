import re
import sys
from pathlib import Path

# the project's own accuracy gates, which run in CI and are never pending, built or not; keys are compared in
# lower case with - read as _, so that a respelt key still names its gate
GATES = ("timed_path", "path", "playback", "derate_tcl", "disable", "three_state")
SIGNOFF_GATES = re.compile(r"^[\w*-]+:(arcs|reference)(:|$)")
PREFIXES = ("icwear", "fault", "corner", "check", "output", "test")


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
    """Problems with the pending list: no accuracy gate may stand on it, and every cell left out of the library for a
    missed arc must."""
    problems = []
    found = rows(path)
    keys = [key for key, _ in found]
    for cell in missed:
        if not listed(keys, cell):
            problems.append(f"{cell} was left out of the library for a missed arc and is not on the list")
    for key, reason in found:
        if SIGNOFF_GATES.match(key):
            problems.append(f"{key}: a sign-off accuracy check can never be pending")
        plain = key.lower().replace("-", "_")
        if any(gate in plain for gate in GATES):
            problems.append(f"{key}: an accuracy gate of the project runs in CI and can never be pending")
        if key.split(":")[0] not in PREFIXES:
            problems.append(f"{key}: the key must start with one of {', '.join(PREFIXES)}")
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
