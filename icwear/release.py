import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

from . import derate, kit
from .liberty import LibertyError
from .liberty.header import group_end
from .liberty.merge import CELL_NAME
from .spice.cache import digest

PACKAGE = Path(__file__).resolve().parent
DIGEST = re.compile(r"inputs sha256 ([0-9a-f]{64})")
VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR) icwear-release\b.*")
COMMIT = re.compile(r"^Commit: `([0-9a-f]{40})`$", re.M)
NOT_CUT = "signed off but not cut"
NOT_SIGNED = "not signed off"


# the cells of the request, and the inverter without which ABC cannot map
REQUEST = ("sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_xnor2_1", "sg13g2_ebufn_2", "sg13g2_buf_8", "sg13g2_nor2b_1")
RELEASE = ("sg13g2_inv_1", *REQUEST)
ORDER_ARC = ("sg13g2_inv_1", "A", "Y", "combinational", "")


class ReleaseError(Exception):
    pass


def cell_problems(cells):
    """Problems with the cells that a sign-off variant or a release build lists: every cell of RELEASE, once."""
    problems = [f"{cell} is missing" for cell in RELEASE if cell not in cells]
    problems += [f"{cell} is not a cell of the release" for cell in dict.fromkeys(cells) if cell not in RELEASE]
    problems += [f"{cell} is listed twice" for cell in dict.fromkeys(cells) if list(cells).count(cell) > 1]
    return problems


# input digest

def input_files(profile_path):
    """The files that a library is made from: the package's sources, the profile, the kit netlist and models."""
    from .characterise.flow import model_files

    sources = sorted(path for path in PACKAGE.rglob("*")
                     if path.suffix in (".py", ".j2") and "__pycache__" not in path.parts)
    return [*sources, Path(profile_path), kit.spice_netlist(), kit.spiceinit(), *model_files()]


def inputs_digest(profile_path):
    parts = []
    for path in input_files(profile_path):
        name = path.relative_to(PACKAGE) if path.is_relative_to(PACKAGE) else path.name
        parts += [str(name), digest(path.read_bytes())]
    return digest(*parts)


def library_digest(path):
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"no library {path}")
    text = path.read_text()
    head = text[:text.find("\n  cell (")] if "\n  cell (" in text else text
    comment = re.search(r'^\s*comment\s*:\s*"([^"]*)"\s*;', head, re.M)
    if comment is None:
        raise ReleaseError(f"{path}: the library has no comment")
    found = DIGEST.findall(comment[1])
    if len(found) != 1:
        raise ReleaseError(f"{path}: the comment holds {len(found)} input digests, not one")
    return found[0]


def check_digests(out, bases):
    """The one input digest that the libraries of every base corner and its eol_ twin carry."""
    if not bases:
        raise ReleaseError("no corners given")
    found = {name: library_digest(Path(out) / "liberty" / f"{name}.lib")
             for base in bases for name in (base, f"eol_{base}")}
    if len(set(found.values())) != 1:
        listed = ", ".join(f"{name} {value[:12]}" for name, value in found.items())
        raise ReleaseError(f"the libraries were made from different inputs: {listed}")
    return next(iter(found.values()))


# cells of the merged libraries

def library_cells(path):
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"no library {path}")
    text = path.read_text()
    if not re.match(r"library\s*\(", text):
        raise ReleaseError(f"{path}: the file does not start with a library group")
    try:
        end = group_end(text, 0)
    except LibertyError as error:
        raise ReleaseError(f"{path}: {error}") from None
    if text[end:].strip():
        raise ReleaseError(f"{path}: text follows the library group")
    cells = CELL_NAME.findall(text)
    if not cells:
        raise ReleaseError(f"{path}: the library holds no cell")
    foreign = [cell for cell in cells if cell not in RELEASE]
    if foreign:
        raise ReleaseError(f"{path}: {', '.join(foreign)} is not a cell of the release")
    return set(cells)


def release_libraries(out, bases):
    """{library: the cells that it holds} for the merged library of every base corner and its eol_ twin."""
    return {name: library_cells(Path(out) / "liberty" / f"{name}.lib")
            for base in bases for name in (base, f"eol_{base}")}


# release report

def pending_keys(text):
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def arc_ratio(item, share=0.05, floor=2.0):
    """How far the table of one arcs item lies from ngspice, over its bound max(share, floor ps): a delay against
    the slowest state, a slew against the range of the states."""
    table, (low, high) = item["table_ps"], item["ngspice_ps"]
    kind = item["name"].split("/")[2]
    if kind == "delay":
        return abs(table - high) / max(share * abs(high), floor)
    outside = max(table - high, low - table, 0.0)
    return outside / max(share * abs(high if table > high else low), floor)


