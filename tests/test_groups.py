import time

import numpy as np
import pytest

from icwear.characterise import flow
from icwear.characterise.logic import condition
from icwear.liberty import read_cell
from icwear.model import TABLES

CORNER = "typ_1p20V_25C"


@pytest.mark.parametrize("cell", ["sg13g2_xnor2_1", "sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_inv_1", "sg13g2_nor2b_1"])
def test_derived_conditions_equal_the_kit_strings(cell):
    plan = flow.plan_cell(cell, CORNER)
    kit = read_cell(CORNER, cell)["pins"]
    for pin in plan.outputs:
        kit_groups = kit[pin]["timing"]
        groups = [(arc.related, group) for arc in plan.arcs if arc.pin == pin for group in arc.groups]
        assert len(groups) == len(kit_groups)
        for (related, group), kit_group in zip(groups, kit_groups):
            assert (related, group.sense) == (kit_group["related_pin"], kit_group["timing_sense"])
            assert group.when == kit_group["when"], (related, group.when, kit_group["when"])
            assert group.sdf_cond == kit_group["sdf_cond"], (related, group.sdf_cond, kit_group["sdf_cond"])


def test_a221oi_groups_and_their_states():
    plan = flow.plan_cell("sg13g2_a221oi_1", CORNER)
    counts = {arc.related: [len(group.keys) for group in arc.groups] for arc in plan.arcs}
    assert counts == {"A1": [1, 1, 1, 3], "A2": [1, 1, 1, 3], "B1": [1, 1, 1, 3], "B2": [1, 1, 1, 3],
                      "C1": [1, 1, 1, 1, 1, 9]}
    assert sum(len(arc.groups) for arc in plan.arcs) == 22


def test_condition_of_a_single_pin_and_of_several():
    assert condition([{"B": 0}], ["B"]) == ("!B", "(B == 1'b0)")
    assert condition([{"A": 1, "S": 0}, {"A": 0, "S": 0}], ["A", "S"]) == ("!S", "S == 1'b0")
    assert condition([{"A": 1, "B": 0}, {"A": 0, "B": 1}], ["A", "B"]) == (None, None)


def xnor_arc():
    plan = flow.plan_cell("sg13g2_xnor2_1", CORNER)
    return next(arc for arc in plan.arcs if arc.related == "A")


def measured(arc, values):
    """values: {state key: function(slew, load, table)} on every point of the arc's grid and centres."""
    points = [(s, l) for s in arc.slews for l in arc.loads] + [(x, y) for x, y, _, _ in
                                                               flow.grid.centres(arc.slews, arc.loads)]
    corner = type("Corner", (), {"name": CORNER})
    return {(arc.name, CORNER, key, float(s), float(l)): {table: function(s, l, table) for table in TABLES}
            for key, function in values.items() for s, l in points}, corner


def test_non_unate_default_is_the_largest_of_its_senses_point_by_point():
    arc = xnor_arc()
    arc.slews, arc.loads = np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0])
    arc.selected = {"B=0", "B=1"}
    rise = {"B=1": lambda s, l, t: 10 + s + 2 * l if t == "cell_rise" else 5 + s,
            "B=0": lambda s, l, t: 16 - 2 * s + l if t == "cell_rise" else 6 - s}
    found, corner = measured(arc, rise)
    tables = {group.label: flow.group_tables(arc, group, found, corner) for group in arc.groups}
    for table in TABLES:
        expected = np.maximum(tables["positive_unate when B"][table], tables["negative_unate when !B"][table])
        assert np.array_equal(tables["non_unate"][table], expected), table
    assert not np.array_equal(tables["non_unate"]["cell_rise"], tables["positive_unate when B"]["cell_rise"])
    assert not np.array_equal(tables["non_unate"]["cell_rise"], tables["negative_unate when !B"]["cell_rise"])


def test_refinement_sees_two_states_that_cross_between_points():
    # each state is flat or straight in load, so its own table interpolates exactly, but their maximum bends at
    # 7 fF, where the bilinear maximum lies 3 above the slower state
    arc = xnor_arc()
    arc.slews, arc.loads = np.array([1.0, 2.0, 3.0]), np.array([1.0, 14.0, 27.0])
    arc.selected = {"B=0", "B=1"}
    found, corner = measured(arc, {"B=1": lambda s, l, t: 10 + l, "B=0": lambda s, l, t: 17.0})
    assert flow.judge(arc, found, [corner])
    assert list(arc.loads) == [1.0, 7.5, 14.0, 27.0] and len(arc.slews) == 3
    default = next(group for group in arc.groups if group.sense == "non_unate")
    assert default.worst[(CORNER, "cell_rise")][0] > 1
    for group in arc.groups:
        if group.when:
            assert group.worst[(CORNER, "cell_rise")][0] == pytest.approx(0)


