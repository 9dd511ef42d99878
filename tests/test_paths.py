import re
import subprocess
import sys

import numpy as np
import pytest

from icwear import kit, netlist, paths
from icwear.age import liberty_cell
from icwear.characterise.flow import Characteriser, plan_cell, state_key
from icwear.liberty import read_cell, read_header, write_library
from icwear.liberty.header import cell_text
from icwear.model import TABLES
from icwear.spice.engine import InProcess

CORNER = "typ_1p20V_25C"
INVERTERS = [paths.Stage("sg13g2_inv_1", "A", "Y", {})] * 2
SIGNS = [-1, -1]

# a small grid around the slews and loads of the inverter chain keeps the library quick to build
SLEWS = np.array([0.03, 0.05, 0.075, 0.1, 0.13]) * 1e-9
LOADS = np.array([0.006, 0.01, 0.04, 0.06]) * 1e-12


@pytest.fixture(scope="module")
def inverter(tmp_path_factory, engine):
    """A library of sg13g2_inv_1 alone, made by icwear on a small grid, and the kit netlist it was made from."""
    folder = tmp_path_factory.mktemp("paths")
    corner = kit.corner(CORNER)
    plan = plan_cell("sg13g2_inv_1", CORNER)
    netlists = folder / "netlists"
    netlists.mkdir()
    path = netlists / "sg13g2_inv_1.sp"
    path.write_text(netlist.fresh(plan.subcircuit))
    plan.netlists[CORNER] = path.resolve()

    arc, = plan.arcs
    arc.slews, arc.loads = SLEWS, LOADS
    state, = arc.states
    characteriser = Characteriser(InProcess(), [corner], folder)
    points = [(slew, load) for slew in SLEWS for load in LOADS]
    measured = characteriser.measure([(plan, arc, corner, state, points)])
    values = {point: measured[(arc.name, CORNER, state_key(state), *map(float, point))] for point in points}
    arc.groups[0].values[CORNER] = {table: np.array([[values[(slew, load)][table] for load in LOADS] for slew in SLEWS])
                          for table in TABLES}
    characteriser.capacitance([plan])
    library = write_library(folder / "inv.lib", read_header(CORNER), [liberty_cell(plan, CORNER)],
                            f"icwear_{CORNER}")
    return folder, library, netlists


@pytest.fixture(scope="module")
def report(inverter):
    folder, library, _ = inverter
    return paths.run_sta(library, INVERTERS, folder / "sta")


def test_judge_at_the_bound():
    spice = 412e-12
    for sign in (1, -1):
        assert paths.judge(spice * (1 + sign * 0.09), spice)[2]
        error, share, passed = paths.judge(spice * (1 + sign * 0.11), spice)
        assert not passed
        assert share == pytest.approx(sign * 0.11) and error == pytest.approx(sign * 0.11 * spice)


def test_judge_refuses_a_path_without_delay():
    with pytest.raises(paths.PathError):
        paths.judge(100e-12, 0.0)


def test_miss_outranks_pass_and_error_outranks_miss():
    assert paths.exit_status(["pass", "miss"]) == paths.exit_status(["miss", "pass"]) == 1
    assert paths.exit_status(["miss", "error"]) == paths.exit_status(["error", "miss"]) == 2
    assert paths.exit_status(["pass", "pass"]) == 0
    assert paths.exit_status([]) == 2


def connections(text):
    found = []
    for cell, name, pins in re.findall(r"^\s*(\w+) (\w+) \((.*)\);$", text, re.M):
        found.append((cell, name, dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))))
    return found


def test_verilog_has_a_fanout_of_three():
    instances = connections(paths.verilog(paths.STAGES))
    chain = paths.nets(paths.STAGES)
    for index, stage in enumerate(paths.STAGES):
        net = chain[index]
        loads = [(cell, pins) for cell, _, pins in instances if pins.get(stage.pin) == net]
        assert len(loads) == (1 if index == 0 else paths.FANOUT), net
        for cell, pins in loads:
            assert cell == stage.cell
            assert {pin: pins[pin] for pin in stage.side} == {pin: f"1'b{level}" for pin, level in stage.side.items()}
        drivers = [name for _, name, pins in instances if pins.get(stage.output) == chain[index + 1]]
        assert drivers == [f"stage{index + 1}"]
    copies = [name for _, name, _ in instances if "_copy" in name]
    assert len(copies) == (paths.FANOUT - 1) * (len(paths.STAGES) - 1)
    assert "" not in {value for _, _, pins in instances for value in pins.values()}


