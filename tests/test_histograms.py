import numpy as np
import pytest

from icwear import histograms, kit
from icwear.histograms import HistogramError, Point
from icwear.liberty import LibertyError, read_header, write_library
from icwear.liberty.header import cell_text
from icwear.model import TABLES, Cell, Pin, TimingGroup

CORNER = "typ_1p20V_25C"
CELL = "sg13g2_xnor2_1"
SLEWS = np.array([20e-12, 100e-12, 500e-12])
LOADS = np.array([1e-15, 10e-15, 100e-15])
KIT = np.array([[30e-12, 60e-12, 300e-12], [45e-12, 80e-12, 330e-12], [90e-12, 140e-12, 420e-12]])


def point(relative, kit_value=100e-12, table="cell_rise", kind="default unate", slew=20e-12):
    return Point(CELL, "A", "Y", "", table, kind, slew, 1e-15, kit_value * (1 + relative), kit_value)


def group(related="A", sense="non_unate", when=None, slews=SLEWS, loads=LOADS, values=KIT, tables=TABLES):
    return TimingGroup(related, "Y", sense, when=when, slews=np.asarray(slews), loads=np.asarray(loads),
                       tables={table: np.asarray(values) * (1 + number / 10) for number, table in enumerate(tables)})


def library(path, groups, cell=CELL):
    pins = [Pin("Y", "output", function="!(A^B)", max_capacitance=0.3e-12),
            Pin("A", "input", capacitance=3e-15, max_transition=2.5e-9),
            Pin("B", "input", capacitance=3e-15, max_transition=2.5e-9)]
    return write_library(path, read_header(CORNER), [Cell(cell, 10.0, None, pins, groups)], "icwear_test")


def refined(values, factor):
    """The kit grid with a point added on each axis; kit points scaled by factor, added points far off."""
    slews = np.insert(SLEWS, 1, 60e-12)
    loads = np.insert(LOADS, 3, 200e-15)
    table = np.full((4, 4), 1e-9)
    table[np.ix_([0, 2, 3], [0, 1, 2])] = values * factor
    return slews, loads, table


# binning

def test_binning_against_a_hand_count():
    values = [-40.5, -40.0, -2.5, 0.0, 2.4999, 39.9999, 40.0]
    counts = histograms.histogram(values, histograms.RELATIVE_EDGES)
    lows = list(histograms.RELATIVE_EDGES[:-1])
    by_low = {low: int(count) for low, count in zip(lows, counts) if count}
    assert by_low == {-np.inf: 1, -40.0: 1, -2.5: 1, 0.0: 2, 37.5: 1, 40.0: 1}
    assert counts.sum() == 7


def test_binning_refuses_a_missing_value():
    with pytest.raises(HistogramError, match="not a finite number"):
        histograms.histogram([1.0, np.nan], histograms.RELATIVE_EDGES)


def test_bins_cover_every_class():
    rows = histograms.bins([point(0.01), point(-0.3, kit_value=39.9e-12), point(0.1, kit_value=40e-12)])
    relative = [row for row in rows if row[:3] == ("cell_rise", "default unate", "relative (%)")]
    absolute = [row for row in rows if row[:3] == ("cell_rise", "default unate", "absolute (ps)")]
    assert sum(row[5] for row in relative) == 3
    # only the kit value below 40 ps is binned in ps (-11.97 ps, below the span)
    assert [(row[3], row[5]) for row in absolute if row[5]] == [(-np.inf, 1)]
    assert {(row[0], row[1]) for row in rows} == {(table, kind) for table in TABLES for kind in histograms.KINDS}


def test_small_kit_value_limit():
    assert point(0.1, kit_value=39.999e-12).small
    assert not point(0.1, kit_value=40e-12).small


# summary

