import numpy as np
import pytest
from liberty.parser import parse_liberty

import batch
from conftest import load_profile
from helpers import derate_rows, prepared
from icwear import derate, disable, kit
from icwear.age import AgeError, check_logic, liberty_cell
from icwear.characterise import flow, tasks, tristate
from icwear.characterise.logic import Expression
from icwear.characterise.measure import MeasurementError
from icwear.liberty import LibertyError, read_header, write_library
from icwear.model import TABLES, Cell, Pin, TimingGroup

CELL = "sg13g2_ebufn_2"
CORNER = "typ_1p20V_25C"
CORNERS = (CORNER, f"eol_{CORNER}")


# planning

def test_arcs_as_the_kit_writes_them():
    plan = flow.plan_cell(CELL, CORNER)
    found = [(arc.related, arc.kind, arc.groups[0].sense) for arc in plan.arcs]
    assert found == [("A", "combinational", "positive_unate"), ("TE_B", "three_state_disable", "positive_unate"),
                     ("TE_B", "three_state_enable", "negative_unate")]
    combinational, disabled, enabled = plan.arcs
    assert combinational.states == [{"TE_B": 0}]
    assert disabled.edge == "rise" and disabled.data == {"rise": {"A": 0}, "fall": {"A": 1}}
    assert enabled.edge == "fall" and enabled.data == {"rise": {"A": 1}, "fall": {"A": 0}}
    assert plan.three_state["Z"].text == "TE_B"


def test_written_grid_holds_the_kit_points_of_every_table():
    plan = flow.plan_cell(CELL, CORNER)
    kit_groups = plan.kit_cell["pins"]["Z"]["timing"]
    for arc in plan.arcs:
        for group in kit_groups:
            for index_1, index_2 in group["indices"].values():
                assert set(np.round(np.array(index_2) * 1e3, 4)) <= set(np.round(arc.loads * 1e15, 4))
                assert set(np.round(np.array(index_1) * 1e3, 4)) <= set(np.round(arc.slews * 1e12, 4))
    assert len(plan.arcs[0].loads) == 14


@pytest.mark.parametrize("kind, sense", [("three_state_disable", "negative_unate"),
                                         ("three_state_enable", "positive_unate")])
def test_a_swapped_enable_and_disable_fails(kind, sense):
    group = {"timing_type": kind, "timing_sense": sense, "index_1": [0.1, 0.2], "index_2": [0.01, 0.02]}
    with pytest.raises(flow.FlowError, match="the kit gives"):
        flow.plan_three_state(CELL, Expression("A"), Expression("TE_B"), ["A", "TE_B"], "Z", "TE_B", group)


def test_a_three_state_group_on_a_plain_output_fails():
    group = {"timing_type": "three_state_enable", "timing_sense": "negative_unate", "index_1": [0.1, 0.2],
             "index_2": [0.01, 0.02]}
    with pytest.raises(flow.FlowError, match="never enables"):
        flow.plan_three_state(CELL, Expression("A"), Expression("0"), ["A", "TE_B"], "Z", "TE_B", group)


# DC logic with the output disabled

class Logic:
    name = CELL
    inputs = ["A", "TE_B"]
    functions = {"Z": Expression("A")}
    three_state = {"Z": Expression("TE_B")}

    def __init__(self, disabled_low, disabled_high):
        self.levels, self.pulled = [], {}
        for index, (a, te_b) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
            self.levels.append({"z": disabled_low if te_b else 1.2 * a})
            if te_b:
                self.pulled[index] = {"z": disabled_high}


def test_a_floating_disabled_output_passes():
    check_logic(Logic(0.001, 1.199), 1.2)


@pytest.mark.parametrize("low, high", [(0.121, 1.199), (0.001, 1.079), (0.0, 0.0), (1.2, 1.2)])
def test_a_disabled_output_that_is_still_driven_fails(low, high):
    with pytest.raises(AgeError, match="still driven"):
        check_logic(Logic(low, high), 1.2)


# the release of the current

def wave(end, fall=100e-12):
    time = np.linspace(0, 1e-9, 2001)
    share = np.clip(1 - (time - 200e-12) / fall, end, 1.0)
    return time, share