def test_deck_has_a_fanout_of_three(tmp_path):
    for cell in dict.fromkeys(stage.cell for stage in paths.STAGES):
        (tmp_path / f"{cell}.sp").write_text(netlist.fresh(netlist.read(cell)))
    sides = {instance.output: 7e-15 for instance in paths.instances(paths.STAGES) if "_copy" in instance.name}
    text = paths.path_deck(kit.corner(CORNER), paths.read_netlists(tmp_path, paths.STAGES), paths.STAGES, "fanout",
                           sides)
    for net in sides:
        assert re.search(rf"^Cside_{net} {net} 0 7e-15$", text, re.M), net
    assert text.startswith("* icwear fanout\n")
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    chain = paths.nets(paths.STAGES)
    for net in chain[1:-1]:
        assert sum(net in row[1:-1] for row in rows) == 1 + paths.FANOUT, net
    assert re.search(rf"^Cload {paths.OUTPUT} 0 5e-14$", text, re.M)
    assert f"mos_{kit.corner(CORNER).process}" in text


def test_inverter_chain_agrees_with_ngspice(inverter, build):
    folder, library, netlists = inverter
    verdicts = paths.check_corner(library, netlists, CORNER, folder / "check", build, INVERTERS)
    assert [verdict.launch for verdict in verdicts] == ["rise", "fall"]
    for verdict in verdicts:
        print(verdict.line())
        assert verdict.passed, verdict.line()
    written = (folder / "check" / f"{CORNER}.md").read_text()
    assert str(library) in written and "sg13g2_inv_1.sp" in written


def test_side_loads_follow_the_next_pin(inverter):
    _, library, _ = inverter
    three = INVERTERS + INVERTERS[:1]
    loads = paths.side_loads(library, three)
    pin = read_cell(None, "sg13g2_inv_1", path=library)["pins"]["A"]["capacitance"] * 1e-12
    assert loads == {"stage2_copy1_y": pytest.approx(3 * pin), "stage2_copy2_y": pytest.approx(3 * pin),
                     "stage3_copy1_y": paths.LOAD, "stage3_copy2_y": paths.LOAD}


def test_three_inverter_chain_agrees_with_ngspice(inverter, build):
    folder, library, netlists = inverter
    verdicts = paths.check_corner(library, netlists, CORNER, folder / "three", build, INVERTERS * 2)
    for verdict in verdicts:
        print(verdict.line())
    assert all(verdict.passed for verdict in verdicts), [verdict.line() for verdict in verdicts]


def test_derate_file_scales_late_and_early(inverter, tmp_path):
    _, library, _ = inverter
    plain = paths.sta_arrivals(library, CORNER, stages=INVERTERS)
    derate = tmp_path / "derate.tcl"
    derate.write_text("set_timing_derate -late 1.1 -cell_delay\nset_timing_derate -early 0.9 -cell_delay\n")
    derated = paths.sta_arrivals(library, CORNER, derate, tmp_path / "sta", INVERTERS)
    for launch in paths.LAUNCHES:
        base = plain[launch]["late"]
        assert plain[launch]["early"].arrivals == base.arrivals
        assert derated[launch]["late"].delay == pytest.approx(1.1 * base.delay, abs=3e-15)
        assert derated[launch]["early"].delay == pytest.approx(0.9 * base.delay, abs=3e-15)
        assert len(derated[launch]["late"].arrivals) == len(INVERTERS)


def test_library_without_a_chain_cell_fails(inverter):
    _, library, _ = inverter
    with pytest.raises(paths.PathError, match="sg13g2_nor2b_1"):
        paths.sta_arrivals(library, CORNER)


