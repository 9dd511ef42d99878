import csv
import subprocess

import numpy as np
import pytest

from helpers import DERATE_LOADS, DERATE_SLEWS, derate_rows
from icwear import derate, playback
from icwear.playback import PlaybackError, Point

SLEWS = np.array([20e-12, 100e-12, 400e-12])
LOADS = np.array([1e-15, 10e-15])
FRESH = np.array([[10e-12, 30e-12], [20e-12, 45e-12], [50e-12, 90e-12]])
RATIO = np.array([[1.10, 1.08], [1.06, 1.05], [1.04, 1.02]])


def row(ratio=RATIO, difference=None):
    difference = FRESH * (RATIO - 1) if difference is None else difference
    return SLEWS, LOADS, ratio, difference


def test_prediction_against_a_hand_calculation():
    # middle of the last slew interval (250 ps) and of the load interval (5.5 fF): u = w = 0.5
    base, model, factor, predicted = playback.predict((SLEWS, LOADS, FRESH), row(), 250e-12, 5.5e-15)
    assert base == pytest.approx((20 + 45 + 50 + 90) / 4 * 1e-12)
    assert (model, factor) == ("ratio", pytest.approx((1.06 + 1.05 + 1.04 + 1.02) / 4))
    assert predicted == pytest.approx(51.25e-12 * 1.0425)


def test_an_undefined_ratio_nearby_takes_the_difference():
    ratio = RATIO.copy()
    ratio[2, 1] = np.nan
    difference = np.full(RATIO.shape, 3e-12)
    base, model, factor, predicted = playback.predict((SLEWS, LOADS, FRESH), row(ratio, difference), 250e-12, 5.5e-15)
    assert (model, factor, predicted) == ("difference", pytest.approx(3e-12), pytest.approx(base + 3e-12))


def test_points_lie_off_the_grid_and_in_the_last_intervals():
    found = playback.points(SLEWS, LOADS)
    assert found == [pytest.approx((200e-12, 7e-15)), pytest.approx((140e-12 / 3, 7e-15))]
    wide = playback.points(np.arange(7.0), np.arange(5.0))
    assert wide == [pytest.approx((5 + 1 / 3, 2 / 3)), pytest.approx((1 / 3, 3 + 2 / 3))]


def test_points_visit_the_largest_and_smallest_mean_ratio_in_either_order():
    ratio = np.ones((4, 4))
    ratio[1:3, 1:3] = [[1.5, 1.0], [1.0, 0.7]]
    for table in (ratio, ratio[::-1, ::-1]):
        found = playback.points(np.arange(4.0), np.arange(4.0), table)
        cells = {(int(slew), int(load)) for slew, load in found}
        largest = np.unravel_index(np.argmax(table), table.shape)
        smallest = np.unravel_index(np.argmin(table), table.shape)
        assert len(found) == 4 and cells >= {(2, 0), (0, 2)}
        assert any(abs(cell[0] - largest[0]) <= 1 and abs(cell[1] - largest[1]) <= 1 for cell in cells)
        assert any(abs(cell[0] - smallest[0]) <= 1 and abs(cell[1] - smallest[1]) <= 1 for cell in cells)


@pytest.mark.parametrize("change", ["transpose", "reverse", "shift", "age_0.7", "age_1.4"])
def test_a_changed_square_ratio_table_moves_a_prediction(change):
    slews, loads = np.array([1.0, 2.0, 4.0, 8.0]), np.array([1.0, 3.0, 9.0, 27.0])
    fresh = np.outer(slews, np.ones(4)) + np.outer(np.ones(4), loads)
    ratio = 1 + 0.1 * np.outer(np.arange(1, 5), np.arange(4, 0, -1)) / 4
    changed = {"transpose": ratio.T, "reverse": ratio[::-1, ::-1], "shift": np.roll(ratio, 1, axis=0),
               "age_0.7": 1 + 0.7 * (ratio - 1), "age_1.4": 1 + 1.4 * (ratio - 1)}[change]
    truth = [playback.predict((slews, loads, fresh), (slews, loads, ratio, fresh * 0), *point)[3]
             for point in playback.points(slews, loads, ratio)]
    moved = [playback.predict((slews, loads, fresh), (slews, loads, changed, fresh * 0), *point)[3]
             for point in playback.points(slews, loads, changed)]
    assert max(abs(a / b - 1) for a, b in zip(moved, truth)) > 0.02, change