def test_a_current_at_eleven_percent_is_not_yet_disabled():
    with pytest.raises(MeasurementError, match="not below 10%"):
        tristate.released(*wave(0.11), 0, 1e-9)


def test_a_current_just_below_ten_percent_is_released_where_it_crosses():
    at, low, high = tristate.released(*wave(0.09), 0, 1e-9)
    assert at == pytest.approx(290e-12, abs=1e-15)
    assert (low, high) == (pytest.approx(280e-12, abs=1e-15), pytest.approx(220e-12, abs=1e-15))


def test_a_current_that_rises_is_not_a_release():
    time, share = wave(0.0)
    with pytest.raises(MeasurementError):
        tristate.released(time, 1 - share, 0, 1e-9)


def test_gate_release_just_past_its_level():
    time, share = wave(0.11)
    volts = 0.1 * share
    with pytest.raises(disable.GateError):
        disable.released(time, volts, 0.0, 0.0, 0, 1e-9)
    assert disable.last_fall(time, share, 0.10) is None
    assert disable.last_fall(time, share, 0.12) == pytest.approx(288e-12, abs=1e-15)


# the derate file of a three-state group

@pytest.mark.parametrize("order", [1, -1])
def test_a_disable_edge_drives_both_tables(order):
    fresh = [100e-12] * 9
    rows, tables = derate_rows(
        ("e", "positive_unate", "cell_rise", [1.05, 0.97] + [1.0] * 7, fresh, "three_state_disable"),
        ("e", "positive_unate", "cell_fall", [0.4, 1.01] + [1.0] * 7, fresh, "three_state_disable"),
        ("e", "negative_unate", "cell_rise", [1.2, 1.1] + [1.09] * 7, fresh, "three_state_enable"),
        ("e", "negative_unate", "cell_fall", [1.08, "undefined"] + [1.09] * 7, fresh, "three_state_enable"))
    found = derate.factors(rows[::order], tables)["e"]
    assert found == {("rise", "late"): 1.05, ("rise", "early"): 0.4, ("fall", "late"): 1.2, ("fall", "early"): 1.08}


# Liberty

def test_a_three_state_pin_without_capacitance_fails(tmp_path):
    cell = Cell(CELL, 1.0, None, [Pin("A", "input", capacitance=1e-15), Pin("TE_B", "input", capacitance=1e-15),
                                  Pin("Z", "output", function="A", three_state="TE_B")], [])
    with pytest.raises(LibertyError, match="driver off"):
        write_library(tmp_path / "e.lib", read_header(CORNER), [cell], "x")


# measurements on the cell

SLEWS = np.array([0.1, 0.3294, 0.6]) * 1e-9
LOADS = np.array([20.0, 134.099, 300.0]) * 1e-15


@pytest.fixture(scope="module")
def ebufn(tmp_path_factory, engine):
    folder = tmp_path_factory.mktemp("ebufn")
    plan, = prepared([CELL], load_profile("eol.toml"), CORNER, folder)
    return plan, folder


def measured(plan, corner, arc, points):
    characteriser = flow.Characteriser(None, [corner], "unused")
    return flow.TASKS[arc.kind](characteriser.specs(plan, arc, corner, arc.states[0], points))


def filled(plan, folder, swap=False):
    """Libraries of the cell on a 3x3 grid, each table flat at its value measured at the middle point; the
    enable and disable groups trade tables when swap is set."""
    for corner_name in CORNERS:
        corner = kit.corner(corner_name)
        for arc in plan.arcs:
            arc.slews, arc.loads = SLEWS, LOADS
            values, = measured(plan, corner, arc, [(SLEWS[1], LOADS[1])])
            arc.groups[0].values[corner_name] = {table: np.full((3, 3), value) for table, value in values.items()}
        plan.capacitance[corner_name] = {pin: {"rise": 3e-15, "fall": 3e-15} for pin in ("A", "TE_B", "Z")}
        if swap:
            disabled, enabled = plan.arcs[1].groups[0].values, plan.arcs[2].groups[0].values
            disabled[corner_name], enabled[corner_name] = enabled[corner_name], disabled[corner_name]
        write_library(folder / "liberty" / f"{corner_name}.lib", read_header(CORNER),
                      [liberty_cell(plan, corner_name)], f"icwear_{corner_name}")
    return folder


