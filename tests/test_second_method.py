import numpy as np
import pytest

import batch
from conftest import load_profile
from helpers import prepared
from icwear import derate, kit
from icwear.characterise import tasks
from icwear.characterise.flow import Characteriser
from icwear.spice.engine import InProcess

SLEW, LOAD = 96.6e-12, 23.4e-15


def direct(folder, netlist_path, corner):
    ramp = SLEW / 0.6
    second = 2e-9
    text = f"""* direct delay of sg13g2_nor2b_1 A to Y
.lib {kit.models()}/cornerMOSlv.lib mos_{corner.process}
.include "{netlist_path}"
.temp {corner.temp}
.option klu method=gear reltol=1e-4
Xdut Y A B_N VDD VSS sg13g2_nor2b_1
Vvdd VDD 0 {corner.vdd}
Vvss VSS 0 0
Vb B_N 0 {corner.vdd}
Va A 0 pwl(0 0 10p 0 {10e-12 + ramp} {corner.vdd} {second} {corner.vdd} {second + ramp} 0)
Cl Y 0 {LOAD}
.control
tran 1p 4n 0 1p
meas tran fall_delay TRIG v(a) VAL={corner.vdd / 2} RISE=1 TARG v(y) VAL={corner.vdd / 2} FALL=1
meas tran rise_delay TRIG v(a) VAL={corner.vdd / 2} FALL=1 TARG v(y) VAL={corner.vdd / 2} RISE=1
.endc
.end
"""
    found = batch.run(folder, text)
    return {"cell_fall": found["fall_delay"], "cell_rise": found["rise_delay"]}


@pytest.fixture(scope="module")
def nor2b(tmp_path_factory, engine):
    folder = tmp_path_factory.mktemp("nor2b")
    plan, = prepared(["sg13g2_nor2b_1"], load_profile("eol.toml"), "typ_1p20V_25C", folder)
    return plan, folder


def test_derate_at_a_grid_point_against_direct_runs(nor2b):
    plan, folder = nor2b
    arc = next(arc for arc in plan.arcs if arc.related == "A")
    arc.slews, arc.loads = np.array([SLEW, 174e-12]), np.array([LOAD, 39e-15])
    corners = [kit.corner("typ_1p20V_25C"), kit.corner("eol_typ_1p20V_25C")]
    characteriser = Characteriser(None, corners, folder)
    for corner in corners:
        points = [(s, l) for s in arc.slews for l in arc.loads]
        found = tasks.arc_points(characteriser.specs(plan, arc, corner, arc.states[0], points))
        arc.values[corner.name] = {table: np.array([value[table] for value in found]).reshape(2, 2)
                                   for table in found[0]}
    plan.arcs = [arc]
    rows = {row["table"]: row for row in derate.rows([plan], "typ_1p20V_25C", "eol_typ_1p20V_25C")}

    fresh = direct(folder / "fresh", plan.netlists["typ_1p20V_25C"], corners[0])
    aged = direct(folder / "aged", plan.netlists["eol_typ_1p20V_25C"], corners[1])
    for table in ("cell_rise", "cell_fall"):
        ratio = float(rows[table]["ratio"].split()[0])
        difference = float(rows[table]["difference_ps"].split()[0]) * 1e-12
        assert ratio == pytest.approx(aged[table] / fresh[table], rel=0.005), table
        assert difference == pytest.approx(aged[table] - fresh[table], abs=0.3e-12), table
    assert float(rows["cell_rise"]["ratio"].split()[0]) > 1.02


def test_ratio_is_undefined_just_below_the_floor():
    found = derate.ratios([[2e-12, 1.999e-12]], [[3e-12, 3e-12]])
    assert found[0, 0] == pytest.approx(1.5)
    assert np.isnan(found[0, 1])


def test_pin_capacitance_against_an_ac_sweep(nor2b, engine):
    plan, folder = nor2b
    corner = kit.corner("typ_1p20V_25C")
    Characteriser(InProcess(), [corner], folder).capacitance([plan])
    charge = plan.capacitance[corner.name]["A"]

    levels = np.linspace(0, corner.vdd, 25)
    text = f"""* small-signal input capacitance of sg13g2_nor2b_1 A
.lib {kit.models()}/cornerMOSlv.lib mos_{corner.process}
.include "{plan.netlists[corner.name]}"
.temp {corner.temp}
Xdut Y A B_N VDD VSS sg13g2_nor2b_1
Vvdd VDD 0 {corner.vdd}
Vvss VSS 0 0
Vb B_N 0 {corner.vdd}
Va A 0 DC 0 AC 1
Cl Y 0 64.8f
.control
""" + "".join(f"""alter va dc = {level}
ac lin 1 1meg 1meg
let c{k} = -imag(i(va)) / (2 * pi * 1e6)
print c{k}
""" for k, level in enumerate(levels)) + ".endc\n.end\n"
    found = batch.run(folder / "ac", text)
    capacitance = np.array([found[f"c{k}"] for k in range(len(levels))])
    quasi_static = np.sum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(levels)) / corner.vdd

    # the charge method runs at the middle slew, so it is not quasi-static; 20% separates it from a factor of 2
    for edge in ("rise", "fall"):
        assert charge[edge] == pytest.approx(quasi_static, rel=0.2), (edge, charge[edge], quasi_static)

