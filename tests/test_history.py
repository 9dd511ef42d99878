import pytest

import batch
from icwear import kit, netlist
from icwear.characterise import flow, tasks

CORNER = "typ_1p20V_25C"
STATE = {"A2": 1, "B1": 0, "B2": 0, "C1": 0}


def direct(folder, path, corner, slew, load):
    """A1 falls 3 ns after it rose, so that the PMOS stack holds the charge of a real edge; Y rises."""
    ramp, vdd = slew / 0.6, corner.vdd
    first, second = 10e-12, 10e-12 + ramp + 3e-9
    text = f"""* a221oi_1 A1 to Y after an earlier edge
.lib {kit.models()}/cornerMOSlv.lib mos_{corner.process}
.include "{path}"
.temp {corner.temp}
.option klu method=gear reltol=1e-4
Xdut Y A1 A2 B1 B2 C1 VDD VSS sg13g2_a221oi_1
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Va1 A1 0 pwl(0 0 {first} 0 {first + ramp} {vdd} {second} {vdd} {second + ramp} 0)
Va2 A2 0 {vdd}
Vb1 B1 0 0
Vb2 B2 0 0
Vc1 C1 0 0
Cl Y 0 {load}
.control
tran 0.05p {second + ramp + 2e-9} 0 0.05p
meas tran rise_delay TRIG v(a1) VAL={vdd / 2} FALL=1 TARG v(y) VAL={vdd / 2} RISE=1
.endc
.end
"""
    return batch.run(folder, text)["rise_delay"]


# each edge of a point starts from the DC operating point, where the inner nodes of the PMOS stack sit at the balance
# of their leakage; after a real falling edge of A1 they sit near the threshold, and the rise is faster; the kit's
# table agrees with the DC start (82.9 ps at 18.6 ps into 1 fF); listed as test:history_start_state
@pytest.mark.xfail(strict=True, reason="listed miss, test:history_start_state")
@pytest.mark.parametrize("slew", [18.6e-12, 329.4e-12])
def test_rise_after_an_earlier_edge_agrees_with_the_dc_start(tmp_path, engine, slew):
    corner = kit.corner(CORNER)
    plan = flow.plan_cell("sg13g2_a221oi_1", CORNER)
    path = tmp_path / "a221oi.sp"
    path.write_text(netlist.fresh(plan.subcircuit))
    plan.netlists[CORNER] = path
    arc = next(arc for arc in plan.arcs if arc.related == "A1")
    found, = tasks.arc_points(flow.Characteriser(None, [corner], tmp_path).specs(plan, arc, corner, STATE,
                                                                               [(slew, 1e-15)]))
    reference = direct(tmp_path / "direct", path, corner, slew, 1e-15)
    print(f"{slew * 1e12:.1f} ps: from DC {found['cell_rise'] * 1e12:.2f} ps, after an edge {reference * 1e12:.2f} ps")
    assert abs(found["cell_rise"] - reference) <= max(0.05 * reference, 2e-12)