def summarise(report):
    """{corner: {"arcs": items judged, "worst": (ratio, item), "median": kit median or None}} of a sign-off
    report.json."""
    checks = report.get("checks", {})
    if "arcs" not in checks:
        raise ReleaseError("the sign-off report has no arcs check")
    found = {}
    for item in checks["arcs"].get("items", []):
        parts = item["name"].split("/")
        if len(parts) < 3 or not item.get("gate"):
            continue
        corner = found.setdefault(parts[1], {"arcs": 0, "worst": None, "median": None})
        corner["arcs"] += 1
        ratio = arc_ratio(item)
        if corner["worst"] is None or ratio > corner["worst"][0]:
            corner["worst"] = (ratio, item["name"])
    for name, value in report.get("figures", {}).items():
        median = re.fullmatch(r"kit_median_error_(.+)_(plain|extracted)_pct", name)
        if median:
            if not isinstance(value, (int, float)):
                raise ReleaseError(f"the sign-off figure {name} is {value!r}, not a number")
            found.setdefault(median[1], {"arcs": 0, "worst": None, "median": None})["median"] = float(value)
    return found


def derate_range(path):
    """{edge: (smallest, largest)} of the defined aged-over-fresh ratios of the cell_rise and cell_fall tables of a
    derate file, by the output edge."""
    found = {}
    with Path(path).open(newline="") as handle:
        for row in csv.DictReader(handle):
            edge = {"cell_rise": "rise", "cell_fall": "fall"}.get(row["table"])
            if edge is None or row["ratio_min"] == "undefined":
                continue
            low, high = float(row["ratio_min"]), float(row["ratio_max"])
            if edge in found:
                low, high = min(low, found[edge][0]), max(high, found[edge][1])
            found[edge] = (low, high)
    if set(found) != {"rise", "fall"}:
        raise ReleaseError(f"{path}: no defined ratio of {' and '.join(sorted({'rise', 'fall'} - set(found)))} delays")
    return found


def histogram_rows(path):
    """The rows, head and rule included, of the table of fresh tables against the kit in a histograms.md."""
    lines = Path(path).read_text().splitlines()
    if "## Fresh tables against the kit" not in lines:
        raise ReleaseError(f"{path}: no section of fresh tables against the kit")
    after = lines[lines.index("## Fresh tables against the kit"):]
    rows = []
    for line in after:
        if line.startswith("|"):
            rows.append(line)
        elif rows:
            break
    if len(rows) < 3 or not rows[0].startswith("| table | kind |"):
        raise ReleaseError(f"{path}: cannot read the table of fresh tables against the kit")
    # table, kind, points, median, 90th percentile, worst and where
    cells = [[cell.strip() for cell in row.strip().strip("|").split("|")][:7] for row in rows]
    if any(len(row) < 7 for row in cells):
        raise ReleaseError(f"{path}: a row of the table of fresh tables against the kit is short")
    return ["| " + " | ".join(row) + " |" for row in cells]


def supply_pairs(bases):
    """(lower, higher) of every two corners of one process and temperature, lower supply first."""
    found = []
    for index, first in enumerate(bases):
        for second in bases[index + 1:]:
            one, two = kit.corner(first), kit.corner(second)
            if (one.process, one.temp) == (two.process, two.temp) and one.vdd != two.vdd:
                found.append((first, second) if one.vdd < two.vdd else (second, first))
    return found


def supply_order(folder, bases):
    """[(lower, higher, table, ratio at lower, ratio at higher)] of ORDER_ARC at the centre of its index, for every
    pair of supply_pairs; derate.DerateError where a ratio does not grow as the supply falls."""
    rows = []
    for lower, higher in supply_pairs(bases):
        for table in ("cell_rise", "cell_fall"):
            low, high = derate.voltage_order(folder, lower, higher, (*ORDER_ARC, table))
            rows.append((lower, higher, table, low, high))
    return rows


