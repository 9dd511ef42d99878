import numpy as np
import pytest
from liberty.parser import parse_liberty

import batch
from conftest import load_profile
from helpers import prepared
from icwear import kit
from icwear.age import liberty_cell
from icwear.characterise.flow import Characteriser, plan_cell
from icwear.liberty import read_header, write_library
from icwear.spice.engine import InProcess

CORNERS = ("typ_1p20V_25C", "eol_typ_1p20V_25C")
DRIVER_RAMP = 100e-12
FANOUT = 8

# pin under test, the other inputs at levels that let it switch the output, and the port order of the cell
LOADS = {
    ("sg13g2_nor2b_1", "A"): ({"B_N": 1}, ["Y", "A", "B_N"]),
    ("sg13g2_nor2b_1", "B_N"): ({"A": 0}, ["Y", "A", "B_N"]),
    ("sg13g2_buf_8", "A"): ({}, ["X", "A"]),
    ("sg13g2_a221oi_1", "C1"): ({"A1": 0, "A2": 0, "B1": 0, "B2": 0}, ["Y", "A1", "A2", "B1", "B2", "C1"]),
}


@pytest.fixture(scope="module")
def cells(tmp_path_factory, engine):
    folder = tmp_path_factory.mktemp("capacitance")
    plans = prepared(["sg13g2_inv_1", "sg13g2_nor2b_1", "sg13g2_buf_8", "sg13g2_a221oi_1"], load_profile("eol.toml"),
                     "typ_1p20V_25C", folder)
    Characteriser(InProcess(), [kit.corner(name) for name in CORNERS], folder).capacitance(plans[1:])
    return {plan.name: plan for plan in plans}, folder


