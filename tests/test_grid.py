import numpy as np
import pytest

from icwear.characterise import grid

XS = np.array([1.0, 2.0, 4.0])
YS = np.array([10.0, 20.0, 50.0, 100.0])
TABLE = np.array([[1.0, 2.0, 4.0, 7.0],
                  [3.0, 5.0, 9.0, 16.0],
                  [8.0, 11.0, 19.0, 33.0]])


def test_bilinear_on_grid():
    assert grid.bilinear(XS, YS, TABLE, 2.0, 50.0) == 9.0


def test_bilinear_off_grid_both_axes():
    # x = 1.5 halfway in [1, 2], y = 30 a third of [20, 50]
    low = 2.0 + (4.0 - 2.0) / 3
    high = 5.0 + (9.0 - 5.0) / 3
    assert grid.bilinear(XS, YS, TABLE, 1.5, 30.0) == pytest.approx((low + high) / 2)


def test_bilinear_last_interval():
    # x = 3.5 is 0.75 of [2, 4], y = 90 is 0.8 of [50, 100]
    row_2 = 9.0 + 0.8 * (16.0 - 9.0)
    row_4 = 19.0 + 0.8 * (33.0 - 19.0)
    assert grid.bilinear(XS, YS, TABLE, 3.5, 90.0) == pytest.approx(row_2 + 0.75 * (row_4 - row_2))


def test_centres():
    found = grid.centres(XS, YS)
    assert len(found) == 6
    assert found[-1] == (3.0, 75.0, 1, 2)


@pytest.mark.parametrize("errors, expected", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_worst_both_orders(errors, expected):
    assert grid.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        grid.worst({})


def test_miss_just_past_each_limit():
    assert not grid.miss(100.0, 103.0, 0.03, 1.2)
    assert grid.miss(100.0, 103.01, 0.03, 1.2)
    assert not grid.miss(10.0, 11.2, 0.03, 1.2)
    assert grid.miss(10.0, 11.21, 0.03, 1.2)


def test_refine_adds_midpoints_up_to_the_limit():
    axis, added = grid.refine(XS, [1], 0, 6)
    assert list(axis) == [1.0, 2.0, 3.0, 4.0] and added == 1
    axis, added = grid.refine(XS, [0, 1], 5, 6)
    assert list(axis) == [1.0, 1.5, 2.0, 4.0] and added == 6
    axis, added = grid.refine(XS, [0], 6, 6)
    assert list(axis) == list(XS) and added == 6


def test_curvature_share_picks_the_bent_axis():
    slews, loads = np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0, 3.0])
    bent_in_slew = np.array([[x * x + y for y in loads] for x in slews])
    along_slew, along_load = grid.curvature_share(slews, loads, bent_in_slew, 0, 0)
    assert along_slew == pytest.approx(2 / 8) and along_load == pytest.approx(0)
    along_slew, along_load = grid.curvature_share(slews, loads, bent_in_slew.T, 0, 0)
    assert along_load == pytest.approx(2 / 8) and along_slew == pytest.approx(0)


def _probed(values):
    """values: {state key: value at every probe point, or a list of one value per probe point}."""
    from icwear.characterise import flow
    states = [{"B": 0}, {"B": 1}]
    group = flow.Group("positive_unate", None, None, ["B=0", "B=1"])
    arc = flow.Arc("cell", "A", "Y", states, dict.fromkeys(group.keys, "positive_unate"),
                   dict.fromkeys(group.keys, [1, 0]), [group], np.array([1.0, 2.0]), np.array([1.0, 2.0]))
    corner = type("Corner", (), {"name": "typ"})
    probed = {}
    for index, (slew, load) in enumerate(flow.probe_points(arc)):
        for key, value in values.items():
            value = value[index] if isinstance(value, list) else value
            probed[(arc.name, "typ", key, float(slew), float(load))] = dict.fromkeys(
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), value)
    return flow.select_states(arc, arc.groups[0].keys, probed, [corner])


# values are in seconds, so the 0.1 ps floor of "agree" never applies here
@pytest.mark.parametrize("values, kept, represented", [
    ({"B=0": 1.0, "B=1": 2.0}, {"B=1"}, set()),
    ({"B=0": 2.0, "B=1": 1.0}, {"B=0"}, set()),
    ({"B=0": 1.99, "B=1": 2.0}, {"B=1"}, set()),
    ({"B=0": 2.0, "B=1": 1.99}, {"B=0"}, set()),
    ({"B=0": 1.9994, "B=1": 2.0}, {"B=1"}, {"B=0"}),
    ({"B=0": 2.0, "B=1": 1.9994}, {"B=0"}, {"B=1"}),
    ({"B=0": 1.9938, "B=1": 2.0}, {"B=1"}, set()),
    ({"B=0": [2.1, 1.0, 1.0, 1.0, 1.0], "B=1": 2.0}, {"B=0", "B=1"}, set()),
    ({"B=0": 2.0, "B=1": [2.1, 1.0, 1.0, 1.0, 1.0]}, {"B=0", "B=1"}, set()),
    ({"B=0": [1.9, 1.9, 1.9, 1.9, 2.0061], "B=1": 2.0}, {"B=0", "B=1"}, set()),
    ({"B=0": 2.0, "B=1": 2.0}, {"B=0"}, {"B=1"}),
])
def test_side_state_selection(values, kept, represented):
    assert _probed(values) == (kept, represented)
