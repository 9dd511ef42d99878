"""Cell factors of the derate files of a build against the share of the centre delay that a point must reach, the
points that set them, and each set of factors played back on the timed chain and on the mapped adder4 path.

Run from the project root after a build: .venv/bin/python tools/derate_share.py --out build/release --run R-8
"""
import argparse
import csv
import shlex
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from icwear import derate, mapping, paths  # noqa: E402
from icwear.liberty.tables import read_tables  # noqa: E402

SHARES = tuple(step / 20 for step in range(11))
DESIGN = "adder4"


class ShareError(Exception):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"no derate file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != derate.COLUMNS:
            raise ShareError(f"{path}: the columns are not those of a derate file")
        rows = list(reader)
    if not rows:
        raise ShareError(f"{path} holds no row")
    return rows


def sweep(rows, fresh, shares):
    """{share: derate.extremes} for every share."""
    try:
        return {share: derate.extremes(rows, fresh, share) for share in shares}
    except (derate.DerateError, KeyError, ValueError) as error:
        raise ShareError(f"cannot take the factors: {error}") from None


def played(rows, fresh, base, out, shares, folder):
    """{share: (chain bounds, adder4 bounds or None where the library cannot be mapped)}."""
    fresh_library, aged_library = out / "liberty" / f"{base}.lib", out / "liberty" / f"eol_{base}.lib"
    stages = paths.library_chain(fresh_library)
    sensitised = None
    if mapping.unmappable(fresh_library) is None:
        mapped = mapping.map_design(DESIGN, fresh_library, base, folder / "mapping")
        sensitised, _ = mapping.choose(mapped.netlist, mapped.paths)
    found = {}
    for share in shares:
        tcl = folder / f"share_{share:.2f}.tcl"
        derate.write_tcl(tcl, rows, fresh, f"icwear_{base}", share)
        chain = paths.check_derate(fresh_library, aged_library, tcl, base, folder / f"chain_{share:.2f}", stages)
        adder = None
        if sensitised is not None:
            adder = mapping.check_derate(mapped, sensitised, aged_library, tcl, base,
                                         folder / f"{DESIGN}_{share:.2f}").bounds
        found[share] = (chain, adder)
    return found, stages


def _arc(row):
    kind = "" if row["timing_type"] == "combinational" else f" ({row['timing_type']})"
    when = f" when {row['when']}" if row["when"] else ""
    return f"{row['related_pin']} to {row['pin']}{kind}{when}"


def _percent(bounds, launch, analysis):
    bound = next(bound for bound in bounds if (bound.launch, bound.analysis) == (launch, analysis))
    return f"{bound.share:+.2%} ({bound.pessimism * 1e12:+.3f} ps)"


def corner_text(base, swept, playbacks, stages, chosen):
    shares = list(swept)
    keys = sorted(swept[shares[0]])
    lines = [f"## eol_{base}", "", "Factors against the share:", "",
             "| cell | input edge | analysis | " + " | ".join(f"{share:.0%}" for share in shares) + " |",
             "|---|---|---|" + "---|" * len(shares)]
    for key in keys:
        cells = [f"{swept[share][key].point.ratio:.4f}" if key in swept[share] else "none" for share in shares]
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | " + " | ".join(cells) + " |")

    lines += ["", f"Points that set the factors at 0% and at {chosen:.0%}:", "",
              "| cell | input edge | analysis | share | factor | arc | table | slew (ps) | load (fF) | fresh (ps) "
              "| over the centre delay |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for key in keys:
        for share in (shares[0], chosen):
            extreme = swept[share].get(key)
            if extreme is None:
                continue
            point = extreme.point
            lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {share:.0%} | {point.ratio:.4f} | {_arc(extreme.row)} "
                         f"| {extreme.row['table']} | {point.slew * 1e12:.1f} | {point.load * 1e15:.1f} "
                         f"| {point.fresh * 1e12:.2f} | {point.share:.3f} |")

    chain = ", ".join(stage.cell for stage in stages)
    heads = [f"{name} {launch} {analysis}" for name in ("chain", DESIGN) for launch in paths.LAUNCHES
             for analysis in paths.ANALYSES]
    lines += ["", f"Pessimism of the fresh library with the factors against the aged library, on the timed chain "
              f"({chain}) and on the mapped path of {DESIGN}, as a share of the aged delay:", "",
              "| share | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for share, (chain_bounds, adder_bounds) in playbacks.items():
        cells = [_percent(chain_bounds, launch, analysis) for launch in paths.LAUNCHES for analysis in paths.ANALYSES]
        cells += [_percent(adder_bounds, launch, analysis) if adder_bounds else "not mapped"
                  for launch in paths.LAUNCHES for analysis in paths.ANALYSES]
        lines.append(f"| {share:.0%} | " + " | ".join(cells) + " |")
    return lines


def corners(out):
    found = sorted(path.stem.removeprefix("eol_") for path in (Path(out) / "derate").glob("eol_*.csv"))
    if not found:
        raise ShareError(f"no derate file in {Path(out) / 'derate'}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/derate_share.py")
    parser.add_argument("--out", default="build/release", help="build folder with liberty/ and derate/")
    parser.add_argument("--corners", help="base corners, comma separated; every derate file of the build by default")
    parser.add_argument("--shares", default=",".join(f"{share:g}" for share in SHARES))
    parser.add_argument("--run", default="", help="name of the run, for the report's first line")
    parser.add_argument("--to", help="report path; OUT/derate_share.md by default")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        shares = sorted({float(word) for word in arguments.shares.split(",")} | {derate.SHARE})
        bases = arguments.corners.split(",") if arguments.corners else corners(out)
        run = f" ({arguments.run})" if arguments.run else ""
        command = shlex.join(["tools/derate_share.py", *(argv if argv is not None else sys.argv[1:])])
        lines = [f"# Derate factors against the share of the centre delay{run}", "",
                 f"Written by `{command}` from the derate files and libraries of that build. A point takes part in a "
                 "factor when its fresh delay is at least the share of the fresh delay of its table at the centre of "
                 f"the grid. The project's share is {derate.SHARE:.0%}.", ""]
        with tempfile.TemporaryDirectory(prefix="derate_share_") as scratch:
            for base in bases:
                fresh = read_tables(out / "liberty" / f"{base}.lib")
                rows = read_rows(out / "derate" / f"eol_{base}.csv")
                swept = sweep(rows, fresh, shares)
                playbacks, stages = played(rows, fresh, base, out, shares, Path(scratch) / base)
                lines += corner_text(base, swept, playbacks, stages, derate.SHARE) + [""]
                print(f"eol_{base}: {len(rows)} rows, {len(shares)} shares", file=sys.stderr)
    except (ShareError, mapping.MappingMiss, ValueError, *mapping.FAILURES) as error:
        print(f"derate share could not run: {error}", file=sys.stderr)
        return 2
    target = Path(arguments.to) if arguments.to else out / "derate_share.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
