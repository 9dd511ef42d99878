import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import case_operating_point
from icwear import kit, netlist, paths
from icwear.age import liberty_cell
from icwear.characterise.flow import Characteriser, plan_cell, state_key
from icwear.liberty import read_cell, read_header, write_library
from icwear.liberty.header import cell_text
from icwear.model import TABLES, Cell, Pin, TimingGroup
from icwear.spice.engine import InProcess

CORNER = "typ_1p20V_25C"
INVERTERS = [paths.Stage("sg13g2_inv_1", "A", "Y", {})] * 2
SIGNS = [-1, -1]

# one stage of each cell of the CI sample
SAMPLE = [
    paths.Stage("sg13g2_inv_1", "A", "Y", {}),
    paths.Stage("sg13g2_nor2b_1", "B_N", "Y", {"A": 0}),
    paths.Stage("sg13g2_buf_8", "A", "X", {}),
    paths.Stage("sg13g2_xnor2_1", "A", "Y", {"B": 0}),
    paths.Stage("sg13g2_a221oi_1", "A2", "Y", {"A1": 1, "B1": 0, "B2": 0, "C1": 0}),
    paths.Stage("sg13g2_ebufn_2", "A", "Z", {"TE_B": 0}),
]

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
    instances = connections(paths.verilog(SAMPLE))
    chain = paths.nets(SAMPLE)
    for index, stage in enumerate(SAMPLE):
        net = chain[index]
        loads = [(cell, pins) for cell, _, pins in instances if pins.get(stage.pin) == net]
        assert len(loads) == (1 if index == 0 else paths.FANOUT), net
        for cell, pins in loads:
            assert cell == stage.cell
            assert {pin: pins[pin] for pin in stage.side} == {pin: f"1'b{level}" for pin, level in stage.side.items()}
        drivers = [name for _, name, pins in instances if pins.get(stage.output) == chain[index + 1]]
        assert drivers == [f"stage{index + 1}"]
    copies = [name for _, name, _ in instances if "_copy" in name]
    assert len(copies) == (paths.FANOUT - 1) * (len(SAMPLE) - 1)
    assert "" not in {value for _, _, pins in instances for value in pins.values()}


def test_deck_has_a_fanout_of_three(tmp_path):
    for cell in dict.fromkeys(stage.cell for stage in SAMPLE):
        (tmp_path / f"{cell}.sp").write_text(netlist.fresh(netlist.read(cell)))
    sides = {instance.output: 7e-15 for instance in paths.instances(SAMPLE) if "_copy" in instance.name}
    text = paths.path_deck(kit.corner(CORNER), paths.read_netlists(tmp_path, SAMPLE), SAMPLE, "fanout", sides)
    for net in sides:
        assert re.search(rf"^Cside_{net} {net} 0 7e-15$", text, re.M), net
    assert text.startswith("* icwear fanout\n")
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    chain = paths.nets(SAMPLE)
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


def test_aged_library_with_other_cells_fails(inverter, tmp_path):
    _, library, netlists = inverter
    reference = three_cells(tmp_path / "three.lib")
    with pytest.raises(paths.PathError, match="sg13g2_mux4_1"):
        paths.check_cells(library, reference)
    with pytest.raises(paths.PathError, match="sg13g2_mux4_1"):
        paths.check_corner(library, netlists, CORNER, tmp_path / "check", stages=INVERTERS, reference=reference)
    assert "could not run" in (tmp_path / "check" / f"{CORNER}.md").read_text()
    paths.check_cells(library, library)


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
    assert [bound.holds for bound in found] == holds * len(paths.LAUNCHES)
    late = found[0]
    assert late.pessimism == pytest.approx(derated[0] - aged[0])


# 1000 ps aged both ways; 9.9% and 10.1% of it beyond on either side
@pytest.mark.parametrize("derated, holds", [
    ((1099e-12, 901e-12), [True, True]),
    ((1101e-12, 901e-12), [False, True]),
    ((1099e-12, 899e-12), [True, False]),
    ((1101e-12, 899e-12), [False, False]),
], ids=["both inside", "late past", "early past", "both past"])
def test_derate_bounds_at_ten_percent(derated, holds):
    found = paths.bounds(timings(*derated), timings(1000e-12, 1000e-12))
    assert [bound.holds for bound in found] == holds * len(paths.LAUNCHES)
    assert [round(bound.share, 4) for bound in found[:2]] == [round(derated[0] / 1e-9 - 1, 4),
                                                              round(1 - derated[1] / 1e-9, 4)]


