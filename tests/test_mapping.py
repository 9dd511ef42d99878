import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import case_operating_point
from icwear import kit, mapping, netlist, paths
from icwear.age import liberty_cell
from icwear.characterise.flow import Characteriser, plan_cell
from icwear.characterise.logic import Expression
from icwear.liberty import read_header, write_library
from icwear.liberty.header import cell_text
from icwear.model import TABLES
from icwear.spice.engine import InProcess

CORNER = "typ_1p20V_25C"
CELLS = ["sg13g2_inv_1", "sg13g2_nor2b_1", "sg13g2_buf_8"]

# a small grid around the slews and loads of the mapped adder keeps the library quick to build
SLEWS = np.array([0.015, 0.04, 0.1, 0.25]) * 1e-9
LOADS = np.array([0.001, 0.004, 0.01, 0.06]) * 1e-12


@pytest.fixture(scope="module")
def small(tmp_path_factory, engine):
    """A library of sg13g2_inv_1, sg13g2_nor2b_1 and sg13g2_buf_8 alone, made by icwear on a small grid, the kit
    netlists, and a library of the first two cells."""
    folder = tmp_path_factory.mktemp("mapping")
    corner = kit.corner(CORNER)
    netlists = folder / "netlists"
    netlists.mkdir()
    plans = []
    for cell in CELLS:
        plan = plan_cell(cell, CORNER)
        path = netlists / f"{cell}.sp"
        path.write_text(netlist.fresh(plan.subcircuit))
        plan.netlists[CORNER] = path.resolve()
        for arc in plan.arcs:
            arc.slews, arc.loads = SLEWS, LOADS
        plans.append(plan)

    characteriser = Characteriser(InProcess(), [corner], folder)
    points = [(slew, load) for slew in SLEWS for load in LOADS]
    measured = characteriser.measure([(plan, arc, corner, state, points) for plan in plans for arc in plan.arcs
                                      for state in arc.states])
    for plan in plans:
        for arc in plan.arcs:
            for group in arc.groups:
                group.values[CORNER] = {
                    table: np.max([[[measured[(arc.name, CORNER, key, float(slew), float(load))][table]
                                     for load in LOADS] for slew in SLEWS] for key in group.keys], axis=0)
                    for table in TABLES}
    characteriser.capacitance(plans)
    library = write_library(folder / "small.lib", read_header(CORNER), [liberty_cell(plan, CORNER) for plan in plans],
                            f"icwear_{CORNER}")
    write_library(folder / "two.lib", read_header(CORNER), [liberty_cell(plan, CORNER) for plan in plans[:2]],
                  f"icwear_{CORNER}")
    return folder, library, netlists


@pytest.fixture(scope="module")
def adder(small):
    folder, library, _ = small
    return mapping.map_design("adder4", library, CORNER, folder / "adder4")


# mapping with a library of three cells

def test_adder_maps_to_inverters_and_nor2b(adder):
    cells = adder.cells()
    print(dict(cells), adder.levels, f"{adder.paths[0].arrival * 1e12:.2f} ps", adder.paths[0].name())
    assert set(cells) == {"sg13g2_inv_1", "sg13g2_nor2b_1"}
    assert adder.levels >= 8
    assert adder.annotation["cell arcs"][0] == adder.annotation["cell arcs"][1] > 0
    assert set(adder.known) <= set(mapping.KNOWN)
    assert [path.arrival for path in adder.paths] == sorted((path.arrival for path in adder.paths), reverse=True)
    assert adder.sdf_path.arrival > 0


# ABC's &nf needs a buffer beside the inverter and the AND-class gate, so this case misses (test:mapping_two_cells)
@pytest.mark.xfail(strict=True, reason="listed miss, test:mapping_two_cells")
def test_adder_maps_with_inverters_and_nor2b_alone(small):
    folder, _, _ = small
    two = mapping.map_design("adder4", folder / "two.lib", CORNER, folder / "two")
    assert set(two.cells()) == {"sg13g2_inv_1", "sg13g2_nor2b_1"}