@pytest.mark.parametrize("predicted, missed", [(100e-12 * 1.049, False), (100e-12 * 1.051, True),
                                               (100e-12 * 0.951, False), (100e-12 * 0.949, True)])
def test_bound_just_past_five_percent(predicted, missed):
    point = Point("c", "A", "Y", "", "cell_rise", 1, 1, 0, "ratio", 1, predicted, 100e-12)
    assert point.missed == missed, (point.error, point.allowed)


@pytest.mark.parametrize("predicted, missed", [(20e-12 + 1.99e-12, False), (20e-12 + 2.01e-12, True),
                                               (20e-12 - 1.99e-12, False), (20e-12 - 2.01e-12, True)])
def test_bound_just_past_two_picoseconds(predicted, missed):
    assert Point("c", "A", "Y", "", "cell_rise", 1, 1, 0, "ratio", 1, predicted, 20e-12).missed == missed


def test_an_unmeasured_point_misses():
    assert Point("c", "A", "Y", "", "cell_rise", 1, 1, 0, "ratio", 1, 20e-12).missed


def test_a_scaled_table_fails():
    truth = playback.predict((SLEWS, LOADS, FRESH), row(), 250e-12, 5.5e-15)[3]
    scaled = playback.predict((SLEWS, LOADS, FRESH), row(RATIO * 1.06), 250e-12, 5.5e-15)[3]
    assert Point("c", "A", "Y", "", "cell_rise", 1, 1, 0, "ratio", 1, scaled, truth).missed


def test_a_transposed_row_fails():
    transposed = (LOADS, SLEWS, RATIO.T, RATIO.T)
    with pytest.raises(PlaybackError):
        playback.predict((SLEWS, LOADS, FRESH), transposed, 250e-12, 5.5e-15)


@pytest.mark.parametrize("axis", [0, 1])
def test_a_row_on_an_index_one_percent_away_fails(axis):
    shifted = (SLEWS * 1.01, LOADS) if axis == 0 else (SLEWS, LOADS * 1.01)
    with pytest.raises(PlaybackError, match="points differ"):
        playback.predict((SLEWS, LOADS, FRESH), (*shifted, RATIO, RATIO), 250e-12, 5.5e-15)


def tables(cells=("inv",), names=("cell_rise",)):
    return {cell: {("A", "Y", "combinational", "", name): (SLEWS, LOADS, FRESH) for name in names} for cell in cells}


def test_a_missing_row_or_cell_fails():
    rows = {("inv", "A", "Y", "combinational", "", "cell_rise"): row()}
    assert len(playback.plan(rows, tables())) == 2
    with pytest.raises(PlaybackError, match="no row"):
        playback.plan(rows, tables(names=("cell_rise", "cell_fall")))
    with pytest.raises(PlaybackError, match="no cell inv"):
        playback.plan(rows, tables(cells=("nor",)))


def test_a_garbled_csv_fails(tmp_path):
    path = tmp_path / "eol.csv"
    path.write_text("cell,related_pin\ninv,A\n")
    with pytest.raises(KeyError):
        derate.read(path)
    path.write_text(",".join(derate.COLUMNS) + "\n" + "inv,A,Y,combinational,negative_unate,,cell_rise,0.1 0.2,"
                    "0.001 0.002,1 1 1,0 0 0,1,1,1,0,0\n")
    with pytest.raises(ValueError):
        derate.read(path)