@pytest.mark.parametrize("order", [1, -1])
def test_derate_bounds_judge_each_launch_on_its_own(order):
    late = [1050e-12, 1120e-12][::order]
    derated = {launch: {"late": paths.Timing([value], [0], ["rise"], value),
                        "early": paths.Timing([950e-12], [0], ["rise"], 950e-12)}
               for launch, value in zip(paths.LAUNCHES, late)}
    found = paths.bounds(derated, timings(1000e-12, 1000e-12))
    assert {(bound.launch, bound.analysis): bound.holds for bound in found} == {
        (paths.LAUNCHES[0], "late"): order == 1, (paths.LAUNCHES[1], "late"): order == -1,
        (paths.LAUNCHES[0], "early"): True, (paths.LAUNCHES[1], "early"): True}


def test_derate_bounds_refuse_an_aged_path_without_delay():
    with pytest.raises(paths.PathError, match="aged"):
        paths.bounds(timings(100e-12, 100e-12), timings(0.0, 100e-12))


# invented libraries: every delay table is a plane in slew and load that passes through the given delay at the
# ranking point, so that a lookup there is exact and a lookup elsewhere is not
GRID_SLEWS = np.array([0.02, 0.2, 1.0]) * 1e-9
GRID_LOADS = np.array([0.002, 0.2]) * 1e-12


def plane(delay):
    return (delay + 0.5 * (GRID_SLEWS[:, None] - paths.RANKING_SLEW)
            + 2e3 * (GRID_LOADS[None, :] - paths.RANKING_LOAD))


def group(related, pin, delay, sense="positive_unate", when=None, kind="combinational"):
    """cell_rise 10 ps below and cell_fall 10 ps above delay at the ranking point."""
    tables = {"cell_rise": plane(delay - 10e-12), "cell_fall": plane(delay + 10e-12),
              "rise_transition": np.full((3, 2), 40e-12), "fall_transition": np.full((3, 2), 40e-12)}
    return TimingGroup(related, pin, sense, kind, when, None, GRID_SLEWS, GRID_LOADS, tables)


def cell(name, inputs, output, function, groups, three_state=None):
    pins = [Pin(pin, "input", capacitance=3e-15) for pin in inputs]
    pins.append(Pin(output, "output", function=function, three_state=three_state,
                    capacitance=6e-15 if three_state else None, max_capacitance=0.3e-12))
    return Cell(name, 10.0, name.removeprefix("sg13g2_"), pins, groups)


def written(path, *cells):
    return write_library(path, read_header(CORNER), list(cells), "icwear_test", ["Invented tables."])


def three_cells(path):
    """sg13g2_inv_1, sg13g2_mux4_1 and sg13g2_ebufn_2; the when group of S0 and the TE_B-high group of A are the
    slowest of their cells, and only the first may be chosen."""
    inverter = cell("sg13g2_inv_1", ["A"], "Y", "!A", [group("A", "Y", 100e-12, "negative_unate")])
    mux = cell("sg13g2_mux4_1", ["A0", "A1", "A2", "A3", "S0", "S1"], "X",
               "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))",
               [*(group(pin, "X", 150e-12) for pin in ("A0", "A1", "A2", "A3")),
                group("S0", "X", 260e-12, when="(!A0 * A1 * !S1)"), group("S0", "X", 180e-12, "non_unate"),
                group("S1", "X", 200e-12, "non_unate")])
    buffer = cell("sg13g2_ebufn_2", ["A", "TE_B"], "Z", "A",
                  [group("A", "Z", 400e-12, when="TE_B"), group("A", "Z", 120e-12),
                   group("TE_B", "Z", 500e-12, "negative_unate", kind="three_state_enable"),
                   group("TE_B", "Z", 500e-12, kind="three_state_disable")], three_state="TE_B")
    return written(path, inverter, mux, buffer)


@pytest.mark.parametrize("order", [("A", "B_N"), ("B_N", "A")])
@pytest.mark.parametrize("delays, picked", [((150e-12, 120e-12), "A"), ((120e-12, 150e-12), "B_N"),
                                            ((150e-12, 150e-12), None)])
def test_slowest_arc_wins_and_a_tie_goes_to_the_first_pin(tmp_path, order, delays, picked):
    delay = dict(zip(("A", "B_N"), delays))
    nor = cell("sg13g2_nor2b_1", list(order), "Y", "!(A+!B_N)",
               [group(pin, "Y", delay[pin], "negative_unate" if pin == "A" else "positive_unate") for pin in order])
    stage, = paths.library_chain(written(tmp_path / "nor.lib", nor))
    expected = picked or order[0]
    assert stage == paths.Stage("sg13g2_nor2b_1", expected, "Y", {"A": 0} if expected == "B_N" else {"B_N": 1})