def test_disable_against_the_second_simulation(ebufn, build):
    plan, folder = ebufn
    filled(plan, folder)
    for corner_name in CORNERS:
        checks = disable.check_corner(folder / "liberty" / f"{corner_name}.lib", folder / "netlists" / corner_name,
                                      corner_name, build / "disable_test")
        assert [check.table for check in checks] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        for check in checks:
            print(check.line())
            assert not check.missed
        # the two driven levels lie far apart, so a swapped edge misses
        delays = {check.table: check.second for check in checks}
        assert abs(delays["cell_rise"] - delays["cell_fall"]) > 0.2 * delays["cell_fall"]


def test_swapped_enable_and_disable_tables_miss(ebufn, build):
    plan, folder = ebufn
    filled(plan, folder, swap=True)
    checks = disable.check_corner(folder / "liberty" / f"{CORNER}.lib", folder / "netlists" / CORNER, CORNER,
                                  build / "disable_swapped")
    assert all(check.missed for check in checks if check.table.startswith("cell_"))


def test_gate_without_a_library_cannot_run(tmp_path):
    assert disable.main(["--out", str(tmp_path), "--build", str(tmp_path / "build")]) == 2
    assert "could not run" in (tmp_path / "disable" / f"{CORNER}.md").read_text()


def test_gate_on_a_garbled_library_cannot_run(tmp_path):
    (tmp_path / "liberty").mkdir()
    for name in CORNERS:
        (tmp_path / "liberty" / f"{name}.lib").write_text("library (x) { cell (y) { pin (Z) {\n")
    assert disable.main(["--out", str(tmp_path), "--build", str(tmp_path / "build")]) == 2


@pytest.mark.parametrize("written, missed", [(100e-12 * 1.049, False), (100e-12 * 1.051, True),
                                             (100e-12 * 0.951, False), (100e-12 * 0.949, True),
                                             (20e-12 + 1.99e-12, False), (20e-12 + 2.01e-12, True),
                                             (20e-12 - 1.99e-12, False), (20e-12 - 2.01e-12, True)])
def test_gate_bound_just_past_its_limits(written, missed):
    second = 100e-12 if written > 50e-12 else 20e-12
    check = disable.Check(CORNER, CELL, "TE_B", "Z", "cell_rise", 0, 0, written, second)
    assert check.missed == missed


def test_z_that_never_releases_fails_with_the_point_named(ebufn, monkeypatch):
    plan, _ = ebufn
    monkeypatch.setattr(tasks, "EXTENSIONS", 0)
    monkeypatch.setattr(tasks, "REACH", 1e-9)
    monkeypatch.setattr(tristate, "CODE", tristate.CODE + " never")
    arc = next(arc for arc in plan.arcs if arc.kind == "three_state_disable")
    with pytest.raises(MeasurementError, match=r"at slew 329\.4 ps, load 134\.1 fF.*did not fall within"):
        measured(plan, kit.corner(CORNER), arc, [(0.3294e-9, 134.099e-15)])


def test_z_that_never_settles_when_enabled_fails_with_the_point_named(ebufn, monkeypatch):
    plan, _ = ebufn
    monkeypatch.setattr(tasks, "EXTENSIONS", 0)
    monkeypatch.setattr(tristate, "CODE", tristate.CODE + " short")
    arc = next(arc for arc in plan.arcs if arc.kind == "three_state_enable")
    characteriser = flow.Characteriser(None, [kit.corner(CORNER)], "unused")
    spec = characteriser.specs(plan, arc, kit.corner(CORNER), {}, [(18.6e-12, 604.499e-15)])
    spec["window"] = 0.1e-9
    with pytest.raises(MeasurementError, match=r"at slew 18\.6 ps, load 604\.5 fF.*did not come within 2%"):
        tristate.enable_points(spec)