@pytest.mark.parametrize("order", [1, -1])
def test_summary_median_percentile_and_worst(order):
    errors = [0.03, -0.10, 0.01, 0.05, -0.02][::order]
    found = histograms.summary([point(error, slew=(index + 1) * 1e-11) for index, error in enumerate(errors)])
    assert found["count"] == 5
    assert found["median"] == pytest.approx(0.03)
    # rank 0.9 * 4 = 3.6 between 0.05 and 0.10
    assert found["p90"] == pytest.approx(0.08)
    assert found["worst"].relative == pytest.approx(-0.10)


@pytest.mark.parametrize("errors, worst", [([-0.10, 0.09], -0.10), ([0.09, -0.10], -0.10),
                                           ([0.10, -0.09], 0.10), ([-0.09, 0.10], 0.10)])
def test_worst_is_the_largest_magnitude_in_either_order(errors, worst):
    assert histograms.summary([point(error) for error in errors])["worst"].relative == pytest.approx(worst)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_absolute_in_either_order(order):
    found = [point(0.05, kit_value=30e-12), point(-0.04, kit_value=39e-12), point(0.5, kit_value=41e-12)][::order]
    assert histograms.worst_absolute(found).absolute == pytest.approx(-1.56e-12)


# matching

def test_written_library_against_its_kit(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group()])
    slews, loads, values = refined(KIT, 1.04)
    written = library(tmp_path / "written.lib", [group(slews=slews, loads=loads, values=values)])
    text = histograms.write(tmp_path / "report", written, kit_path, [CELL])
    assert "| cell_rise | default non_unate | 9 | 4.00 | 4.00 | +4.00 |" in text
    assert "| cell_rise | default unate | 0 |" in text


def test_missing_kit_group_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group(), group(related="B")])
    with pytest.raises(HistogramError, match="written group sg13g2_xnor2_1 B to Y .* has no kit group"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_kit_group_missing_from_the_written_library_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group(), group(related="B")])
    written = library(tmp_path / "written.lib", [group()])
    with pytest.raises(HistogramError, match="kit group sg13g2_xnor2_1 B to Y .* is missing"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_missing_table_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group(tables=TABLES[:3])])
    with pytest.raises(HistogramError, match="fall_transition is in only one"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_cell_missing_from_the_written_library_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group()], cell="nokit_cell")
    with pytest.raises(HistogramError, match="written.lib has no cell sg13g2_xnor2_1"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_written_index_lacking_a_kit_point_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group()])
    slews, loads, values = refined(KIT, 1.0)
    loads = loads.copy()
    loads[1] *= 1 + 1e-5
    written = library(tmp_path / "written.lib", [group(slews=slews, loads=loads, values=values)])
    with pytest.raises(HistogramError, match="index_2 lacks the kit point 1e-14"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_index_match_limit():
    axis = np.array([1e-12, 2e-12])
    assert histograms.position(axis, 2e-12 * (1 - 0.9e-9), "index_1", "test") == 1
    with pytest.raises(HistogramError, match="lacks the kit point"):
        histograms.position(axis, 2e-12 * (1 - 1.1e-9), "index_1", "test")


def test_garbled_written_table_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group()])
    text = written.read_text()
    written.write_text(text.replace("0.03, 0.06, 0.3", "0.03, 0.06", 1))
    with pytest.raises(LibertyError, match="cell_rise: cannot read the table"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_kit_value_not_above_zero_fails(tmp_path):
    values = KIT.copy()
    values[1, 1] = 0.0
    kit_path = library(tmp_path / "kit.lib", [group(values=values)])
    written = library(tmp_path / "written.lib", [group()])
    with pytest.raises(HistogramError, match="kit value 0 s .* is not above zero"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_when_is_matched_as_logic(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group(sense="positive_unate", when="(B * A) + B"), group()])
    written = library(tmp_path / "written.lib", [group(sense="positive_unate", when="B&(A|1)"), group()])
    text = histograms.write(tmp_path / "report", written, kit_path, [CELL])
    assert "| cell_rise | when | 9 |" in text


def test_when_as_logic_a_and_b(tmp_path):
    assert histograms.same_when("A&B", "(A * B)", ["A", "B"], "test")
    assert not histograms.same_when("A&B", "(A * !B)", ["A", "B"], "test")
    assert not histograms.same_when("A&B", "", ["A", "B"], "test")


def test_mismatching_when_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group(sense="positive_unate", when="B"), group()])
    written = library(tmp_path / "written.lib", [group(sense="positive_unate", when="!B"), group()])
    with pytest.raises(HistogramError, match="when !B.* has no kit group"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_garbled_when_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group(sense="positive_unate", when="B"), group()])
    written = library(tmp_path / "written.lib", [group(sense="positive_unate", when="B*("), group()])
    with pytest.raises(HistogramError, match="ends early"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


def test_sense_mismatch_fails(tmp_path):
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group(sense="positive_unate")])
    with pytest.raises(HistogramError, match="positive_unate in the written library and non_unate in the kit"):
        histograms.write(tmp_path / "report", written, kit_path, [CELL])