def test_command_without_its_inputs_cannot_run(tmp_path):
    assert playback.main(["--out", str(tmp_path)]) == 2


def nine(*values):
    """Nine ratios: the values given first, then 1.05."""
    return list(values) + [1.05] * (9 - len(values))


@pytest.mark.parametrize("order", [1, -1])
def test_factors_take_the_largest_and_smallest_in_either_order(order):
    rows, fresh = derate_rows(("inv", "negative_unate", "cell_fall", nine(1.02, 0.95, "undefined")),
                              ("inv", "negative_unate", "cell_rise", nine(1.3, 1.1)),
                              ("inv", "negative_unate", "cell_fall", nine(1.07, 1.01)))
    found = derate.factors(rows[::order], fresh)
    assert found["inv"][("rise", "late")] == 1.07 and found["inv"][("rise", "early")] == 0.95
    assert found["inv"][("fall", "late")] == 1.3 and found["inv"][("fall", "early")] == 1.05


def test_a_positive_arc_keeps_its_edge():
    rows, fresh = derate_rows(("buf", "positive_unate", "cell_rise", [1.2] * 9),
                              ("buf", "positive_unate", "cell_fall", [0.9] * 9))
    assert derate.factors(rows, fresh)["buf"] == {("rise", "late"): 1.2, ("rise", "early"): 1.2,
                                                  ("fall", "late"): 0.9, ("fall", "early"): 0.9}


# the rule: a point takes part only where its fresh delay reaches SHARE of the delay at the centre of the grid

def fresh_with(corner, middle=100e-12):
    """Nine fresh delays: the first entry given, the centre entry middle, every other one 100 ps."""
    return [corner] + [100e-12] * 3 + [middle] + [100e-12] * 4


@pytest.mark.parametrize("scale, taken", [(1 - 1e-3, False), (1 + 1e-3, True)])
def test_a_point_just_below_or_above_the_share(scale, taken):
    fresh = np.reshape(fresh_with(derate.SHARE * scale * 80e-12, 80e-12), (3, 3))
    mask, centre = derate.kept(DERATE_SLEWS, DERATE_LOADS, fresh)
    assert centre == pytest.approx(80e-12)
    assert mask[0, 0] == taken and mask.sum() == 8 + taken


def test_no_point_is_kept_without_a_centre_delay():
    mask, _ = derate.kept(DERATE_SLEWS, DERATE_LOADS, np.full((3, 3), 1e-12))
    assert not mask.any()


SMALL, LARGE = derate.SHARE * 0.9 * 100e-12, derate.SHARE * 1.1 * 100e-12


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("corner, expected", [
    (SMALL, {("fall", "late"): 1.2, ("rise", "early"): 1.01}),
    (LARGE, {("fall", "late"): 1.9, ("rise", "early"): 0.93}),
], ids=["outside", "inside"])
def test_a_ratio_outside_the_kept_points_no_longer_sets_the_factor(order, corner, expected):
    rows, fresh = derate_rows(("e", "negative_unate", "cell_rise", nine(1.9, 1.2, 1.1), fresh_with(corner)),
                              ("e", "negative_unate", "cell_fall", nine(0.93, 1.01, 1.1), fresh_with(corner)))
    found = derate.factors(rows[::order], fresh)["e"]
    assert {key: found[key] for key in expected} == expected