def enable_runner(plan, corner_name, slew, load, **options):
    arc = next(arc for arc in plan.arcs if arc.kind == "three_state_enable")
    corner = kit.corner(corner_name)
    return tristate.Enable(flow.Characteriser(None, [corner], "unused").specs(plan, arc, corner, {}, [(slew, load)]),
                           **options)


def test_enable_starts_after_a_disable_edge(ebufn):
    plan, _ = ebufn
    runner = enable_runner(plan, CORNER, 18.6e-12, 5.4993e-15)
    release = runner.times["release"]
    edges = runner.simulate(runner.spec["points"][0], ["v(xdut.net2)", "v(xdut.net4)"])
    for (waves, (start, _, _)), level in zip(edges, (1, 0)):
        time, z = waves["time"], waves["v(Z)"]
        assert start - release == pytest.approx(1e-9)
        assert abs(z[0] - 1.2 * (1 - level)) < 0.002
        assert abs(np.interp(release, time, z) - 1.2 * (1 - level)) < 0.0024
        assert abs(z[-1] - 1.2 * level) < 0.024

    # the node between XP2 and XP3 lies at 0.205 V at the operating point of the disabled driver, and about 0.4 V
    # where the discharge through XP3 stops after a disable
    (rising, (start, _, _)), _ = edges
    assert 0.3 < np.interp(start, rising["time"], rising["v(xdut.net2)"]) < 0.5


@pytest.mark.parametrize("gap", [1e-9 * (1 - 1e-6), 0.5e-9])
def test_a_pull_released_under_1_ns_before_the_enable_is_refused(ebufn, gap):
    plan, _ = ebufn
    with pytest.raises(MeasurementError, match="less than 1 ns"):
        tristate.sequence(gap)
    with pytest.raises(MeasurementError, match="less than 1 ns"):
        enable_runner(plan, CORNER, 18.6e-12, 5.4993e-15, gap=gap)


def test_a_pull_released_1_ns_before_the_enable_is_taken():
    times = tristate.sequence(1e-9)
    assert times["enable"] - times["release"] == pytest.approx(1e-9)
    assert times["disable"] < times["data"] < times["release"] < times["enable"]


# Z into 1 fF drifts 3.0% of the swing from its rail between the release and the enabling edge at typ_1p20V_25C
@pytest.mark.parametrize("first, fails", [(0.028, True), (0.032, False)])
def test_z_start_against_the_first_slew_threshold(ebufn, first, fails):
    plan, _ = ebufn
    runner = enable_runner(plan, CORNER, 18.6e-12, 1e-15)
    runner.thresholds = [0.5, first, 1 - first]
    if fails:
        with pytest.raises(MeasurementError, match="when the enable starts"):
            runner.simulate(runner.spec["points"][0])
    else:
        runner.simulate(runner.spec["points"][0])


def test_z_short_of_its_pulled_rail_at_the_release_fails_and_caches_nothing(ebufn, monkeypatch):
    plan, _ = ebufn
    monkeypatch.setattr(tristate, "PULL", 1e6)
    arc = next(arc for arc in plan.arcs if arc.kind == "three_state_enable")
    corner = kit.corner(CORNER)
    spec = flow.Characteriser(None, [corner], "unused").specs(plan, arc, corner, {}, [(18.6e-12, 5.4993e-15)])
    key = tristate.Enable(spec).key(spec["points"][0], "enable")
    with pytest.raises(MeasurementError, match=r"at slew 18\.6 ps, load 5\.499 fF.*at the release of the pull"):
        tristate.enable_points(spec)
    assert engine_cache().get(key) is None


def engine_cache():
    from icwear.spice.engine import engine
    return engine().cache


# second simulation of the enable: the same sequence in a deck of its own, gear at a 1 ps step, ngspice in batch
# mode and its own measure statements