# side states

def evidence(first, second):
    return {(CELL, "A", "Y", "", "cell_fall"): {"B=0": first, "B=1": second}}


@pytest.mark.parametrize("swap", [False, True])
def test_kit_below_its_slowest_state(tmp_path, swap):
    kit_path = library(tmp_path / "kit.lib", [group()])
    factor = np.full(KIT.shape, 1.3)
    factor[0, 0] = 1.5
    written = library(tmp_path / "written.lib", [group(values=KIT * factor)])
    kit_fall = KIT * 1.1
    slow = kit_fall * 1.2
    slow[0, 0] = kit_fall[0, 0] * 1.4
    fast = kit_fall * 0.9
    runs = evidence(fast, slow) if not swap else {(CELL, "A", "Y", "", "cell_fall"): {"B=1": slow, "B=0": fast}}
    text = histograms.write(tmp_path / "report", written, kit_path, [CELL], runs)
    assert ("- sg13g2_xnor2_1 A to Y (default non_unate) cell_fall: below at 9 points, by 16.7% to 28.6%. "
            "At 20.0 ps and 1.00 fF the kit gives 33.000 ps and the slowest state (B=1) 46.200 ps.") in text
    # eight points at 30% and one at 50%: the 90th percentile lies at rank 7.2
    assert ("| cell_fall | default non_unate | 9 | 30.00 | 34.00 | +50.00 | sg13g2_xnor2_1 A to Y | 20.0 | 1.00 "
            "| 49.500 | 33.000 | 1 | +16.500 | -28.6% (B=1) |") in text


@pytest.mark.parametrize("share, below", [(0.999, False), (1.001, True)])
def test_kit_just_above_and_just_below_a_state(tmp_path, share, below):
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group()])
    text = histograms.write(tmp_path / "report", written, kit_path, [CELL], evidence(KIT * 1.1 * share, KIT))
    assert ("cell_fall: below at 9 points, by 0.1% to 0.1%" in text) == below
    assert ("no kit value lies below" in text) != below


@pytest.mark.parametrize("runs, message", [
    ({(CELL, "B", "Y", "", "cell_fall"): {"A=0": KIT}}, "no compared group"),
    (evidence(KIT[:2], KIT), "has shape"),
    (evidence(np.full(KIT.shape, np.nan), KIT), "holds no measured value"),
    ({(CELL, "A", "Y", "", "fall_transition"): {"B=0": np.zeros(KIT.shape), "B=1": KIT}},
     "transition that is not above zero"),
    ({(CELL, "A", "Y", "", "cell_fall"): {}}, "no state is given"),
])
def test_garbled_side_state_runs_fail(tmp_path, runs, message):
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group()])
    with pytest.raises(HistogramError, match=message):
        histograms.write(tmp_path / "report", written, kit_path, [CELL], runs)