def shared_arc():
    states = [{"B": 0}, {"B": 1}]
    group = flow.Group("positive_unate", None, None, ["B=0", "B=1"])
    return flow.Arc("cell", "A", "Y", states, dict.fromkeys(group.keys, "positive_unate"),
                    dict.fromkeys(group.keys, [1, 0]), [group], np.array([1.0, 2.0]), np.array([1.0, 2.0]))


@pytest.mark.parametrize("slower", ["B=0", "B=1"])
def test_a_state_that_wins_a_centre_joins_the_full_grid(slower):
    arc = shared_arc()
    faster = "B=1" if slower == "B=0" else "B=0"
    arc.selected = {faster}
    found, corner = measured(arc, {faster: lambda s, l, t: 10.0, slower: lambda s, l, t: 11.0})
    assert flow.judge(arc, found, [corner]) and arc.selected == {"B=0", "B=1"}
    assert not flow.judge(arc, found, [corner])
    assert arc.groups[0].values[CORNER]["cell_rise"].tolist() == [[11.0, 11.0], [11.0, 11.0]]


def bowl(s, l, t):
    return 100.0 * s * s + 100.0 * l * l


def bowl_arc():
    arc = shared_arc()
    arc.slews, arc.loads = np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0, 3.0])
    arc.selected = {"B=0", "B=1"}
    return arc


def refine_until_done(arc):
    rounds = 0
    found, corner = measured(arc, {"B=0": bowl, "B=1": bowl})
    while flow.judge(arc, found, [corner]):
        rounds += 1
        found, corner = measured(arc, {"B=0": bowl, "B=1": bowl})
    return rounds


@pytest.mark.parametrize("limit", [1, 2])
def test_an_arc_that_misses_at_the_cap_is_marked_missed(monkeypatch, limit):
    monkeypatch.setattr(flow, "LIMIT_PER_AXIS", limit)
    arc = bowl_arc()
    assert refine_until_done(arc) == limit
    assert arc.missed and arc.added == {"slew": limit, "load": limit}
    assert len(arc.slews) == len(arc.loads) == 3 + limit


@pytest.mark.parametrize("capped", ["slew", "load"])
def test_refinement_goes_on_along_the_axis_that_has_room(monkeypatch, capped):
    monkeypatch.setattr(flow, "LIMIT_PER_AXIS", 2)
    arc = bowl_arc()
    arc.added[capped] = 2
    free = "load" if capped == "slew" else "slew"
    assert refine_until_done(arc) == 2
    assert arc.missed and arc.added == {capped: 2, free: 2}
    assert len(getattr(arc, capped + "s")) == 3 and len(getattr(arc, free + "s")) == 5


def test_an_arc_within_the_bound_stops_before_the_cap():
    arc = bowl_arc()
    rounds = refine_until_done(arc)
    assert not arc.missed and 0 < rounds < flow.LIMIT_PER_AXIS
    assert max(arc.added.values()) < flow.LIMIT_PER_AXIS


def test_side_state_runs_keep_the_kit_points_and_mark_states_not_run(tmp_path):
    import json
    from icwear.age import side_state_runs
    from icwear.histograms import read_states
    plan = flow.plan_cell("sg13g2_xnor2_1", CORNER)
    plan.arcs = plan.arcs[:1]
    arc = plan.arcs[0]
    kit_slews, kit_loads = arc.kit_index
    arc.slews = np.sort(np.append(kit_slews, (kit_slews[0] + kit_slews[1]) / 2))
    arc.loads = np.array(kit_loads)
    arc.selected = {"B=1"}
    default = next(group for group in arc.groups if group.sense == "non_unate")
    rising = np.add.outer(np.arange(len(arc.slews)) * 10.0, np.arange(len(arc.loads))) * 1e-12
    default.states[CORNER] = {"B=1": dict.fromkeys(TABLES, rising),
                              "B=0": dict.fromkeys(TABLES, np.full(rising.shape, np.nan))}
    found = side_state_runs([plan], CORNER)
    assert len(found) == len(TABLES) and {group["when"] for group in found} == {""}
    rows = found[0]["states"]["B=1"]
    assert np.array(rows).shape == (len(kit_slews), len(kit_loads))
    assert rows[1][2] == pytest.approx(rising[2, 2]) and rows[0][3] == pytest.approx(rising[0, 3])
    assert "B=0" not in found[0]["states"]
    path = tmp_path / "states.json"
    path.write_text(json.dumps(found))
    evidence = read_states(path)
    assert list(evidence[("sg13g2_xnor2_1", "A", "Y", "", "cell_rise")]) == ["B=1"]


def test_garbled_side_state_runs_fail(tmp_path):
    from icwear.histograms import HistogramError, read_states
    path = tmp_path / "states.json"
    path.write_text('[{"cell": "sg13g2_xnor2_1"}]')
    with pytest.raises(HistogramError):
        read_states(path)