SECOND_DECK = """* enable of sg13g2_ebufn_2 after a disable edge, gear at 1 ps
{models}
.include "{netlist}"
.temp {temp}
.option method=gear reltol=1e-4
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vte_b TE_B 0 pwl(0 0 10p 0 60p {vdd} {enable} {vdd} {enabled} 0)
Va_rise A_RISE 0 pwl(0 0 410p 0 460p {vdd})
Va_fall A_FALL 0 pwl(0 {vdd} 410p {vdd} 460p 0)
Vpull PULL 0 pwl(0 10m 790p 10m 810p 0)
Xrise Z_RISE A_RISE TE_B VDD VSS sg13g2_ebufn_2
Xfall Z_FALL A_FALL TE_B VDD VSS sg13g2_ebufn_2
Crise Z_RISE 0 {load}
Cfall Z_FALL 0 {load}
Rkeep_rise Z_RISE 0 10meg
Rkeep_fall Z_FALL VDD 10meg
Bpull_rise Z_RISE 0 i=v(PULL)*v(Z_RISE)
Bpull_fall Z_FALL 0 i=v(PULL)*(v(Z_FALL)-v(VDD))
.tran 1p {stop} 0 1p
.meas tran cell_rise trig v(te_b) val={half} fall=1 targ v(z_rise) val={half} rise=1
.meas tran cell_fall trig v(te_b) val={half} fall=1 targ v(z_fall) val={half} fall=1
.meas tran rise_transition trig v(z_rise) val={low} rise=1 td=1.8n targ v(z_rise) val={high} rise=1 td=1.8n
.meas tran fall_transition trig v(z_fall) val={high} fall=1 td=1.8n targ v(z_fall) val={low} fall=1 td=1.8n
.end
"""


@pytest.mark.parametrize("corner_name, slew, load", [("fast_1p32V_m40C", 1.419e-9, 16.57e-15),
                                                     (CORNER, 18.6e-12, 5.4993e-15)])
def test_enable_against_a_second_simulation(ebufn, tmp_path, corner_name, slew, load):
    plan, folder = ebufn
    if corner_name != CORNER:
        plan, = prepared([CELL], load_profile("eol.toml"), corner_name, tmp_path / "plan")
    corner = kit.corner(corner_name)
    runner = enable_runner(plan, corner_name, slew, load)
    found, = tristate.enable_points(runner.spec)

    vdd, ramp = corner.vdd, slew / 0.6
    text = SECOND_DECK.format(models="\n".join(corner.model_lines()), netlist=kit.spice_netlist(), temp=corner.temp,
                              vdd=vdd, enable="1.81n", enabled=f"{1.81e-9 + ramp:.6g}", load=f"{load:.6g}",
                              stop=f"{1.81e-9 + ramp + 3e-9:.6g}", half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd)
    second = batch.run(tmp_path / "second", text)
    for table, value in found.items():
        print(table, value, second[table])
        assert abs(value - second[table]) <= max(0.005 * abs(second[table]), 0.2e-12), table


# capacitance of Z with the driver off: a kit inverter into eight disabled pins against eight written capacitors

FANOUT = 8
DRIVER_RAMP = 100e-12