@pytest.mark.parametrize("swap", [False, True])
def test_a_negative_delay_of_a_state_is_a_measured_value(tmp_path, swap):
    # a slow input ramp lets the output switch before the input's 50% point, so a delay may be negative
    kit_path = library(tmp_path / "kit.lib", [group()])
    written = library(tmp_path / "written.lib", [group()])
    negative = -KIT * 0.1
    higher = KIT * 1.1 * 1.2
    runs = {(CELL, "A", "Y", "", "cell_fall"): {"B=0": negative, "B=1": higher} if not swap
            else {"B=1": higher, "B=0": negative}}
    text = histograms.write(tmp_path / "report", written, kit_path, [CELL], runs)
    assert "cell_fall: below at 9 points" in text and "the slowest state (B=1)" in text


# the kit cell

def kit_inverter():
    path = kit.liberty(CORNER)
    inputs, groups = histograms.read_groups(path, path.read_text(), read_header(CORNER), "sg13g2_inv_1")
    assert inputs == ["A"] and len(groups) == 1
    return groups[0]


def test_one_cell_library_against_the_kit_cell(tmp_path):
    reference = kit_inverter()
    slews, loads, _ = reference.tables["cell_rise"]
    wide_slews = np.sort(np.append(slews, (slews[0] + slews[1]) / 2))
    wide_loads = np.sort(np.append(loads, (loads[-2] + loads[-1]) / 2))
    rows = np.searchsorted(wide_slews, slews)
    columns = np.searchsorted(wide_loads, loads)
    tables = {}
    for table in TABLES:
        values = np.full((len(wide_slews), len(wide_loads)), 5e-9)
        values[np.ix_(rows, columns)] = reference.tables[table][2] * 1.11
        tables[table] = values
    pins = [Pin("Y", "output", function="!A", max_capacitance=0.3e-12),
            Pin("A", "input", capacitance=3e-15, max_transition=2.5e-9)]
    arc = TimingGroup("A", "Y", "negative_unate", slews=wide_slews, loads=wide_loads, tables=tables)
    written = write_library(tmp_path / "written.lib", read_header(CORNER),
                            [Cell("sg13g2_inv_1", 5.4432, "inv", pins, [arc])], "icwear_test")

    text = histograms.write(tmp_path / "report", written, kit.liberty(CORNER), ["sg13g2_inv_1"])
    for table in TABLES:
        assert f"| {table} | default unate | 49 | 11.00 | 11.00 | +11.00 |" in text
    assert (tmp_path / "report" / "histograms.png").stat().st_size < 100_000
    lines = (tmp_path / "report" / "histograms.csv").read_text().splitlines()
    assert lines[0] == "table,kind,quantity,low,high,count"
    assert "cell_rise,default unate,relative (%),10,12.5,49" in lines


def test_command_exits_2_on_a_missing_library(tmp_path, capsys):
    assert histograms.main(["--library", str(tmp_path / "none.lib"), "--out", str(tmp_path / "report")]) == 2
    assert "could not run" in capsys.readouterr().err


def test_command_writes_three_files(tmp_path):
    reference = kit_inverter()
    slews, loads, _ = reference.tables["cell_rise"]
    pins = [Pin("Y", "output", function="!A", max_capacitance=0.3e-12),
            Pin("A", "input", capacitance=3e-15, max_transition=2.5e-9)]
    arc = TimingGroup("A", "Y", "negative_unate", slews=slews, loads=loads,
                      tables={table: reference.tables[table][2] for table in TABLES})
    written = write_library(tmp_path / "written.lib", read_header(CORNER),
                            [Cell("sg13g2_inv_1", 5.4432, "inv", pins, [arc])], "icwear_test")
    assert cell_text(written.read_text(), "sg13g2_inv_1") is not None
    out = tmp_path / "report"
    assert histograms.main(["--library", str(written), "--corner", CORNER, "--out", str(out)]) == 0
    assert {path.name for path in out.iterdir()} == {"histograms.md", "histograms.png", "histograms.csv"}
    assert (out / "histograms.md").read_text().startswith("# Fresh tables against the kit at typ_1p20V_25C")
