import csv

import pytest

from icwear import derate, release

KEY = ("sg13g2_inv_1", "A", "Y", "combinational", "", "cell_rise")


def derate_file(path, rows):
    """A derate file of invented rows: {column: value} over a default inverter row."""
    base = dict.fromkeys(derate.COLUMNS, "")
    base.update(cell="sg13g2_inv_1", related_pin="A", pin="Y", timing_type="combinational",
                timing_sense="negative_unate", table="cell_rise", ratio_min="1.01", ratio_max="1.09",
                ratio_centre="1.05")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, derate.COLUMNS)
        writer.writeheader()
        writer.writerows({**base, **row} for row in rows)
    return path


def pair(tmp_path, low, high, lower="typ_1p20V_25C", higher="typ_1p50V_25C"):
    derate_file(tmp_path / f"eol_{lower}.csv", [{"ratio_centre": low}])
    derate_file(tmp_path / f"eol_{higher}.csv", [{"ratio_centre": high}])
    return derate.voltage_order(tmp_path, lower, higher, KEY)


def test_ratio_grows_as_the_supply_falls(tmp_path):
    assert pair(tmp_path, "1.06", "1.04") == (1.06, 1.04)


@pytest.mark.parametrize("low, high", [("1.04", "1.06"), ("1.05", "1.05"), ("1.049999", "1.05")])
def test_ratio_that_does_not_grow_fails(tmp_path, low, high):
    with pytest.raises(derate.DerateError, match="must be larger at the lower supply"):
        pair(tmp_path, low, high)


def test_swapped_corners_fail(tmp_path):
    derate_file(tmp_path / "eol_typ_1p20V_25C.csv", [{"ratio_centre": "1.06"}])
    derate_file(tmp_path / "eol_typ_1p50V_25C.csv", [{"ratio_centre": "1.04"}])
    with pytest.raises(derate.DerateError, match="lower and a higher supply"):
        derate.voltage_order(tmp_path, "typ_1p50V_25C", "typ_1p20V_25C", KEY)
    with pytest.raises(derate.DerateError, match="one process and temperature"):
        derate.voltage_order(tmp_path, "typ_1p20V_25C", "fast_1p32V_m40C", KEY)


@pytest.mark.parametrize("rows, message", [
    ([], "0 rows"),
    ([{}, {}], "2 rows"),
    ([{"ratio_centre": "undefined"}], "centre ratio"),
    ([{"cell": "nokit"}], "0 rows"),
])
def test_missing_or_garbled_row_fails(tmp_path, rows, message):
    derate_file(tmp_path / "eol_typ_1p20V_25C.csv", rows)
    with pytest.raises(derate.DerateError, match=message):
        derate.centre_ratio(tmp_path / "eol_typ_1p20V_25C.csv", KEY)


def test_file_of_other_columns_fails(tmp_path):
    path = tmp_path / "eol_typ_1p20V_25C.csv"
    path.write_text("cell,ratio\nsg13g2_inv_1,1.05\n")
    with pytest.raises(derate.DerateError, match="columns"):
        derate.centre_ratio(path, KEY)


# the range per output edge in the release report

@pytest.mark.parametrize("reverse", [False, True])
def test_derate_range_per_edge_in_either_order(tmp_path, reverse):
    rows = [{"table": "cell_rise", "ratio_min": "1.02", "ratio_max": "1.08"},
            {"table": "cell_rise", "cell": "sg13g2_buf_8", "ratio_min": "0.99", "ratio_max": "1.03"},
            {"table": "cell_fall", "ratio_min": "0.744", "ratio_max": "1.01"},
            {"table": "cell_fall", "cell": "sg13g2_buf_8", "ratio_min": "undefined", "ratio_max": "undefined"},
            {"table": "rise_transition", "ratio_min": "0.5", "ratio_max": "3.0"}]
    path = derate_file(tmp_path / "eol.csv", rows[::-1] if reverse else rows)
    assert release.derate_range(path) == {"rise": (0.99, 1.08), "fall": (0.744, 1.01)}


def test_derate_range_without_an_edge_fails(tmp_path):
    path = derate_file(tmp_path / "eol.csv", [{"table": "cell_rise"}])
    with pytest.raises(release.ReleaseError, match="fall"):
        release.derate_range(path)