def test_pick_of_the_slowest_candidate():
    first = paths.Stage("sg13g2_xnor2_1", "A", "Y", {"B": 0})
    second = paths.Stage("sg13g2_xnor2_1", "B", "Y", {"A": 1})
    for slow, fast in ((first, second), (second, first)):
        for found in ([(slow, 2.0), (fast, 1.0)], [(fast, 1.0), (slow, 2.0)]):
            assert paths.slowest([paths.Candidate(*item) for item in found]).stage == slow
    assert paths.slowest([paths.Candidate(first, 1.0), paths.Candidate(second, 1.0)]).stage == first
    assert paths.slowest([paths.Candidate(second, 1.0), paths.Candidate(first, 1.0)]).stage == second


@pytest.mark.parametrize("default, low, delays, side", [(300e-12, True, (150e-12, 250e-12), 1),
                                                         (120e-12, True, (150e-12, 250e-12), 1),
                                                         (300e-12, False, (300e-12, 250e-12), 0)])
def test_default_group_beside_the_when_group(tmp_path, default, low, delays, side):
    # the when groups rank a state whatever the default group holds; a state without one takes the default
    groups = [group("A", "Y", 250e-12, when="B"), group("A", "Y", default, "non_unate"),
              group("B", "Y", 100e-12, "non_unate")]
    if low:
        groups.insert(1, group("A", "Y", 150e-12, "negative_unate", when="!B"))
    xnor = cell("sg13g2_xnor2_1", ["A", "B"], "Y", "!(A^B)", groups)
    library = written(tmp_path / "xnor.lib", xnor)
    (name, pins, tables), = paths.read_library(library)
    found = {(candidate.stage.pin, candidate.stage.side[next(iter(candidate.stage.side))]): candidate.delay
             for candidate in paths.candidates(name, pins, tables)}
    assert found == {("A", 0): pytest.approx(delays[0], abs=1e-15), ("A", 1): pytest.approx(delays[1], abs=1e-15),
                     ("B", 0): pytest.approx(100e-12, abs=1e-15), ("B", 1): pytest.approx(100e-12, abs=1e-15)}
    assert paths.library_chain(library) == [paths.Stage("sg13g2_xnor2_1", "A", "Y", {"B": side})]


def test_chain_of_a_three_cell_library(tmp_path):
    library = three_cells(tmp_path / "three.lib")
    stages = paths.library_chain(library)
    assert stages == [paths.Stage("sg13g2_inv_1", "A", "Y", {}),
                      paths.Stage("sg13g2_mux4_1", "S0", "X", {"A0": 0, "A1": 1, "A2": 0, "A3": 0, "S1": 0}),
                      paths.Stage("sg13g2_ebufn_2", "A", "Z", {"TE_B": 0})]
    timing = paths.sta_arrivals(library, CORNER, folder=tmp_path / "sta", stages=stages)
    assert [len(timing[launch]["late"].arrivals) for launch in paths.LAUNCHES] == [3, 3]


def test_library_without_a_combinational_arc_fails(tmp_path):
    buffer = cell("sg13g2_ebufn_2", ["A", "TE_B"], "Z", "A",
                  [group("TE_B", "Z", 500e-12, "negative_unate", kind="three_state_enable"),
                   group("TE_B", "Z", 500e-12, kind="three_state_disable")], three_state="TE_B")
    with pytest.raises(paths.PathError, match="no cell with a combinational arc"):
        paths.library_chain(written(tmp_path / "enable.lib", buffer))


@pytest.mark.parametrize("change", ["missing", "truncated", "function"])
def test_missing_or_garbled_library_fails(tmp_path, change):
    text = three_cells(tmp_path / "three.lib").read_text()
    broken = tmp_path / "nokit.lib"
    if change == "truncated":
        broken.write_text(text[:text.index("cell (sg13g2_mux4_1)") + 400])
    elif change == "function":
        broken.write_text(text.replace('function : "!A"', 'function : "!(A"'))
    with pytest.raises(paths.PathError):
        paths.library_chain(broken)


def test_operating_point_of_the_aged_fast_release_chain(engine):
    iterations, voltage = case_operating_point(engine, Path(__file__).parent / "cases" / "chain_eol_fast",
                                               "eol_fast_1p32V_m40C", paths.CHAIN_OPTIONS, "out")
    assert 0 < iterations <= 2000
    vdd = kit.corner("eol_fast_1p32V_m40C").vdd
    assert voltage < 0.01 * vdd or voltage > 0.99 * vdd