def driver_deck(corner, inverter, ebufn_netlist, load, a_level):
    vdd, start = corner.vdd, 10e-12
    second = start + DRIVER_RAMP + 3e-9
    lines = [f"* kit sg13g2_inv_1 into {load}", f".lib {kit.models()}/cornerMOSlv.lib mos_{corner.process}",
             f'.include "{inverter}"', f'.include "{ebufn_netlist}"', f".temp {corner.temp}",
             ".option klu method=gear reltol=1e-4", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"Vin IN 0 pwl(0 0 {start} 0 {start + DRIVER_RAMP} {vdd} {second} {vdd} {second + DRIVER_RAMP} 0)",
             "Xdriver D IN VDD VSS sg13g2_inv_1"]
    if load == "pins":
        lines += [f"Va A 0 {a_level * vdd}", f"Vte TE_B 0 {vdd}"]
        lines += [f"Xload{copy} D A TE_B VDD VSS {CELL}" for copy in range(FANOUT)]
    else:
        lines.append(f"Cpins D 0 {FANOUT * load:.9g}")
    half = vdd / 2
    lines += [".control", f"tran 1p {second + DRIVER_RAMP + 4e-9:.6g} 0 1p",
              f"meas tran fall_delay TRIG v(in) VAL={half} RISE=1 TARG v(d) VAL={half} FALL=1",
              f"meas tran rise_delay TRIG v(in) VAL={half} FALL=1 TARG v(d) VAL={half} RISE=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def capacitance(tmp_path_factory, engine):
    folder = tmp_path_factory.mktemp("off")
    plans = prepared(["sg13g2_inv_1", CELL], load_profile("eol.toml"), CORNER, folder)
    flow.Characteriser(flow_executor(), [kit.corner(name) for name in CORNERS], folder).capacitance(plans[1:])
    return {plan.name: plan for plan in plans}, folder


def flow_executor():
    from icwear.spice.engine import InProcess
    return InProcess()


@pytest.mark.parametrize("corner_name", CORNERS)
def test_driver_into_disabled_z_against_written_capacitance(capacitance, corner_name):
    plans, folder = capacitance
    corner = kit.corner(corner_name)
    written = plans[CELL].capacitance[corner_name]["Z"]
    inverter, netlist = plans["sg13g2_inv_1"].netlists[CORNER], plans[CELL].netlists[corner_name]
    place = folder / f"driver_{corner_name}"
    real = [batch.run(place / f"pins_{level}", driver_deck(corner, inverter, netlist, "pins", level))
            for level in (0, 1)]
    for edge in ("rise", "fall"):
        delay = max(found[f"{edge}_delay"] for found in real)
        model = batch.run(place / edge, driver_deck(corner, inverter, netlist, written[edge], 0))[f"{edge}_delay"]
        doubled = batch.run(place / f"{edge}_doubled", driver_deck(corner, inverter, netlist, 2 * written[edge],
                                                                     0))[f"{edge}_delay"]
        print(f"{corner_name} Z {edge}: {written[edge] * 1e15:.4f} fF, delay {delay * 1e12:.2f} ps into disabled "
              f"pins, {model * 1e12:.2f} ps into capacitors ({model / delay - 1:+.2%}), {doubled * 1e12:.2f} ps into "
              "twice the value")
        assert abs(model - delay) <= max(0.05 * delay, 2e-12), (edge, delay, model)
        assert abs(doubled - delay) > max(0.05 * delay, 2e-12), "a factor of 2 would pass"


def test_written_z_capacitance_is_the_mean_with_three_state(capacitance, tmp_path):
    plans, _ = capacitance
    plan = plans[CELL]
    for arc in plan.arcs:
        arc.slews, arc.loads = SLEWS, LOADS
        arc.groups[0].values[CORNER] = dict.fromkeys(("cell_rise", "cell_fall", "rise_transition",
                                                      "fall_transition"), np.full((3, 3), 50e-12))
    path = write_library(tmp_path / "e.lib", read_header(CORNER), [liberty_cell(plan, CORNER)], "x")
    pin = parse_liberty(path.read_text()).get_group("cell").get_group("pin", "Z")
    found = plan.capacitance[CORNER]["Z"]
    assert str(pin["three_state"]).strip('"') == "TE_B"
    assert pin["rise_capacitance"] == pytest.approx(found["rise"] * 1e12, rel=1e-5)
    assert pin["fall_capacitance"] == pytest.approx(found["fall"] * 1e12, rel=1e-5)
    assert pin["capacitance"] == pytest.approx((found["rise"] + found["fall"]) / 2 * 1e12, rel=1e-5)
    types = [str(group["timing_type"]) for group in pin.get_groups("timing")]
    assert types == ["combinational", "three_state_disable", "three_state_enable"]


@pytest.mark.parametrize("slew", [1.263e-9, 2.5074e-9])
def test_disable_at_slow_inputs_agrees_with_a_fine_step(ebufn, monkeypatch, slew):
    plan, _ = ebufn
    corner = kit.corner(CORNER)
    arc = next(arc for arc in plan.arcs if arc.kind == "three_state_disable")
    found, = measured(plan, corner, arc, [(slew, 137e-15)])
    monkeypatch.setattr(tristate.Disable, "step", lambda self, ramp, output_ramp: 1e-12)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " fine")
    reference, = measured(plan, corner, arc, [(slew, 137e-15)])
    for table, value in reference.items():
        assert found[table] == pytest.approx(value, rel=0.003, abs=0.1e-12), table