def test_mux_tree_keeps_eight_levels(small):
    folder, library, _ = small
    mux = mapping.map_design("mux_tree", library, CORNER, folder / "mux_tree")
    print(dict(mux.cells()), mux.levels)
    assert mux.levels >= mapping.LEAST_LEVELS["mux_tree"]


def test_levels_at_the_limit():
    mapping.check_levels("mux_tree", 8)
    with pytest.raises(mapping.MappingMiss, match="7 levels"):
        mapping.check_levels("mux_tree", 7)


def test_annotation_at_the_limit():
    mapping.check_annotation({"cell arcs": (82, 82, 0), "internal net arcs": (37, 37, 0)})
    with pytest.raises(mapping.MappingMiss, match="without a delay"):
        mapping.check_annotation({"cell arcs": (82, 81, 1), "internal net arcs": (37, 37, 0)})




# libraries that ABC can map

@pytest.mark.parametrize("cells, missing", [
    (CELLS, None),
    (["sg13g2_inv_1", "sg13g2_nor2b_1"], "buffer"),
    (["sg13g2_nor2b_1", "sg13g2_buf_8"], "inverter"),
    (["sg13g2_inv_1", "sg13g2_buf_8"], "two-input gate of the AND class"),
    (["sg13g2_buf_8"], "inverter and no two-input gate"),
])
def test_mapping_needs_an_inverter_a_buffer_and_an_and_gate(small, tmp_path, cells, missing):
    _, library, _ = small
    text = library.read_text()
    for cell in CELLS:
        if cell not in cells:
            text = text.replace(cell_text(text, cell), "")
    subset = tmp_path / "subset.lib"
    subset.write_text(text)
    reason = mapping.unmappable(subset)
    assert (reason is None) if missing is None else (f"no {missing}" in reason), reason


def test_and_class():
    assert mapping.and_class((2, (0, 1, 0, 0))) and mapping.and_class((2, (1, 1, 1, 0)))
    assert not mapping.and_class((2, (1, 0, 0, 1))) and not mapping.and_class((3, (0,) * 7 + (1,)))


def test_unmappable_without_a_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no library"):
        mapping.unmappable(tmp_path / "nokit.lib")


