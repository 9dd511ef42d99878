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


# the supply order in the release report

SIX = ["typ_1p20V_25C", "slow_1p08V_125C", "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C"]


@pytest.mark.parametrize("bases", [SIX, SIX[::-1]])
def test_supply_pairs_of_the_six_corners_in_either_order(bases):
    assert sorted(release.supply_pairs(bases)) == [("fast_1p32V_m40C", "fast_1p65V_m40C"),
                                                   ("slow_1p08V_125C", "slow_1p35V_125C"),
                                                   ("typ_1p20V_25C", "typ_1p50V_25C")]
    assert release.supply_pairs(["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]) == []


def supply_files(folder, ratios):
    """ratios: {base: (cell_rise centre ratio, cell_fall centre ratio)} of sg13g2_inv_1 A to Y."""
    for base, (rise, fall) in ratios.items():
        derate_file(folder / f"eol_{base}.csv", [{"table": "cell_rise", "ratio_centre": rise},
                                                {"table": "cell_fall", "ratio_centre": fall}])
    return folder


def test_supply_order_reads_both_edges_of_each_pair(tmp_path):
    folder = supply_files(tmp_path, {"typ_1p20V_25C": ("1.0567", "1.0569"), "typ_1p50V_25C": ("1.0498", "1.0544"),
                                     "slow_1p08V_125C": ("1.08", "1.07")})
    rows = release.supply_order(folder, ["typ_1p50V_25C", "slow_1p08V_125C", "typ_1p20V_25C"])
    assert rows == [("typ_1p20V_25C", "typ_1p50V_25C", "cell_rise", 1.0567, 1.0498),
                    ("typ_1p20V_25C", "typ_1p50V_25C", "cell_fall", 1.0569, 1.0544)]


@pytest.mark.parametrize("rise, fall", [(("1.0498", "1.0567"), ("1.0569", "1.0544")),
                                        (("1.0567", "1.0498"), ("1.0544", "1.0544"))])
def test_supply_order_fails_on_either_edge(tmp_path, rise, fall):
    folder = supply_files(tmp_path, {"typ_1p20V_25C": (rise[0], fall[0]), "typ_1p50V_25C": (rise[1], fall[1])})
    with pytest.raises(derate.DerateError, match="must be larger at the lower supply"):
        release.supply_order(folder, ["typ_1p20V_25C", "typ_1p50V_25C"])


def test_supply_order_without_a_derate_file_fails(tmp_path):
    supply_files(tmp_path, {"typ_1p20V_25C": ("1.06", "1.06")})
    with pytest.raises(OSError):
        release.supply_order(tmp_path, ["typ_1p20V_25C", "typ_1p50V_25C"])


def test_release_report_gives_the_supply_order():
    costs = {"typ_1p20V_25C": {"wall": 1.0, "cpu": 1.0, "jobs": 1, "transients": 1, "simulated": 1, "cached": 0,
                               "points": 1}}
    text = release.report_text({}, costs, ["typ_1p20V_25C"], "0" * 64, "0" * 40, "make release", "R-0",
                               "SIGNOFF PASS icwear-release: 7 passed", [],
                               supply=[("typ_1p20V_25C", "typ_1p50V_25C", "cell_rise", 1.0567, 1.0498)])
    assert "| eol_typ_1p20V_25C | eol_typ_1p50V_25C | cell_rise | 1.05670 | 1.04980 |" in text
    assert text.count("range of the states)") == 1