def driver_deck(corner, plans, cell, pin, load, ramp=DRIVER_RAMP, receiver="64.8f"):
    vdd, start = corner.vdd, 10e-12
    second = start + ramp + 3e-9
    side, ports = LOADS[(cell, pin)]
    lines = [f"* kit sg13g2_inv_1 into {load}", f".lib {kit.models()}/cornerMOSlv.lib mos_{corner.process}",
             f'.include "{plans["sg13g2_inv_1"].netlists["typ_1p20V_25C"]}"',
             f'.include "{plans[cell].netlists[corner.name]}"',
             f".temp {corner.temp}", ".option klu method=gear reltol=1e-4",
             f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"Vin IN 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {second} {vdd} {second + ramp} 0)",
             "Xdriver D IN VDD VSS sg13g2_inv_1"]
    if load == "pins":
        lines += [f"V{name} SIDE_{name} 0 {level * vdd}" for name, level in side.items()]
        for copy in range(FANOUT):
            nets = ["D" if port == pin else f"SIDE_{port}" if port in side else f"OUT{copy}" for port in ports]
            lines += [f"Xload{copy} {' '.join(nets)} VDD VSS {cell}", f"Cout{copy} OUT{copy} 0 {receiver}"]
    else:
        lines.append(f"Cpins D 0 {FANOUT * load:.9g}")
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines += [".control", f"tran 1p {second + ramp + 4e-9:.6g} 0 1p",
              f"meas tran fall_delay TRIG v(in) VAL={half} RISE=1 TARG v(d) VAL={half} FALL=1",
              f"meas tran rise_delay TRIG v(in) VAL={half} FALL=1 TARG v(d) VAL={half} RISE=1",
              f"meas tran fall_slew TRIG v(d) VAL={high} FALL=1 TARG v(d) VAL={low} FALL=1",
              f"meas tran rise_slew TRIG v(d) VAL={low} RISE=1 TARG v(d) VAL={high} RISE=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the driver's falling output is a falling input of the loads, so it sees fall_capacitance
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("cell, pin", list(LOADS))
def test_driver_into_pins_against_written_capacitance(cells, corner_name, cell, pin):
    plans, folder = cells
    corner = kit.corner(corner_name)
    written = plans[cell].capacitance[corner_name][pin]
    place = folder / f"driver_{corner_name}_{cell}_{pin}"
    real = batch.run(place / "pins", driver_deck(corner, plans, cell, pin, "pins"))
    for edge in ("rise", "fall"):
        ideal = batch.run(place / edge, driver_deck(corner, plans, cell, pin, written[edge]))
        delay, model = real[f"{edge}_delay"], ideal[f"{edge}_delay"]
        slew = ideal[f"{edge}_slew"] / real[f"{edge}_slew"] - 1
        print(f"{corner_name} {cell} {pin} {edge}: {written[edge] * 1e15:.4f} fF, delay {delay * 1e12:.2f} ps into "
              f"pins, {model * 1e12:.2f} ps into capacitors, slew {slew:+.2%}")
        assert abs(model - delay) <= max(0.05 * delay, 2e-12), (edge, delay, model)


# the corners of the kit grid: driver input slew 18.6 ps and 2.507 ns, receiver output into 1 fF and 300 fF
GRID_CORNERS = [(18.6e-12, "1f"), (18.6e-12, "300f"), (2.5074e-9, "1f"), (2.5074e-9, "300f")]

# one value per edge cannot follow the Miller charge that a fast driver meets on a heavily loaded receiver, or a
# slow one on a lightly loaded receiver; these cases miss and stand on signoff/pending as
# test:pin_capacitance_grid_corners
MISSES = {("sg13g2_nor2b_1", "A", 18.6e-12, "300f"), ("sg13g2_nor2b_1", "A", 2.5074e-9, "1f")}


def grid_cases():
    for cell, pin in [("sg13g2_nor2b_1", "A"), ("sg13g2_nor2b_1", "B_N")]:
        for slew, receiver in GRID_CORNERS:
            marks = []
            if (cell, pin, slew, receiver) in MISSES:
                marks = [pytest.mark.xfail(strict=True, reason="listed miss, test:pin_capacitance_grid_corners")]
            yield pytest.param(cell, pin, slew, receiver, marks=marks)


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("cell, pin, slew, receiver", list(grid_cases()))
def test_driver_at_the_grid_corners(cells, corner_name, cell, pin, slew, receiver):
    plans, folder = cells
    corner = kit.corner(corner_name)
    written = plans[cell].capacitance[corner_name][pin]
    place = folder / f"corner_{corner_name}_{cell}_{pin}_{slew:.3g}_{receiver}"
    ramp = slew / 0.6
    real = batch.run(place / "pins", driver_deck(corner, plans, cell, pin, "pins", ramp, receiver))
    errors = {}
    for edge in ("rise", "fall"):
        ideal = batch.run(place / edge, driver_deck(corner, plans, cell, pin, written[edge], ramp, receiver))
        delay, model = real[f"{edge}_delay"], ideal[f"{edge}_delay"]
        errors[edge] = (model - delay) / delay
        print(f"{corner_name} {cell} {pin} slew {slew * 1e12:.1f} ps receiver {receiver} {edge}: delay "
              f"{delay * 1e12:.2f} ps into pins, {model * 1e12:.2f} ps into capacitors ({errors[edge]:+.2%})")
    assert all(abs(error) <= max(0.05, 2e-12 / real[f"{edge}_delay"]) for edge, error in errors.items()), errors


def test_capacitance_against_a_second_run(cells):
    plans, folder = cells
    nor2b = plans["sg13g2_nor2b_1"]
    corner = kit.corner("typ_1p20V_25C")
    slew, load = 0.3294e-9, 64.8e-15
    ramp, start = slew / 0.6, 10e-12
    second = start + ramp + 3e-9
    found = {"rise": [], "fall": []}
    for level in (0, 1):
        text = f"""* input charge of sg13g2_nor2b_1 A, B_N at {level}
.lib {kit.models()}/cornerMOSlv.lib mos_{corner.process}
.include "{nor2b.netlists[corner.name]}"
.temp {corner.temp}
.option klu method=gear reltol=1e-4
Xdut Y A B_N VDD VSS sg13g2_nor2b_1
Vvdd VDD 0 {corner.vdd}
Vvss VSS 0 0
Vb B_N 0 {level * corner.vdd}
Va A 0 pwl(0 0 {start} 0 {start + ramp} {corner.vdd} {second} {corner.vdd} {second + ramp} 0)
Cl Y 0 {load}
.control
tran 0.2p 7n 0 0.2p
meas tran rise_charge INTEG i(va) FROM={start} TO={start + ramp / 2}
meas tran fall_charge INTEG i(va) FROM={second} TO={second + ramp / 2}
.endc
.end
"""
        values = batch.run(folder / f"second_{level}", text)
        found["rise"].append(-values["rise_charge"] / (corner.vdd / 2))
        found["fall"].append(values["fall_charge"] / (corner.vdd / 2))
    written = nor2b.capacitance[corner.name]["A"]
    for edge in ("rise", "fall"):
        assert written[edge] == pytest.approx(max(found[edge]), rel=0.005), edge
    # rise and fall lie more than the tolerance apart, so a swap fails above
    assert abs(written["rise"] / written["fall"] - 1) > 0.02


def test_written_rise_and_fall_are_not_swapped(tmp_path):
    plan = plan_cell("sg13g2_inv_1", "typ_1p20V_25C")
    arc, = plan.arcs
    table = np.full((len(arc.slews), len(arc.loads)), 50e-12)
    arc.groups[0].values["typ"] = {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    plan.capacitance["typ"] = {"A": {"rise": 2.7e-15, "fall": 2.5e-15}}
    path = write_library(tmp_path / "inv.lib", read_header("typ_1p20V_25C"), [liberty_cell(plan, "typ")], "x")
    pin = parse_liberty(path.read_text()).get_group("cell").get_group("pin", "A")
    assert pin["rise_capacitance"] == pytest.approx(0.0027)
    assert pin["fall_capacitance"] == pytest.approx(0.0025)
    assert pin["capacitance"] == pytest.approx(0.0026)


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nor2b_1", "sg13g2_buf_8"])
def test_kit_capacitance_is_the_mean_of_rise_and_fall(cell):
    from icwear.liberty import read_cell
    for name, pin in read_cell("typ_1p20V_25C", cell)["pins"].items():
        if pin["direction"] == "input":
            assert pin["capacitance"] == pytest.approx((pin["rise_capacitance"] + pin["fall_capacitance"]) / 2,
                                                       rel=1e-5), name