@pytest.mark.parametrize("order", [1, -1])
def test_a_ratio_inside_still_sets_the_factor_beside_a_larger_one_outside(order):
    rows, fresh = derate_rows(("e", "negative_unate", "cell_rise", nine(1.9, 1.25), fresh_with(SMALL)),
                              ("e", "negative_unate", "cell_rise", nine(1.3, 1.2), fresh_with(LARGE)),
                              ("e", "negative_unate", "cell_fall", nine(0.5, 1.02), fresh_with(SMALL)),
                              ("e", "negative_unate", "cell_fall", nine(0.95, 1.01), fresh_with(LARGE)))
    found = derate.factors(rows[::order], fresh)["e"]
    assert found[("fall", "late")] == 1.3 and found[("rise", "early")] == 0.95


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("scale, taken", [(1 - 1e-3, False), (1 + 1e-3, True)])
def test_a_point_whose_aged_delay_falls_just_below_or_above_the_share(order, scale, taken):
    # every fresh delay 100 ps, so the aged delay is the ratio times 100 ps against a share of the 100 ps centre
    low = derate.SHARE * scale
    rows, fresh = derate_rows(("e", "negative_unate", "cell_fall", nine(low, 0.97)),
                              ("e", "negative_unate", "cell_rise", nine(1.3, 1.02)))
    found = derate.factors(rows[::order], fresh)["e"]
    assert found[("rise", "early")] == (low if taken else 0.97)
    assert found[("fall", "late")] == 1.3


def test_extremes_name_the_point_that_sets_the_factor():
    rows, fresh = derate_rows(("e", "negative_unate", "cell_rise", nine(1.9, 1.3), fresh_with(SMALL)))
    extreme = derate.extremes(rows, fresh)[("e", "fall", "late")]
    assert extreme.point.ratio == 1.3 and extreme.row is rows[0]
    assert (extreme.point.slew, extreme.point.load) == (DERATE_SLEWS[0], DERATE_LOADS[1])
    assert extreme.point.share == pytest.approx(1.0)


@pytest.mark.parametrize("change", ["no fresh table", "short row", "other index", "garbled ratio"])
def test_a_row_that_does_not_fit_its_fresh_table_fails(change):
    rows, fresh = derate_rows(("e", "negative_unate", "cell_rise", nine(1.1)))
    row = rows[0]
    if change == "no fresh table":
        fresh = {"e": {}}
    elif change == "short row":
        row["ratio"] = "1.1 1.2"
    elif change == "other index":
        row["loads_pf"] = "0.001 0.011 0.031"
    else:
        row["ratio"] = row["ratio"].replace("1.1", "1.1x")
    with pytest.raises(derate.DerateError):
        derate.factors(rows, fresh)


def increments(output, stage):
    return [float(line.split()[0]) for line in output.splitlines() if line.strip().endswith(f"{stage}/Y (sg13g2_inv_1)")]


def test_opensta_derates_by_the_input_edge(tmp_path):
    """The keying of the factors rests on this: -rise scales the arc whose input rises (u1 for a rising launch)."""
    from test_liberty import inverter
    from icwear.liberty import read_header, write_library
    library = write_library(tmp_path / "inv.lib", read_header("typ_1p20V_25C"), [inverter()], "icwear_x")
    (tmp_path / "chain.v").write_text("module chain (in, out);\ninput in;\noutput out;\nwire n;\n"
                                      "sg13g2_inv_1 u1 (.A(in), .Y(n));\nsg13g2_inv_1 u2 (.A(n), .Y(out));\nendmodule\n")
    report = "report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -digits 4\n"
    script = (f"read_liberty {library}\nread_verilog {tmp_path / 'chain.v'}\nlink_design chain\n"
              "set_input_transition 0.1 [get_ports in]\n" + report +
              "set_timing_derate -cell_delay -late -rise 2.0 [get_lib_cells icwear_x/sg13g2_inv_1]\n" + report)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=script, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    (first, derated), (second, kept) = increments(done.stdout, "u1"), increments(done.stdout, "u2")
    assert derated == pytest.approx(2 * first, rel=1e-3) and kept == second


def csv_rows():
    rows, fresh = derate_rows(("inv", "negative_unate", "cell_rise", nine(1.61, 1.05, "undefined")),
                              ("inv", "negative_unate", "cell_fall", nine(0.71, 1.002)))
    for row in rows:
        row["when"] = ""
    return rows, {"inv": {key[:3] + ("",) + key[4:]: value for key, value in fresh["inv"].items()}}


