import numpy as np
import pytest

from icwear import mapping
from icwear.liberty import read_header, write_library, writer
from icwear.model import Cell, Pin, TimingGroup

CORNER = "typ_1p20V_25C"
SLEWS = np.array([0.01, 0.2, 1.0]) * 1e-9
LOADS = np.array([0.001, 0.05, 0.2]) * 1e-12

# an inverter drives A, so that its rising and falling slews differ and the two input edges of the default
# non_unate group give different delays
NETLIST = """module one (a, b, y);
  input a, b;
  output y;
  wire an;
  sg13g2_inv_1 driver (.A(a), .Y(an));
  sg13g2_xnor2_1 gate (.A(an), .B(b), .Y(y));
endmodule
"""


def tables(offset, fall_slew=1.0):
    """Invented tables whose entries all differ, offset per group so that no two groups agree."""
    base = (np.arange(9).reshape(3, 3) + 10 + offset) * 1e-11
    return {"cell_rise": base, "cell_fall": base * 1.1, "rise_transition": base * 1.2,
            "fall_transition": base * 1.3 * fall_slew}


def group(related, sense, offset, when=None, condition=None, fall_slew=1.0):
    return TimingGroup(related, "Y", sense, when=when, sdf_cond=condition, slews=SLEWS, loads=LOADS,
                       tables=tables(offset, fall_slew))


def cells(order):
    groups = {"B": group("A", "positive_unate", 3, "B", "(B == 1'b1)"),
              "default": group("A", "non_unate", 7),
              "!B": group("A", "negative_unate", 1, "!B", "(B == 1'b0)")}
    xnor = Cell("sg13g2_xnor2_1", 10.0, None,
                [Pin("Y", "output", function="!(A^B)", max_capacitance=0.3e-12),
                 Pin("A", "input", capacitance=2e-15), Pin("B", "input", capacitance=2e-15)],
                [groups[name] for name in order] + [group("B", "non_unate", 5)])
    inverter = Cell("sg13g2_inv_1", 5.0, None,
                    [Pin("Y", "output", function="!A", max_capacitance=0.3e-12), Pin("A", "input", capacitance=2e-15)],
                    [TimingGroup("A", "Y", "negative_unate", slews=SLEWS, loads=LOADS, tables=tables(0, 3.0))])
    return [inverter, xnor]


def arcs(tmp_path, order):
    library = write_library(tmp_path / "xnor.lib", read_header(CORNER), cells(order), "icwear_test")
    netlist = tmp_path / "one.v"
    netlist.write_text(NETLIST)
    found = mapping.sections(mapping.run_sta(library, netlist, "one", tmp_path / "sta"))
    return mapping.round_trip(mapping.read_arcs(found["arcs"], "before"), mapping.read_arcs(found["arcs sdf"], "after"))


@pytest.mark.parametrize("order", [("B", "default", "!B"), ("default", "!B", "B")])
def test_conditional_arcs_survive_the_round_trip(tmp_path, order):
    rows = arcs(tmp_path, order)
    mapping.check_round_trip(rows)
    conditional = [row for row in rows if row.arc.when]
    assert len(conditional) == 4
    assert all(row.before == row.after for row in conditional)


def test_default_non_unate_group_takes_the_inverting_arc(tmp_path):
    rows = {(row.arc.source, row.arc.when, row.arc.launch, row.arc.edge): row
            for row in arcs(tmp_path, ("B", "default", "!B"))}
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        following, inverting = rows[("gate/A", "", edge, edge)], rows[("gate/A", "", opposite, edge)]
        assert following.arc.collapsed() and inverting.arc.collapsed()
        assert abs(following.before[1] - inverting.before[1]) > 1e-12
        assert following.after == pytest.approx(inverting.before, abs=1e-15)
        assert inverting.after == pytest.approx(inverting.before, abs=1e-15)


def test_default_group_before_its_conditions_loses_them(tmp_path, monkeypatch):
    monkeypatch.setattr(writer, "sdf_order", lambda groups: groups)
    with pytest.raises(mapping.MappingMiss, match="when !B"):
        mapping.check_round_trip(arcs(tmp_path, ("B", "default", "!B")))


def test_sdf_order_puts_the_default_group_last():
    groups = [{"related_pin": "A", "when": None}, {"related_pin": "B", "when": "A"},
              {"related_pin": "A", "when": "B"}, {"related_pin": "B", "when": None}, {"related_pin": "A", "when": "!B"}]
    assert writer.sdf_order(groups) == [groups[2], groups[4], groups[0], groups[1], groups[3]]


# reading and judging

LINES = ["gate/A gate/Y positive_unate rise rise 0.100000 0.110000 {B}",
         "gate/A gate/Y non_unate fall rise 0.200000 0.210000 {}",
         "gate/A gate/Y negative_unate rise fall 0.300000 0.310000 {!B & C}"]


def test_arcs_read_back():
    found = mapping.read_arcs(LINES, "test")
    assert np.allclose(list(found.values()), [(1e-10, 1.1e-10), (2e-10, 2.1e-10), (3e-10, 3.1e-10)], rtol=1e-12, atol=0)
    assert [arc.when for arc in found] == ["B", "", "!B & C"]
    assert [arc.collapsed() for arc in found] == [False, True, False]


@pytest.mark.parametrize("lines, message", [
    ([], "no cell arcs"),
    ([LINES[0].replace("positive_unate", "unate")], "cannot read"),
    ([LINES[0].replace(" {B}", "")], "cannot read"),
    ([LINES[0].replace("0.100000", "0.1x")], "cannot read"),
    ([LINES[0], LINES[0]], "given twice"),
])
def test_garbled_arcs_fail(lines, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.read_arcs(lines, "test")


def test_round_trip_with_other_arcs_fails():
    before = mapping.read_arcs(LINES, "before")
    after = mapping.read_arcs(LINES[:2], "after")
    with pytest.raises(mapping.MappingError, match="changes the cell arcs"):
        mapping.round_trip(before, after)


def row(line, early, late):
    arc, before = next(iter(mapping.read_arcs([line], "test").items()))
    return mapping.RoundTrip(arc, before, (before[0] + early, before[1] + late))


@pytest.mark.parametrize("early, late, change", [(0.2e-12, -0.3e-12, -0.3e-12), (-0.3e-12, 0.2e-12, -0.3e-12),
                                                  (0.4e-12, 0.1e-12, 0.4e-12), (0.1e-12, 0.4e-12, 0.4e-12)])
def test_change_is_the_larger_of_early_and_late(early, late, change):
    assert row(LINES[0], early, late).change() == pytest.approx(change, abs=1e-18)


def test_round_trip_at_the_limit():
    mapping.check_round_trip([row(LINES[0], 0.0, 0.499e-12), row(LINES[2], -0.499e-12, 0.0)])
    with pytest.raises(mapping.MappingMiss, match="1 arcs"):
        mapping.check_round_trip([row(LINES[0], 0.0, 0.501e-12)])
    mapping.check_round_trip([row(LINES[1], 0.0, 30e-12)])


@pytest.mark.parametrize("reverse", [False, True])
def test_round_trip_names_the_largest_miss_in_either_order(reverse):
    rows = [row(LINES[0], 0.0, 0.8e-12), row(LINES[2], 0.0, -2e-12)]
    with pytest.raises(mapping.MappingMiss, match=r"2 arcs .* when !B & C, rise to fall by -2\.000 ps"):
        mapping.check_round_trip(rows[::-1] if reverse else rows)
