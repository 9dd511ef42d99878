import argparse
import re
import sys
from pathlib import Path

from . import LibertyError
from .header import CELL_START, group_end

TEMPLATE_START = re.compile(r"^[ \t]*lu_table_template[ \t]*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)
CELL_NAME = re.compile(r"^[ \t]*cell[ \t]*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)


def _line_end(text, position):
    newline = text.find("\n", position)
    return len(text) if newline < 0 else newline + 1


def _split(path):
    text = Path(path).read_text()
    start = CELL_START.search(text)
    if start is None:
        raise LibertyError(f"{path} has no cell group")
    close = text.rstrip().rfind("}")
    header, cells = text[: start.start()], text[start.start() : close]

    # headers are compared without their templates because every file defines only the grids it uses
    templates = {}
    base = []
    position = 0
    for match in TEMPLATE_START.finditer(header):
        end = _line_end(header, group_end(header, match.start()))
        base.append(header[position : match.start()])
        templates[match.group(1)] = header[match.start() : end]
        position = end
    base.append(header[position:])
    return "".join(base), templates, cells


def _first_difference(first, second):
    for number, (left, right) in enumerate(zip(first.splitlines(), second.splitlines()), 1):
        if left != right:
            return f"line {number}: {left.strip()!r} against {right.strip()!r}"
    return "one header is longer"


def merge(out_path, paths):
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError("no libraries to merge")

    base = None
    templates = {}
    template_owners = {}
    cell_owners = {}
    cells = []
    for path in paths:
        header, defined, body = _split(path)
        if base is None:
            base, first = header, path
        elif header != base:
            raise LibertyError(
                f"{first} and {path} have different library headers ({_first_difference(base, header)})"
            )

        for name, text in defined.items():
            if name in templates and templates[name] != text:
                raise LibertyError(f"{template_owners[name]} and {path} define lu_table_template {name} differently")
            templates.setdefault(name, text)
            template_owners.setdefault(name, path)

        for name in CELL_NAME.findall(body):
            if name in cell_owners:
                raise LibertyError(f"{cell_owners[name]} and {path} both contain cell {name}")
            cell_owners[name] = path
        cells.append(body.rstrip("\n ") + "\n")

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(base + "".join(templates.values()) + "".join(cells) + "}\n")
    return out_path


def manifest_paths(path):
    path = Path(path)
    names = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not names:
        raise LibertyError(f"{path} names no cell")
    paths = [path.parent / f"{name}.lib" for name in names]
    for library in paths:
        if not library.is_file():
            raise LibertyError(f"{path} names {library.stem}, but {library} does not exist")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m icwear.liberty.merge",
        description="Merge per-cell Liberty libraries that share one header.",
    )
    parser.add_argument("output", help="merged Liberty file")
    parser.add_argument("inputs", nargs="*", help="per-cell Liberty files")
    parser.add_argument("--manifest", help="a list of cell names, one a line, whose CELL.lib lie beside it")
    arguments = parser.parse_args(argv)
    try:
        inputs = list(arguments.inputs)
        if arguments.manifest:
            inputs += manifest_paths(arguments.manifest)
        merge(arguments.output, inputs)
    except (LibertyError, OSError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