SENSES = {("inv", "A", "Y", "combinational", ""): "negative_unate"}


def written(tmp_path, lines):
    path = tmp_path / "eol.tcl"
    path.write_text("# derate\n" + "".join(f"set_timing_derate -cell_delay {line} [get_lib_cells lib/inv]\n"
                                           for line in lines))
    return playback.read_tcl(path, "lib")


GOOD = ["-late -fall 1.61", "-early -fall 1.05", "-late -rise 1.05", "-early -rise 0.71"]


def test_a_bounding_derate_file_passes(tmp_path):
    rows, fresh = csv_rows()
    assert playback.tcl_problems(written(tmp_path, GOOD), rows, SENSES, fresh) == []
    assert playback.tcl_problems(derate_factors_file(tmp_path), rows, SENSES, fresh) == []


def derate_factors_file(tmp_path):
    rows, fresh = csv_rows()
    derate.write_tcl(tmp_path / "made.tcl", rows, fresh, "lib")
    return playback.read_tcl(tmp_path / "made.tcl", "lib")


@pytest.mark.parametrize("lines", [
    GOOD[:1] + GOOD[2:3],
    ["-late -fall 1.06", "-early -fall 1.05", "-late -rise 1.06", "-early -rise 0.71"],
    ["-late -rise 1.61", "-early -rise 1.05", "-late -fall 1.05", "-early -fall 0.71"],
    ["-late -fall 1.0", "-early -fall 1.05", "-late -rise 1.05", "-early -rise 0.71"],
    ["-late -fall 1.61", "-early -fall 1.0501", "-late -rise 1.05", "-early -rise 0.71"],
], ids=["no early lines", "one late factor", "rise and fall swapped", "late below the ratio", "early above"])
def test_a_derate_file_that_is_not_a_bound_fails(tmp_path, lines):
    rows, fresh = csv_rows()
    assert playback.tcl_problems(written(tmp_path, lines), rows, SENSES, fresh)


# inside, the corner's aged delays reach the share as well (0.71 times 50 ps)
@pytest.mark.parametrize("corner, bound", [(SMALL, False), (50e-12, True)], ids=["outside", "inside"])
def test_the_check_bounds_only_the_kept_points(tmp_path, corner, bound):
    rows, fresh = csv_rows()
    values = np.reshape(fresh_with(corner), (3, 3))
    fresh = {"inv": {key: (slews, loads, values) for key, (slews, loads, _) in fresh["inv"].items()}}
    lines = ["-late -fall 1.05", "-early -fall 1.05", "-late -rise 1.05", "-early -rise 1.002"]
    problems = playback.tcl_problems(written(tmp_path, lines), rows, SENSES, fresh)
    assert bool(problems) == bound, problems
    if bound:
        assert any("1.61" in problem for problem in problems) and any("0.71" in problem for problem in problems)


def test_a_sense_that_disagrees_with_the_library_fails(tmp_path):
    rows, fresh = csv_rows()
    assert playback.tcl_problems(written(tmp_path, GOOD), rows,
                                 {("inv", "A", "Y", "combinational", ""): "positive_unate"}, fresh)


def test_a_row_without_its_fresh_table_fails(tmp_path):
    rows, _ = csv_rows()
    assert playback.tcl_problems(written(tmp_path, GOOD), rows, SENSES, {"inv": {}})


@pytest.mark.parametrize("text", ["set_timing_derate -late 1.06\n",
                                  "set_timing_derate -cell_delay -late -rise 1.1 [get_lib_cells nokit/inv]\n"])
def test_a_garbled_derate_file_fails(tmp_path, text):
    (tmp_path / "bad.tcl").write_text(text)
    with pytest.raises(PlaybackError):
        playback.read_tcl(tmp_path / "bad.tcl", "lib")
