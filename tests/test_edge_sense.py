import pytest

from conftest import load_profile
from helpers import prepared
from icwear import kit
from icwear.characterise import flow, tasks
from icwear.stress import stress

# alpha-power law: t ~ C V / (VDD - |Vth|)^a, so a shift dV slows the pull-up or pull-down by about
# a dV / (VDD - |Vth|)
ALPHA = 1.3
VDD = 1.2
# |Vth| at typ, 25 degC, constant current 0.1 W/L uA, of sg13_lv_pmos 1.12u/0.13u and sg13_lv_nmos 740n/130n
VTH = {"sg13_lv_pmos": 0.415, "sg13_lv_nmos": 0.416}

# (profile, mechanism applied alone) and the output edges that each slows
PROFILES = {
    "nbti": (("eol.toml", None), {"rise"}),
    "pbti": (("eol_pbti.toml", "pbti"), {"fall"}),
    "both": (("eol_pbti.toml", None), {"rise", "fall"}),
}
PULLS = {"rise": "sg13_lv_pmos", "fall": "sg13_lv_nmos"}


def point(plan, corner, arc):
    deck = flow.deck("arc.sp.j2", f"edge_{plan.name}_{corner.name}", corner, plan.subcircuit,
                     plan.netlists[corner.name], plan.inputs, plan.outputs)
    spec = {"deck": deck, "vdd": corner.vdd, "thresholds": [0.5, 0.2, 0.8], "related": arc.related, "pin": arc.pin,
            "sense": arc.groups[0].sense, "inputs": plan.inputs, "outputs": plan.outputs,
            "points": [{"slew": float(arc.slews[0]), "load": float(arc.loads[-1]), "state": arc.states[0],
                        "after": arc.ends[arc.groups[0].keys[0]]}]}
    return tasks.arc_points(spec)[0]


def estimate(plan, related, model, shifts):
    """The slow-down of the edge that the devices of model gated by related drive, from the least of their shifts."""
    devices = [device.name for device in plan.subcircuit.devices if device.gate == related and device.model == model]
    return ALPHA * min(shifts.get(name, 0.0) for name in devices) / (VDD - VTH[model])


@pytest.mark.parametrize("mechanism", sorted(PROFILES))
@pytest.mark.parametrize("cell, related", [("sg13g2_inv_1", "A"), ("sg13g2_nor2b_1", "A"), ("sg13g2_a221oi_1", "A1")])
def test_each_mechanism_slows_its_own_output_edge(cell, related, mechanism, tmp_path, engine):
    (name, alone), slowed = PROFILES[mechanism]
    profile = load_profile(name)
    plan, = prepared([cell], profile, "typ_1p20V_25C", tmp_path, alone)
    arc = next(arc for arc in plan.arcs if arc.related == related)
    fresh, aged = (point(plan, kit.corner(name), arc) for name in ("typ_1p20V_25C", "eol_typ_1p20V_25C"))

    # the full shift of each device type, whether or not the profile applies it here
    both = load_profile("eol_pbti.toml")
    probabilities = {pin: both.pin_probability(cell, pin) for pin in plan.inputs}
    full = stress(plan.subcircuit, plan.levels, probabilities, VDD, both).shift
    for edge, model in PULLS.items():
        change = aged[f"cell_{edge}"] / fresh[f"cell_{edge}"] - 1
        expected = estimate(plan, related, model, full)
        if edge in slowed:
            assert change >= expected / 2, f"{edge} changed {change:.4f}, hand estimate {expected:.4f}"
        else:
            assert abs(change) < expected / 5, f"{edge} changed {change:.4f}, a fifth of {expected:.4f} allowed"