def report_text(corners, costs, bases, digest_value, commit, command, run, verdict, pending, derates=None,
                histograms=None, supply=None, libraries=None):
    lines = ["# Release build", "",
             f"Commit: `{commit}`", "", f"Input digest: `{digest_value}`", "", f"Command: `{command}`", "",
             f"Run: {run}", "", "Verdict of the release sign-off:", "", f"    {verdict}", ""]
    if not verdict.startswith("SIGNOFF PASS "):
        lines += [f"The build is {NOT_SIGNED}, because the verdict of its sign-off is not SIGNOFF PASS."
                  + (" `signoff/pending` holds these rows at this commit:" if pending else ""), ""]
    elif pending:
        lines += [f"The build is {NOT_CUT}, because `signoff/pending` holds these rows at this commit:", ""]
    if pending:
        lines += [f"- `{key}`" for key in pending]
        lines.append("")
    lines += ["A corner's worst arc is the delay or slew item of the sign-off arcs check whose table lies furthest from "
              "ngspice over its bound of 5% or 2 ps (a delay against the slowest side state, a slew outside the "
              "range of the states). The derate range is the smallest and the largest aged-over-fresh ratio of the "
              "delays of each output edge in the derate file of the end-of-life corner.", "",
              "| corner | arcs judged | worst arc (share of the bound) | kit median error (%) | derate range, rise "
              "| derate range, fall |", "|---|---|---|---|---|---|"]
    for base in bases:
        for name in (base, f"eol_{base}"):
            corner = corners.get(name, {"arcs": 0, "worst": None, "median": None})
            worst = f"{corner['worst'][0]:.2f} ({corner['worst'][1]})" if corner["worst"] else "-"
            median = f"{corner['median']:.2f}" if corner["median"] is not None else "-"
            ranges = (derates or {}).get(base) if name.startswith("eol_") else None
            spans = [f"{ranges[edge][0]:.3f} to {ranges[edge][1]:.3f}" if ranges else "-" for edge in ("rise", "fall")]
            lines.append(f"| {name} | {corner['arcs']} | {worst} | {median} | {spans[0]} | {spans[1]} |")
    lines += ["", "The cost is that of `icwear age` for each corner pair, fresh and end of life, in this run. CPU time counts "
              "the process and its workers, and grid points count each arc's final index once per corner.", "",
              "| corner pair | wall (s) | CPU (s) | workers | CPU over wall times workers | transients "
              "| points simulated | points from the cache | grid points | transients per grid point "
              "| CPU per grid point (s) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for base in bases:
        cost = costs[base]
        lines.append(f"| {base} | {cost['wall']:.0f} | {cost['cpu']:.0f} | {cost['jobs']} "
                     f"| {cost['cpu'] / (cost['wall'] * cost['jobs']):.2f} | {cost['transients']} | {cost['simulated']} "
                     f"| {cost['cached']} | {cost['points']} | {cost['transients'] / cost['points']:.1f} "
                     f"| {cost['cpu'] / cost['points']:.2f} |")
    if libraries is not None:
        lines += ["", "## Cells of each library", "",
                  "Read from the merged library of each corner in `build/release/liberty/`. A cell marked x is held "
                  "by the library, and a dash marks one that the library lacks.", "",
                  "| library | " + " | ".join(RELEASE) + " |", "|---|" + "---|" * len(RELEASE)]
        for base in bases:
            for name in (base, f"eol_{base}"):
                held = libraries[name]
                lines.append(f"| {name} | " + " | ".join("x" if cell in held else "-" for cell in RELEASE) + " |")
    if supply:
        lines += ["", "## Ageing against the supply", "",
                  f"The aged-over-fresh ratio of {ORDER_ARC[0]} {ORDER_ARC[1]} to {ORDER_ARC[2]} at the centre of its "
                  "index, from the derate files of two corners of one process and temperature. A threshold shift "
                  "takes a larger share of a smaller overdrive, so the ratio must be larger at the lower supply, and "
                  "the report is not written where it is not.", "",
                  "| lower supply | higher supply | table | ratio at the lower | ratio at the higher |",
                  "|---|---|---|---|---|"]
        lines += [f"| eol_{lower} | eol_{higher} | {table} | {low:.5f} | {high:.5f} |"
                  for lower, higher, table, low, high in supply]
    for base, rows in (histograms or {}).items():
        lines += ["", f"## Fresh tables against the kit at {base}", "",
                  f"From `build/release/report/{base}/histograms.md`, which holds the histograms, the bins and the "
                  "worst point of each class. The error is (written - kit) / kit at the kit's grid points.", "", *rows]
    return "\n".join(lines) + "\n"


def git(*arguments):
    done = subprocess.run(["git", *arguments], capture_output=True, text=True, timeout=60)
    if done.returncode:
        raise ReleaseError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def verdict_line(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or not VERDICT.fullmatch(lines[-1]):
        raise ReleaseError(f"{path}: the last line is not a verdict of icwear-release: {lines[-1] if lines else ''!r}")
    return lines[-1]


def check_report(text, pending_at_commit):
    """Problems with a release report: a verdict line, a commit and a digest, and the rows of the pending list of
    its commit named with the words that it is not cut."""
    problems = []
    verdicts = [line.strip() for line in text.splitlines() if line.strip().startswith("SIGNOFF")]
    if len(verdicts) != 1:
        problems.append(f"the report holds {len(verdicts)} verdict lines, not one")
    elif not VERDICT.fullmatch(verdicts[0]):
        problems.append(f"cannot read the verdict line {verdicts[0]!r}")
    if not COMMIT.search(text):
        problems.append("the report names no commit")
    if not re.search(r"^Input digest: `[0-9a-f]{64}`$", text, re.M):
        problems.append("the report gives no input digest")
    passed = len(verdicts) == 1 and verdicts[0].startswith("SIGNOFF PASS ")
    if not passed and f"The build is {NOT_SIGNED}" not in text:
        problems.append(f"the verdict is not SIGNOFF PASS, and the report does not say that the build is {NOT_SIGNED}")
    if passed and NOT_SIGNED in text:
        problems.append(f"the verdict is SIGNOFF PASS, and the report says that the build is {NOT_SIGNED}")
    if pending_at_commit:
        if passed and NOT_CUT not in text:
            problems.append(f"the pending list holds rows, and the report does not say that the build is {NOT_CUT}")
        missing = [key for key in pending_at_commit if f"- `{key}`" not in text]
        if missing:
            problems.append(f"the report does not name the pending rows {', '.join(missing)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icwear.release")
    commands = parser.add_subparsers(dest="command", required=True)
    digest_command = commands.add_parser("digest", help="the libraries of every pair carry one input digest")
    digest_command.add_argument("--out", default="build/release")
    digest_command.add_argument("bases", nargs="+")
    report_command = commands.add_parser("report", help="reports/release.md from a release sign-off")
    report_command.add_argument("--out", default="build/release")
    report_command.add_argument("--signoff", required=True, help="the printed output of signoff run")
    report_command.add_argument("--report", required=True, help="its report.json")
    report_command.add_argument("--to", default="reports/release.md")
    report_command.add_argument("--run", default="", help="the name of the run")
    report_command.add_argument("bases", nargs="+")
    check_command = commands.add_parser("check", help="a release report against the pending list of its commit")
    check_command.add_argument("path", nargs="?", default="reports/release.md")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "digest":
            value = check_digests(arguments.out, arguments.bases)
            print(f"every library of {', '.join(arguments.bases)} and its eol_ twin carries inputs sha256 {value}")
            return 0
        if arguments.command == "report":
            value = check_digests(arguments.out, arguments.bases)
            verdict = verdict_line(arguments.signoff)
            corners = summarise(json.loads(Path(arguments.report).read_text()))
            costs = {base: json.loads((Path(arguments.out) / "report" / f"cost_{base}.json").read_text())
                     for base in arguments.bases}
            commit = git("rev-parse", "HEAD").strip()
            if git("status", "--porcelain", "--untracked-files=no").strip():
                commit += " with uncommitted changes"
            pending = pending_keys(Path("signoff/pending").read_text())
            command = f"make release release-signoff RELEASE_BASES=\"{' '.join(arguments.bases)}\""
            derates = {base: derate_range(Path(arguments.out) / "derate" / f"eol_{base}.csv")
                       for base in arguments.bases}
            histograms = {base: histogram_rows(Path(arguments.out) / "report" / base / "histograms.md")
                          for base in arguments.bases}
            supply = supply_order(Path(arguments.out) / "derate", arguments.bases)
            libraries = release_libraries(arguments.out, arguments.bases)
            text = report_text(corners, costs, arguments.bases, value, commit, command, arguments.run, verdict,
                               pending, derates, histograms, supply, libraries)
            Path(arguments.to).write_text(text)
            print(f"wrote {arguments.to}")
            return 0
        text = Path(arguments.path).read_text()
        commit = COMMIT.search(text)
        pending = pending_keys(git("show", f"{commit[1]}:signoff/pending")) if commit else []
        problems = check_report(text, pending)
    except (ReleaseError, derate.DerateError, OSError, ValueError, KeyError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"{arguments.path}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