def test_library_without_the_arc_fails(inverter, tmp_path):
    _, library, _ = inverter
    text = library.read_text()
    cell = cell_text(text, "sg13g2_inv_1")
    start = cell.index("timing ()")
    stripped = cell[:start] + "}\n  }\n"
    broken = tmp_path / "no_arc.lib"
    broken.write_text(text.replace(cell, stripped))
    with pytest.raises(paths.PathError, match="no timing arc from A to Y"):
        paths.sta_arrivals(broken, CORNER, stages=INVERTERS)


def test_missing_netlist_fails(tmp_path, build):
    with pytest.raises(paths.PathError, match="no netlist"):
        paths.spice_arrivals(CORNER, tmp_path, {}, build, INVERTERS)


def test_missing_derate_file_fails(inverter, tmp_path):
    _, library, _ = inverter
    with pytest.raises(paths.PathError, match="derate"):
        paths.sta_arrivals(library, CORNER, tmp_path / "nokit.tcl", stages=INVERTERS)


def test_report_reads_back(report):
    found = paths.parse_report(report, INVERTERS, SIGNS)
    rise = found["rise"]["late"]
    assert rise.edges == ["fall", "rise"]
    assert 0 < rise.arrivals[0] < rise.arrivals[1] == rise.delay


def cut_after(text, marker):
    return text[:text.index(marker) + len(marker)]


GARBLED = {
    "truncated in the last path": lambda text: text[:text.rindex("data arrival time")],
    "without the last section": lambda text: cut_after(text, "icwear path fall early\n"),
    "without the fall launch": lambda text: text[:text.index("icwear path fall late")],
    "a number garbled": lambda text: re.sub(r"(\^ stage2/Y)", r"x \1", text, count=1),
    "a stage left out": lambda text: re.sub(r"^.*stage2/Y.*\n", "", text, count=1, flags=re.M),
    "an unknown line": lambda text: text.replace("data arrival time\n", "data arrival time\nslack (MET)\n", 1),
    "a warning": lambda text: "Warning: stage2 has no timing arcs\n" + text,
    "no path": lambda text: re.sub(r"(icwear path rise late\n)(?s:.*?)(icwear end)", r"\1No paths found.\n\2", text,
                                   count=1),
    "an arc without edges": lambda text: re.sub(r"(icwear arc stage2 A Y) \d+", r"\1 0", text),
    "an arc line missing": lambda text: re.sub(r"^icwear arc stage2.*\n", "", text, flags=re.M),
    "a wrong output edge": lambda text: text.replace("^ stage1/Y", "v stage1/Y", 1),
}


@pytest.mark.parametrize("change", list(GARBLED))
def test_garbled_report_fails(report, change):
    changed = GARBLED[change](report)
    assert changed != report
    with pytest.raises(paths.PathError):
        paths.parse_report(changed, INVERTERS, SIGNS)


def test_command_without_libraries_exits_2(tmp_path):
    done = subprocess.run([sys.executable, "-m", "icwear.paths", "--out", str(tmp_path), "--corner", CORNER,
                           "--build", str(tmp_path / "build")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "no library" in done.stderr and f"eol_{CORNER}" in done.stderr
    assert (tmp_path / "paths" / f"{CORNER}.md").read_text().count("could not run") == 1


def timings(late, early):
    return {launch: {"late": paths.Timing([late], [0], ["rise"], late),
                     "early": paths.Timing([early], [0], ["rise"], early)} for launch in paths.LAUNCHES}


@pytest.mark.parametrize("derated, aged, holds", [
    ((101e-12, 90e-12), (100e-12, 91e-12), [True, True]),
    ((99e-12, 90e-12), (100e-12, 91e-12), [False, True]),
    ((101e-12, 92e-12), (100e-12, 91e-12), [True, False]),
    ((100e-12, 91e-12), (100e-12, 91e-12), [True, True]),
])
def test_derate_bounds_in_both_directions(derated, aged, holds):
    found = paths.bounds(timings(*derated), timings(*aged))
    assert [row[5] for row in found] == holds * len(paths.LAUNCHES)
    late = found[0]
    assert late[4] == pytest.approx(derated[0] - aged[0])