def test_mux4_select_groups_hold_the_four_states_their_conditions_allow():
    plan = flow.plan_cell("sg13g2_mux4_1", CORNER)
    arc = next(arc for arc in plan.arcs if arc.related == "S0")
    assert [len(group.keys) for group in arc.groups] == [4, 4, 16, 4, 4]
    for group in arc.groups:
        if group.when:
            named = [word.strip("!()") for word in group.when.split(" * ")]
            assert len(named) == 3
            for key in group.keys:
                state = arc.state(key)
                assert arc.senses[key] == group.sense
                assert all(state[pin] == (0 if f"!{pin}" in group.when else 1) for pin in named)


@pytest.mark.parametrize("lead, joins", [(1.002, False), (1.004, True)])
def test_a_state_joins_only_past_the_agreement_share(lead, joins):
    arc = shared_arc()
    arc.selected = {"B=1"}
    found, corner = measured(arc, {"B=1": lambda s, l, t: 10.0, "B=0": lambda s, l, t: 10.0 * lead})
    assert flow.judge(arc, found, [corner]) == joins
    assert ("B=0" in arc.selected) == joins


def test_run_fills_every_group_of_every_arc_in_process(tmp_path, engine):
    from icwear import kit, netlist
    from icwear.spice.engine import InProcess
    corner = kit.corner(CORNER)
    plan = flow.plan_cell("sg13g2_nor2b_1", CORNER)
    path = tmp_path / "nor2b.sp"
    path.write_text(netlist.fresh(plan.subcircuit))
    plan.netlists[CORNER] = path
    for arc in plan.arcs:
        arc.slews, arc.loads = np.array([90e-12, 100e-12]), np.array([20e-15, 22e-15])
    lines = []
    flow.Characteriser(InProcess(), [corner], tmp_path, lines.append).run([plan])
    for arc in plan.arcs:
        for group in arc.groups:
            assert group.values[CORNER]["cell_fall"].shape == (2, 2)
            assert np.all(group.values[CORNER]["cell_rise"] > 0)
    assert len(lines) == len(plan.arcs) and lines[-1].startswith(f"{plan.arcs[-1].name} done after 1 rounds")


def test_run_waits_only_on_runs_still_going(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor
    from icwear import kit
    corners = [kit.corner(CORNER), kit.corner(f"eol_{CORNER}")]
    plan = flow.plan_cell("sg13g2_nor2b_1", CORNER)
    for corner in corners:
        plan.netlists[corner.name] = tmp_path / f"nor2b_{corner.name}.sp"
    for arc in plan.arcs:
        arc.slews, arc.loads = np.array([90e-12, 100e-12]), np.array([20e-15, 22e-15])

    # stand-in runs of the aged corner end later, so that an arc has finished runs while its others go on
    def counted(task, spec):
        time.sleep(0.2 if spec["deck"]["name"].endswith(f"eol_{CORNER}") else 0.01)
        values = [{table: 1e-11 * (1 + point["slew"] / 1e-10 + point["load"] / 1e-14) for table in TABLES}
                  for point in spec["points"]]
        return {"values": values, "simulated": len(values), "cached": 0, "transients": 2 * len(values), "cpu": 0.0}

    waits = []
    plain = flow.futures.wait

    def wait(pending, **options):
        waits.append(sum(future.done() for future in pending))
        return plain(pending, **options)

    monkeypatch.setattr(flow.tasks, "counted", counted)
    monkeypatch.setattr(flow.futures, "wait", wait)
    with ThreadPoolExecutor(2) as executor:
        flow.Characteriser(executor, corners, tmp_path).run([plan])
    assert waits and max(waits) == 0
    assert len(waits) < 100


def test_represented_states_are_left_out_of_the_centres():
    states = [{"B": 0}, {"B": 1}, {"B": 2}]
    keys = ["B=0", "B=1", "B=2"]
    group = flow.Group("positive_unate", None, None, keys)
    arc = flow.Arc("cell", "A", "Y", states, dict.fromkeys(keys, "positive_unate"), dict.fromkeys(keys, [1, 0]),
                   [group], np.array([1.0, 2.0, 3.0]), np.array([1.0, 2.0]))
    corner = type("Corner", (), {"name": "typ"})
    characteriser = flow.Characteriser(None, [corner], "unused")
    assert len(characteriser.round_requests(None, arc)) == 3

    arc.selected, arc.checked = {"B=1"}, {"B=1", "B=2"}
    requests = {flow.state_key(state): points for _, _, _, state, points in characteriser.round_requests(None, arc)}
    assert sorted(requests) == ["B=1", "B=2"]
    assert len(requests["B=1"]) == 6 + 2 and len(requests["B=2"]) == 2


@pytest.mark.parametrize("kind, cap", [("combinational", 1), ("three_state_enable", 2)])
def test_only_an_enable_arc_takes_the_enable_cap(monkeypatch, kind, cap):
    monkeypatch.setattr(flow, "LIMIT_PER_AXIS", 1)
    monkeypatch.setattr(flow, "ENABLE_LIMIT_PER_AXIS", 2)
    arc = bowl_arc()
    arc.kind = kind
    assert refine_until_done(arc) == cap
    assert arc.missed and arc.added == {"slew": cap, "load": cap}