def test_enable_agrees_with_gear_at_a_fine_step(ebufn, monkeypatch):
    plan, _ = ebufn
    corner = kit.corner(CORNER)
    arc = next(arc for arc in plan.arcs if arc.kind == "three_state_enable")
    found, = measured(plan, corner, arc, [(18.6e-12, 604.499e-15)])
    monkeypatch.setattr(flow, "TIMING_OPTIONS", flow.OPTIONS)
    monkeypatch.setattr(tristate.Enable, "step",
                        lambda self, ramp, output_ramp: min(5e-12, (output_ramp if output_ramp > 0 else ramp) / 200))
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " gear")
    reference, = measured(plan, corner, arc, [(18.6e-12, 604.499e-15)])
    for table, value in reference.items():
        assert found[table] == pytest.approx(value, rel=0.003, abs=0.1e-12), table


class Recorder:
    """Stands in for the workers: keeps each deck and answers every point with 3 fF."""

    def __init__(self):
        self.decks = {}

    def submit(self, function, task, spec):
        from concurrent.futures import Future
        self.decks[spec["deck"]["name"]] = spec["deck"]["text"]
        future = Future()
        future.set_result({"values": [{"rise": 3e-15, "fall": 3e-15}] * len(spec["points"]), "simulated": 0,
                           "cached": 0, "transients": 0, "cpu": 0.0})
        return future


def test_charge_and_disable_decks_keep_gear(tmp_path):
    plan = flow.plan_cell(CELL, CORNER)
    corner = kit.corner(CORNER)
    plan.netlists[CORNER] = tmp_path / f"{CELL}.sp"
    recorder = Recorder()
    flow.Characteriser(recorder, [corner], tmp_path).capacitance([plan])
    for arc in plan.arcs:
        recorder.decks[arc.name] = flow.Characteriser(recorder, [corner], tmp_path).arc_deck(plan, arc, corner)["text"]
    gear = {name for name, text in recorder.decks.items() if "method=gear" in text}
    assert gear == {f"{CELL}_{pin}_capacitance_{CORNER}" for pin in ("A", "TE_B")} | {
        f"{CELL}_Z_off_capacitance_{CORNER}", f"{CELL}/TE_B->Z three_state_disable"}
    assert len(recorder.decks) == 6


def test_batch_runs_keep_one_thread(tmp_path):
    kit.batch_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert lines[:-1] == kit.spiceinit().read_text().splitlines()


# libraries without a three-state cell

def inverter_library(path, three_state=None):
    """An inverter on invented tables, with its output three-state when asked."""
    slews, loads = np.array([0.02, 0.2]) * 1e-9, np.array([0.002, 0.2]) * 1e-12
    tables = {name: (np.arange(4).reshape(2, 2) + 10 + number) * 1e-11 for number, name in enumerate(TABLES)}
    pins = [Pin("Y", "output", function="!A", three_state=three_state, capacitance=2e-15, max_capacitance=0.3e-12),
            Pin("A", "input", capacitance=3e-15)]
    cell = Cell("sg13g2_inv_1", 5.4432, "inv", pins, [TimingGroup("A", "Y", "negative_unate", slews=slews,
                                                                   loads=loads, tables=tables)])
    for corner in ("typ_1p20V_25C", "eol_typ_1p20V_25C"):
        write_library(path / "liberty" / f"{corner}.lib", read_header("typ_1p20V_25C"), [cell], f"icwear_{corner}")


def test_a_library_without_three_state_cells_is_not_judged(tmp_path, capsys):
    inverter_library(tmp_path)
    assert disable.main(["--out", str(tmp_path), "--build", str(tmp_path / "build")]) == 0
    assert "not run, because neither library holds a three-state cell" in capsys.readouterr().out
    assert "nothing was judged" in (tmp_path / "disable" / "typ_1p20V_25C.md").read_text()


def test_a_three_state_output_without_a_disable_group_fails(tmp_path, capsys):
    inverter_library(tmp_path, three_state="A")
    assert disable.main(["--out", str(tmp_path), "--build", str(tmp_path / "build")]) == 2
    assert "no three_state_disable group" in capsys.readouterr().err