def test_command_on_a_library_of_two_classes_is_not_run(small, tmp_path):
    folder, _, _ = small
    for corner in (CORNER, f"eol_{CORNER}"):
        (tmp_path / "liberty").mkdir(exist_ok=True)
        shutil.copy(folder / "two.lib", tmp_path / "liberty" / f"{corner}.lib")
    done = subprocess.run([sys.executable, "-m", "icwear.mapping", "--out", str(tmp_path), "--corner", CORNER,
                           "--build", str(tmp_path / "build")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("mapping not run, because the library") == 2 and "no buffer" in done.stdout
    assert "## Not run" in (tmp_path / "mapping" / f"{CORNER}.md").read_text()


# yosys without a terminal type

@pytest.mark.parametrize("term", [None, "", "dumb"])
def test_mapping_without_a_terminal_from_a_deep_folder(small, tmp_path, monkeypatch, term):
    _, library, _ = small
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    deep = tmp_path / ("nested_run_folder_" * 6) / "adder4"
    assert len(str(deep.resolve())) > 100
    mapped = mapping.map_design("adder4", library, CORNER, deep)
    assert set(mapped.cells()) == {"sg13g2_inv_1", "sg13g2_nor2b_1"}


@pytest.mark.parametrize("over", [0, 1])
def test_scratch_folder_at_the_limit(small, tmp_path, monkeypatch, over):
    _, library, _ = small
    monkeypatch.delenv("TERM", raising=False)
    stem = f"/tmp/icwear{os.getpid()}_"
    scratch = stem + "x" * (mapping.SCRATCH_LENGTH + over - len(stem))
    assert len(scratch) == mapping.SCRATCH_LENGTH + over
    Path(scratch).mkdir()
    monkeypatch.setattr(mapping.tempfile, "mkdtemp", lambda prefix: scratch)
    if over:
        with pytest.raises(mapping.MappingError, match=f"{len(scratch)} characters long"):
            mapping.run_yosys(library, mapping.SYNTH / "adder4.v", "adder4", tmp_path / "run")
    else:
        _, log, status = mapping.run_yosys(library, mapping.SYNTH / "adder4.v", "adder4", tmp_path / "run")
        assert status == 0, log
    assert not Path(scratch).exists()


def test_yosys_that_does_not_finish_could_not_run(small, tmp_path, monkeypatch):
    _, library, _ = small
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "yosys"
    stand_in.write_text("#!/bin/sh\nexec sleep 60\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(mapping, "TIMEOUT", 2)
    with pytest.raises(mapping.MappingError, match="Yosys did not finish within 2 s"):
        mapping.map_design("adder4", library, CORNER, tmp_path / "run")


# missing cell and SDF warning

def renamed(text, instance, cell):
    changed = re.sub(rf"^(\s*)sg13g2_\w+( {re.escape(instance)} \()", rf"\g<1>{cell}\2", text, count=1, flags=re.M)
    assert changed != text
    return changed


@pytest.mark.parametrize("cell", ["sg13g2_xnor2_1", "nokit"])
def test_netlist_with_a_cell_missing_from_the_library_fails(adder, small, tmp_path, cell):
    _, library, _ = small
    text = adder.netlist_path.read_text()
    instance = next(iter(adder.netlist.netlist.instances))
    broken = tmp_path / "adder4.v"
    broken.write_text(renamed(text, instance, cell))
    with pytest.raises(mapping.MappingMiss, match=cell):
        mapping.build_design(mapping.read_netlist(broken.read_text()), library)
    with pytest.raises(mapping.MappingMiss, match=f"OpenSTA: .*{cell}"):
        mapping.run_sta(library, broken, "adder4", tmp_path / "sta")


def test_sdf_read_with_a_warning_fails(adder, small, tmp_path):
    _, library, _ = small
    written = (adder.folder / "adder4.sdf").read_text()
    instance = next(iter(adder.netlist.netlist.instances))
    broken = tmp_path / "broken.sdf"
    broken.write_text(written.replace(f"(INSTANCE {instance})", "(INSTANCE nokit)", 1))
    assert broken.read_text() != written
    with pytest.raises(mapping.MappingMiss, match="OpenSTA: Warning.*nokit"):
        mapping.run_sta(library, adder.netlist_path, "adder4", tmp_path / "sta", sdf_in=broken)


def test_sdf_as_written_reads_back(adder, small, tmp_path):
    _, library, _ = small
    shutil.copy(adder.folder / "adder4.sdf", tmp_path / "copy.sdf")
    text = mapping.run_sta(library, adder.netlist_path, "adder4", tmp_path / "sta", sdf_in=tmp_path / "copy.sdf")
    longest, _, annotation, _ = mapping.timed_paths(text)
    mapping.check_annotation(annotation)
    assert longest[0].arrival == adder.paths[0].arrival


# sensitisation

def test_stage_levels_from_the_function():
    nor2b = Expression("!(A+!B_N)")
    assert mapping.side_states(nor2b, ["A", "B_N"], "A", -1) == [{"B_N": 1}]
    assert mapping.side_states(nor2b, ["A", "B_N"], "A", 1) == []
    assert mapping.side_states(nor2b, ["A", "B_N"], "B_N", 1) == [{"A": 0}]
    xnor2 = Expression("!(A^B)")
    assert mapping.side_states(xnor2, ["A", "B"], "A", 1) == [{"B": 1}]
    assert mapping.side_states(xnor2, ["A", "B"], "A", -1) == [{"B": 0}]
    a221oi = Expression("!((A1*A2)+(B1*B2)+C1)")
    found = mapping.side_states(a221oi, ["A1", "A2", "B1", "B2", "C1"], "C1", -1)
    assert len(found) == 9 and all(not (state["A1"] and state["A2"]) for state in found)
    assert mapping.side_states(a221oi, ["A1", "A2", "B1", "B2", "C1"], "C1", 1) == []


def small_design(small, text):
    _, library, _ = small
    return mapping.build_design(mapping.read_netlist(text), library)


# x reaches y through u1 and u2 A, and directly through u2 B_N, so neither path holds its side input;
# x reaches z through u3 B_N with e low and through u4 with u3's output
RECONVERGENT = """module probe(x, e, y, z, w);
  input x;
  input e;
  output y;
  output z;
  output w;
  wire n1;
  sg13g2_inv_1 u1 (.A(x), .Y(n1));
  sg13g2_nor2b_1 u2 (.A(n1), .B_N(x), .Y(y));
  sg13g2_nor2b_1 u3 (.A(e), .B_N(x), .Y(z));
  sg13g2_inv_1 u4 (.A(z), .Y(w));
endmodule
"""


def timed(start, end, launch, arrival, *stages):
    return mapping.TimedPath(start, end, launch, [mapping.PathStage(*stage, 0.0) for stage in stages], arrival)


THROUGH_U1 = timed("x", "y", "rise", 300e-12, ("u1", "sg13g2_inv_1", "A", "Y", "fall"),
                   ("u2", "sg13g2_nor2b_1", "A", "Y", "rise"))
THROUGH_U2 = timed("x", "y", "rise", 250e-12, ("u2", "sg13g2_nor2b_1", "B_N", "Y", "rise"))
THROUGH_U3 = timed("x", "z", "rise", 200e-12, ("u3", "sg13g2_nor2b_1", "B_N", "Y", "rise"))
THROUGH_U4 = timed("x", "w", "rise", 220e-12, ("u3", "sg13g2_nor2b_1", "B_N", "Y", "rise"),
                   ("u4", "sg13g2_inv_1", "A", "Y", "fall"))


def test_reconvergent_path_is_not_sensitised(small):
    design = small_design(small, RECONVERGENT)
    with pytest.raises(mapping.NotSensitised, match=r"side input B_N \(x\) follows the launch"):
        mapping.sensitise(design, THROUGH_U1)
    with pytest.raises(mapping.NotSensitised, match=r"side input A \(n1\) follows the launch"):
        mapping.sensitise(design, THROUGH_U2)


def test_side_inputs_from_the_functions(small):
    design = small_design(small, RECONVERGENT)
    found = mapping.sensitise(design, THROUGH_U3)
    assert found.inputs == {"e": 0}
    assert found.sides == [{"A": 0}]
    assert found.nets == ["x", "z"]


def test_wrong_edges_are_not_sensitised(small):
    design = small_design(small, RECONVERGENT)
    inverted = timed("x", "z", "rise", 200e-12, ("u3", "sg13g2_nor2b_1", "B_N", "Y", "fall"))
    with pytest.raises(mapping.NotSensitised, match="invert B_N"):
        mapping.sensitise(design, inverted)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_sensitised_path_is_chosen_in_either_order(small, order):
    design = small_design(small, RECONVERGENT)
    candidates = [THROUGH_U1, THROUGH_U2, THROUGH_U3, THROUGH_U4][::order]
    found, rejected = mapping.choose(design, candidates)
    assert found.path is THROUGH_U4
    assert [path for path, _ in rejected] == [THROUGH_U1, THROUGH_U2]


def test_no_sensitised_path_fails(small):
    design = small_design(small, RECONVERGENT)
    with pytest.raises(mapping.MappingError, match="none of the 2 longest paths"):
        mapping.choose(design, [THROUGH_U1, THROUGH_U2])


def nor2b_chain(count):
    inputs = ", ".join(f"s{index}" for index in range(1, count + 1))
    lines = [f"module chain(x, {inputs}, y);", "  input x;", *(f"  input s{index};" for index in range(1, count + 1)),
             "  output y;"]
    nets = ["x", *(f"n{index}" for index in range(1, count)), "y"]
    lines += [f"  wire {net};" for net in nets[1:-1]]
    lines += [f"  sg13g2_nor2b_1 u{index} (.A({nets[index - 1]}), .B_N(s{index}), .Y({nets[index]}));"
              for index in range(1, count + 1)]
    edges = ["fall" if index % 2 else "rise" for index in range(1, count + 1)]
    path = timed("x", "y", "rise", 1e-9, *((f"u{index}", "sg13g2_nor2b_1", "A", "Y", edges[index - 1])
                                            for index in range(1, count + 1)))
    return "\n".join(lines + ["endmodule"]) + "\n", path


def test_searched_inputs_at_the_limit(small):
    text, path = nor2b_chain(mapping.SEARCHED_INPUTS)
    found = mapping.sensitise(small_design(small, text), path)
    assert set(found.inputs.values()) == {1}
    text, path = nor2b_chain(mapping.SEARCHED_INPUTS + 1)
    with pytest.raises(mapping.MappingError, match="at most 16 are searched"):
        mapping.sensitise(small_design(small, text), path)


@pytest.mark.parametrize("order", [1, -1])
def test_levels_take_the_deepest_branch_in_either_order(small, order):
    rows = ["  sg13g2_inv_1 u1 (.A(a), .Y(n1));", "  sg13g2_inv_1 u2 (.A(n1), .Y(n2));",
            "  sg13g2_inv_1 u3 (.A(n2), .Y(y));", "  sg13g2_inv_1 u4 (.A(b), .Y(z));"][::order]
    text = "module two(a, b, y, z);\n  input a;\n  input b;\n  output y;\n  output z;\n  wire n1;\n  wire n2;\n"
    design = small_design(small, text + "\n".join(rows) + "\nendmodule\n")
    assert mapping.levels(design) == 3


# mapped path against ngspice

def test_mapped_adder_path_agrees_with_ngspice(adder, small, build):
    _, _, netlists = small
    gate = mapping.check_path(adder, netlists, adder.folder, build)
    names = [stage.instance for stage in gate.sensitised.path.stages]
    assert len(names) >= 8
    assert [verdict.launch for verdict in gate.verdicts] == list(paths.LAUNCHES)
    for verdict in gate.verdicts:
        print(verdict.line())
        assert verdict.passed, verdict.line()
    text = "\n".join(mapping.gate_text(gate, netlists))
    for name in names:
        assert f"| {name} |" in text


def test_mapped_path_without_netlists_fails(adder, build, tmp_path):
    with pytest.raises(mapping.MappingError, match="no netlist"):
        mapping.check_path(adder, tmp_path / "nokit", tmp_path, build)


def test_missing_design_fails(small, tmp_path):
    _, library, _ = small
    with pytest.raises(mapping.MappingError, match="no design"):
        mapping.map_design("nokit", library, CORNER, tmp_path)


# derate file on the mapped path; the aged library is a copy of the fresh one, so the derated path lies exactly
# the factor away from it

@pytest.fixture(scope="module")
def chosen(adder):
    sensitised, _ = mapping.choose(adder.netlist, adder.paths)
    return sensitised


def factors_file(path, late, early):
    path.write_text("".join(f"set_timing_derate -cell_delay -{analysis} -{edge} {value} "
                            f"[get_lib_cells icwear_{CORNER}/{cell}]\n"
                            for cell in CELLS for edge in ("rise", "fall")
                            for analysis, value in (("late", late), ("early", early))))
    return path


@pytest.mark.parametrize("late, early, holds", [
    (1.099, 0.901, {"late": True, "early": True}),
    (1.101, 0.901, {"late": False, "early": True}),
    (1.099, 0.899, {"late": True, "early": False}),
    (0.999, 1.001, {"late": False, "early": False}),
], ids=["inside", "late past", "early past", "wrong side"])
def test_derate_on_the_mapped_path_at_the_bound(adder, chosen, small, tmp_path, late, early, holds):
    folder, library, _ = small
    shutil.copy(library, tmp_path / "aged.lib")
    tcl = factors_file(tmp_path / "derate.tcl", late, early)
    derated = mapping.check_derate(adder, chosen, tmp_path / "aged.lib", tcl, CORNER, tmp_path / "derate")
    assert [(bound.launch, bound.analysis) for bound in derated.bounds] == [
        (launch, analysis) for launch in paths.LAUNCHES for analysis in paths.ANALYSES]
    for bound in derated.bounds:
        assert bound.holds == holds[bound.analysis], paths.bound_line("adder4", bound)
        factor = late if bound.analysis == "late" else early
        assert bound.derated == pytest.approx(factor * bound.aged, rel=1e-4)
    assert "Derate file on the mapped path of adder4" in "\n".join(mapping.derate_text(derated))


@pytest.mark.parametrize("missing", ["derate file", "aged library"])
def test_derate_on_the_mapped_path_without_its_inputs_fails(adder, chosen, small, tmp_path, missing):
    _, library, _ = small
    tcl = tmp_path / "nokit.tcl" if missing == "derate file" else factors_file(tmp_path / "derate.tcl", 1.05, 0.95)
    aged = tmp_path / "nokit.lib" if missing == "aged library" else library
    with pytest.raises(mapping.MappingError, match="no derate file|no library"):
        mapping.check_derate(adder, chosen, aged, tcl, CORNER, tmp_path / "derate")
    out = tmp_path / "out"
    (out / "liberty").mkdir(parents=True)
    (out / "derate").mkdir()
    if missing == "derate file":
        shutil.copy(library, out / "liberty" / f"eol_{CORNER}.lib")
    else:
        factors_file(out / "derate" / f"eol_{CORNER}.tcl", 1.05, 0.95)
    derated, outcomes, line = mapping.derate_outcomes(adder, CORNER, out, tmp_path / "derate_out")
    assert derated is None and outcomes == [] and "could not run" in line
    assert "could not run without the mapping" in mapping.derate_outcomes(None, CORNER, out, tmp_path / "none")[2]


def test_derate_on_the_mapped_path_of_a_library_without_its_cells_fails(adder, chosen, small, tmp_path):
    _, library, _ = small
    text = library.read_text()
    (tmp_path / "aged.lib").write_text(text.replace(cell_text(text, "sg13g2_nor2b_1"), ""))
    tcl = factors_file(tmp_path / "derate.tcl", 1.05, 0.95)
    with pytest.raises(mapping.MappingError, match="sg13g2_nor2b_1"):
        mapping.check_derate(adder, chosen, tmp_path / "aged.lib", tcl, CORNER, tmp_path / "derate")


# garbled output

def test_garbled_netlist_fails(adder):
    text = adder.netlist_path.read_text()
    cases = {
        "truncated": text[:len(text) // 2],
        "no endmodule": text.replace("endmodule", ""),
        "an expression": text.replace("endmodule", "  assign cout = a[0] & b[0];\nendmodule"),
        "an unknown statement": text.replace("endmodule", "  always @* begin end;\nendmodule"),
        "an undeclared net": re.sub(r"\.Y\((_\d+_)\)", r".Y(\1x)", text, count=1),
    }
    for name, changed in cases.items():
        assert changed != text, name
        with pytest.raises((mapping.MappingError, mapping.MappingMiss)):
            mapping.build_design(mapping.read_netlist(changed), adder.library)


def test_undriven_output_fails(adder):
    text = adder.netlist_path.read_text()
    changed = re.sub(r"\.Y\(cout\)", ".Y(spare)", text).replace("  wire cin;", "  wire cin;\n  wire spare;")
    assert changed != text
    with pytest.raises(mapping.MappingMiss, match="cout has no driver"):
        mapping.build_design(mapping.read_netlist(changed), adder.library)


def test_yosys_messages():
    known = "\n".join(['ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
                       "ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.",
                       "ABC: Some parts of the supergate-based technology mapper may not work correctly."])
    assert len(mapping.check_messages(known, "Yosys")) == 2
    for line in ["Warning: Wire adder4.\\z is used but has no driver.", "ERROR: Found 1 problems in 'check -assert'.",
                 "ABC: Warning: The network is combinational."]:
        with pytest.raises(mapping.MappingMiss, match="Yosys"):
            mapping.check_messages(known + "\n" + line, "Yosys")


def test_abc_counts_take_the_last_pass():
    log = "\n".join(["ABC RESULTS:               NAND cells:       12",
                     "ABC RESULTS:                XOR cells:        8",
                     "ABC RESULTS:        internal signals:       18", "",
                     "ABC RESULTS:      sg13g2_inv_1 cells:       10",
                     "ABC RESULTS:    sg13g2_nor2b_1 cells:       12"])
    assert mapping.abc_counts(log) == {"sg13g2_inv_1": 10, "sg13g2_nor2b_1": 12}
    with pytest.raises(mapping.MappingError):
        mapping.abc_counts("ABC RESULTS:        internal signals:       18")
    with pytest.raises(mapping.MappingError):
        mapping.abc_counts(log + "\nABC RESULTS:      sg13g2_inv_1 cells:       10")


def test_yosys_log_that_disagrees_with_the_netlist_fails(adder, small, tmp_path, monkeypatch):
    _, library, _ = small
    log = (adder.folder / "yosys.log").read_text()
    changed = re.sub(r"(sg13g2_inv_1 cells:\s+)(\d+)", lambda match: f"{match[1]}{int(match[2]) + 1}", log)
    assert changed != log

    def run(library, source, top, folder):
        return adder.netlist_path, changed, 0
    monkeypatch.setattr(mapping, "run_yosys", run)
    with pytest.raises(mapping.MappingError, match="the Yosys log gives the cells"):
        mapping.map_netlist(library, mapping.SYNTH / "adder4.v", "adder4", tmp_path)


@pytest.fixture(scope="module")
def sta_text(adder):
    return (adder.folder / "sta.txt").read_text()


def test_sta_output_reads_back(sta_text, adder):
    longest, after, annotation, _ = mapping.timed_paths(sta_text)
    assert [path.arrival for path in longest] == [path.arrival for path in adder.paths]
    assert after.stages and annotation["cell arcs"][2] == 0


GARBLED = {
    "truncated": lambda text: text[:text.rindex("data arrival time")],
    "without the sdf section": lambda text: text[:text.index("icwear sdf")],
    "a section given twice": lambda text: text + text[text.index("icwear sdf"):],
    "a number garbled": lambda text: re.sub(r"^(\s*)(\d\.\d+)(\s+\d\.\d+ [v^] _)", r"\1x\2\3", text, count=1,
                                            flags=re.M),
    "an output row left out": lambda text: re.sub(r"^.*/Y \(sg13g2_\w+\)\n", "", text, count=1, flags=re.M),
    "an unknown line": lambda text: text.replace("data arrival time\n", "data arrival time\nslack (MET)\n", 1),
    "a line outside the sections": lambda text: "Warning: nokit\n" + text,
    "an annotation row garbled": lambda text: re.sub(r"(cell arcs\s+\d+\s+)\d+", r"\g<1>x", text, count=1),
    "an annotation total that differs": lambda text: re.sub(r"^(\s+)(\d+)(\s+\d+\s+\d+\s*)$",
                                                            lambda match: f"{match[1]}{int(match[2]) + 1}{match[3]}",
                                                            text, count=1, flags=re.M),
    "no path": lambda text: re.sub(r"(icwear paths\n)(?s:.*?)(icwear end)", r"\1No paths found.\n\2", text, count=1),
}


@pytest.mark.parametrize("change", list(GARBLED))
def test_garbled_sta_output_fails(sta_text, change):
    changed = GARBLED[change](sta_text)
    assert changed != sta_text
    with pytest.raises((mapping.MappingError, mapping.MappingMiss)):
        mapping.timed_paths(changed)


def test_command_without_libraries_exits_2(tmp_path):
    done = subprocess.run([sys.executable, "-m", "icwear.mapping", "--out", str(tmp_path), "--corner", CORNER,
                           "--build", str(tmp_path / "build")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "no library" in done.stderr and f"eol_{CORNER}" in done.stderr
    report = (tmp_path / "mapping" / f"{CORNER}.md").read_text()
    assert report.count("could not run") == 3 and f"- eol_{CORNER}: the mapping check could not run" in report
    assert f"adder4 mapped path eol_{CORNER} derate: the check could not run" in done.stderr


def test_operating_point_of_the_aged_fast_adder_path(engine):
    iterations, voltage = case_operating_point(engine, Path(__file__).parent / "cases" / "path_eol_fast",
                                               "eol_fast_1p32V_m40C", paths.CHAIN_OPTIONS, "n_sum_3_")
    assert 0 < iterations <= 2000
    assert voltage > 0.99 * kit.corner("eol_fast_1p32V_m40C").vdd
