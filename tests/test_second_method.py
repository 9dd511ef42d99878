import numpy as np
import pytest

import batch
from conftest import load_profile
from helpers import prepared
from icwear import derate, kit
from icwear.characterise import tasks
from icwear.characterise.flow import Characteriser

SLEWS, LOADS = [96.6e-12, 174e-12], [23.4e-15, 39e-15, 51e-15]
ROW, COLUMN = 1, 0


def direct(folder, netlist_path, corner, slew, load):
    ramp = slew / 0.6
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
Cl Y 0 {load}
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


# the entry off the diagonal of a 2x3 table lands on another point if the CSV is transposed
def test_derate_at_a_grid_point_against_direct_runs(nor2b):
    plan, folder = nor2b
    arc = next(arc for arc in plan.arcs if arc.related == "A")
    arc.slews, arc.loads = np.array(SLEWS), np.array(LOADS)
    corners = [kit.corner("typ_1p20V_25C"), kit.corner("eol_typ_1p20V_25C")]
    characteriser = Characteriser(None, corners, folder)
    shape = (len(SLEWS), len(LOADS))
    for corner in corners:
        points = [(s, l) for s in arc.slews for l in arc.loads]
        found = tasks.arc_points(characteriser.specs(plan, arc, corner, arc.states[0], points))
        arc.groups[0].values[corner.name] = {table: np.array([value[table] for value in found]).reshape(shape)
                                   for table in found[0]}
    plan.arcs = [arc]
    path = folder / "derate.csv"
    derate.write(path, [plan], "typ_1p20V_25C", "eol_typ_1p20V_25C")
    read = derate.read(path)

    slew, load = SLEWS[ROW], LOADS[COLUMN]
    fresh = direct(folder / "fresh", plan.netlists["typ_1p20V_25C"], corners[0], slew, load)
    aged = direct(folder / "aged", plan.netlists["eol_typ_1p20V_25C"], corners[1], slew, load)
    for table in ("cell_rise", "cell_fall"):
        slews, loads, ratio, difference = read[("sg13g2_nor2b_1", "A", "Y", "combinational", "", table)]
        assert ratio.shape == shape
        assert ratio[ROW, COLUMN] == pytest.approx(aged[table] / fresh[table], rel=0.005), table
        assert difference[ROW, COLUMN] == pytest.approx(aged[table] - fresh[table], abs=0.3e-12), table
    assert read[("sg13g2_nor2b_1", "A", "Y", "combinational", "", "cell_rise")][2][ROW, COLUMN] > 1.02


def test_ratio_is_undefined_just_below_the_floor():
    found = derate.ratios([[2e-12, 1.999e-12]], [[3e-12, 3e-12]])
    assert found[0, 0] == pytest.approx(1.5)
    assert np.isnan(found[0, 1])


@pytest.mark.parametrize("aged, defined", [(20.01e-12, False), (19.99e-12, True), (-0.01e-12, False),
                                           (0.01e-12, True)])
def test_ratio_is_undefined_just_past_a_doubling_or_a_sign_change(aged, defined):
    found = derate.ratios([[10e-12]], [[aged]])
    assert np.isfinite(found[0, 0]) == defined
