import pytest

from conftest import load_profile
from helpers import prepared
from icwear import kit
from icwear.characterise import flow, tasks

# alpha-power law: t ~ C V / (VDD - |Vth|)^a, so a shift dV slows the pull-up by about a dV / (VDD - |Vth|)
ALPHA = 1.3
VTH = 0.415  # |Vth| of sg13_lv_pmos 1.12u/0.13u at typ, 25 degC, constant current 0.1 W/L uA


def point(plan, corner, arc):
    deck = flow.deck("arc.sp.j2", f"edge_{plan.name}_{corner.name}", corner, plan.subcircuit,
                     plan.netlists[corner.name], plan.inputs, plan.outputs)
    spec = {"deck": deck, "vdd": corner.vdd, "thresholds": [0.5, 0.2, 0.8], "related": arc.related, "pin": arc.pin,
            "sense": arc.groups[0].sense, "inputs": plan.inputs, "outputs": plan.outputs,
            "points": [{"slew": float(arc.slews[0]), "load": float(arc.loads[-1]), "state": arc.states[0],
                        "after": arc.ends[arc.groups[0].keys[0]]}]}
    return tasks.arc_points(spec)[0]


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nor2b_1"])
def test_only_the_rise_slows(cell, tmp_path, engine):
    profile = load_profile("eol.toml")
    plan, = prepared([cell], profile, "typ_1p20V_25C", tmp_path)
    arc = next(arc for arc in plan.arcs if arc.related == "A")
    fresh, aged = (point(plan, kit.corner(name), arc) for name in ("typ_1p20V_25C", "eol_typ_1p20V_25C"))

    pull_up = [device.name for device in plan.subcircuit.devices if device.gate in ("A", "B")
               and device.model == "sg13_lv_pmos"]
    shift = min(plan.stress.shift[name] for name in pull_up)
    estimate = ALPHA * shift / (1.2 - VTH)

    rise = aged["cell_rise"] / fresh["cell_rise"] - 1
    fall = aged["cell_fall"] / fresh["cell_fall"] - 1
    assert rise >= estimate / 2, f"rise changed {rise:.4f}, hand estimate {estimate:.4f}"
    assert abs(fall) < estimate / 5, f"fall changed {fall:.4f}, hand estimate {estimate:.4f}"
