import numpy as np
import pytest

from icwear.age import capacitance_limit
from icwear.characterise.flow import Arc, Group


def arc(transition):
    group = Group("negative_unate", None, None, ["-"])
    found = Arc("cell", "A", "Y", [{}], {"-": "negative_unate"}, {"-": [0, 1]}, [group], np.array([1e-9, 2e-9]),
                np.array([100e-15, 200e-15, 300e-15]))
    table = np.array([[0.5e-9, 1.0e-9, 1.5e-9], transition])
    group.values["eol"] = {"rise_transition": table, "fall_transition": table * 0.5}
    return found


def test_kit_limit_stands_below_max_transition():
    assert capacitance_limit([arc([1e-9, 2e-9, 2.5e-9])], "eol", "Y", 300e-15, 2.5074e-9) == 300e-15


def test_limit_just_past_max_transition():
    # the transition passes 2.5074 ns at 7.4% of the way from 200 fF to 300 fF
    found = capacitance_limit([arc([1e-9, 2.5e-9, 2.6e-9])], "eol", "Y", 300e-15, 2.5074e-9)
    assert found == pytest.approx(200e-15 + 100e-15 * 0.0074 / 0.1)


def test_lowest_of_two_arcs():
    arcs = [arc([1e-9, 2.6e-9, 2.7e-9]), arc([1e-9, 2e-9, 2.6e-9])]
    for order in (arcs, arcs[::-1]):
        assert capacitance_limit(order, "eol", "Y", 300e-15, 2.5074e-9) < 200e-15
