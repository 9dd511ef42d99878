import re
import sys
from pathlib import Path

# the project's own accuracy gates, which run in CI and are never pending, built or not; keys are compared in
# lower case with - read as _, so that a respelt key still names its gate
GATES = ("timed_path", "path", "playback", "derate", "disable", "three_state")
SIGNOFF_GATES = re.compile(r"^[\w*-]+:(arcs|reference)(:|$)")
PREFIXES = ("icwear", "fault", "corner", "check", "output", "test")

# sign-off names the builds icwear-eol (the CI sample) and icwear-release, and a row under icwear covers both
VARIANTS = ("eol", "release")
NAMES = ("icwear", *(f"icwear-{variant}" for variant in VARIANTS))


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


def listed(keys, cell, corner, variant):
    """Whether a row holds the cell absent at the corner of the build variant, as sign-off matches its keys."""
    for key in keys:
        name, _, item = key.partition(":")
        if name in ("icwear", f"icwear-{variant}") and \
                re.fullmatch(re.escape(item).replace(r"\*", ".*"), f"liberty:{cell}/{corner}/present"):
            return True
    return False


def check(path, root=".", missed=(), variant="eol"):
    """Problems with the pending list: no accuracy gate may stand on it, and every cell left out of the library of
    a build variant for a missed arc must, at both corners of its pair; missed holds (cell, base corner)."""
    problems = []
    found = rows(path)
    keys = [key for key, _ in found]
    if variant not in VARIANTS:
        raise PendingError(f"the build variant is {variant!r}, not one of {', '.join(VARIANTS)}")
    for cell, base in missed:
        for corner in (base, f"eol_{base}"):
            if not listed(keys, cell, corner, variant):
                problems.append(f"{cell} was left out of the {variant} library at {corner} for a missed arc and no "
                                f"icwear-{variant}:liberty:{cell}/{corner}/present row holds it")
    for key, reason in found:
        if SIGNOFF_GATES.match(key):
            problems.append(f"{key}: a sign-off accuracy check can never be pending")
        plain = key.lower().replace("-", "_")
        if any(gate in plain for gate in GATES):
            problems.append(f"{key}: an accuracy gate of the project runs in CI and can never be pending")
        if key.split(":")[0] not in PREFIXES + NAMES[1:]:
            problems.append(f"{key}: the key must start with one of {', '.join(PREFIXES + NAMES[1:])}")
    return problems


def main(argv=None):
    """signoff/pending [--variant eol] [OUT/missed/BASE.txt ...]: the missed files of one build variant."""
    argv = list(sys.argv[1:] if argv is None else argv)
    variant = "eol"
    if "--variant" in argv:
        at = argv.index("--variant")
        variant = argv[at + 1] if at + 1 < len(argv) else ""
        del argv[at:at + 2]
    path = argv[0] if argv else "signoff/pending"
    try:
        missed = [(line.split()[0], Path(name).stem) for name in argv[1:]
                  for line in Path(name).read_text().splitlines() if line.strip()]
        problems = check(path, missed=missed, variant=variant)
    except (OSError, PendingError) as error:
        print(error, file=sys.stderr)
        return 2
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
