import math
from types import SimpleNamespace

import pytest

import batch
from conftest import load_profile
from icwear import age, kit, report

BASE = "typ_1p20V_25C"


# share arithmetic

@pytest.mark.parametrize("nbti, pbti", [(6e-12, 2e-12), (2e-12, 6e-12)])
def test_shares_follow_their_mechanism_in_both_orders(nbti, pbti):
    fresh = 100e-12
    found = report.mechanism_shares(fresh, fresh + nbti, fresh + pbti, fresh + 8.5e-12)
    assert found["nbti"] == pytest.approx(nbti, abs=1e-18) and found["pbti"] == pytest.approx(pbti, abs=1e-18)
    assert found["sum"] == pytest.approx(8e-12, abs=1e-18)
    assert found["nbti_share"] == pytest.approx(nbti / 8e-12, rel=1e-12)
    assert found["pbti_share"] == pytest.approx(pbti / 8e-12, rel=1e-12)
    assert found["both"] == pytest.approx(8.5e-12, abs=1e-18)
    assert found["both_over_sum"] == pytest.approx(8.5 / 8, rel=1e-12)


def test_a_mechanism_that_speeds_an_edge_takes_a_negative_share():
    found = report.mechanism_shares(100e-12, 110e-12, 99e-12, 109e-12)
    assert found["pbti"] == pytest.approx(-1e-12, abs=1e-18)
    assert found["nbti_share"] == pytest.approx(10 / 9, rel=1e-12)
    assert found["pbti_share"] == pytest.approx(-1 / 9, rel=1e-12)


def test_shares_of_a_zero_sum_are_undefined():
    found = report.mechanism_shares(1.0, 1.5, 0.5, 1.25)
    assert found["sum"] == 0 and all(math.isnan(found[name]) for name in ("nbti_share", "pbti_share", "both_over_sum"))
    assert report.share_row("rise", 1.0, found).endswith("| - | - | - |")


@pytest.mark.parametrize("values, name", [
    ((100e-12, None, 102e-12, 108e-12), "nbti"),
    ((100e-12, 106e-12, float("nan"), 108e-12), "pbti"),
    ((100e-12, 106e-12, 102e-12, "108 ps"), "both"),
    ((float("inf"), 106e-12, 102e-12, 108e-12), "fresh"),
])
def test_a_missing_or_garbled_delay_is_refused(values, name):
    with pytest.raises(ValueError, match=f"^{name} delay"):
        report.mechanism_shares(*values)


@pytest.mark.parametrize("rise, fall", [((6e-12, 2e-12), (1e-12, 5e-12)), ((1e-12, 5e-12), (6e-12, 2e-12))])
def test_share_rows_put_each_mechanism_in_its_column(rise, fall):
    fresh = {"rise": 300e-12, "fall": 200e-12}
    shares = report.Shares("sg13g2_inv_1/A->Y", "-", 329.4e-12, 64.8e-15, fresh,
                           {"rise": 300e-12 + rise[0], "fall": 200e-12 + fall[0]},
                           {"rise": 300e-12 + rise[1], "fall": 200e-12 + fall[1]},
                           {"rise": 300e-12 + sum(rise), "fall": 200e-12 + sum(fall)})
    lines = report.share_lines(shares)
    rows = {line.split(" | ")[0].strip("| "): line.strip("| ").split(" | ") for line in lines[-2:]}
    for edge, (nbti, pbti) in (("rise", rise), ("fall", fall)):
        _, fresh_ps, nbti_ps, pbti_ps, both_ps, sum_ps, nbti_share, pbti_share, both_over_sum = rows[edge]
        assert float(fresh_ps) == pytest.approx(fresh[edge] * 1e12, abs=1e-3)
        assert (float(nbti_ps), float(pbti_ps)) == pytest.approx((nbti * 1e12, pbti * 1e12), abs=1e-3)
        assert float(both_ps) == float(sum_ps) == pytest.approx((nbti + pbti) * 1e12, abs=1e-3)
        assert float(nbti_share) == pytest.approx(nbti / (nbti + pbti), abs=1e-3)
        assert float(pbti_share) == pytest.approx(pbti / (nbti + pbti), abs=1e-3)
        assert float(both_over_sum) == pytest.approx(1.0, abs=1e-3)


def test_the_share_arc_is_the_first_combinational_arc_in_its_first_full_state():
    group = SimpleNamespace(keys=["A=0", "A=1"])
    disable = SimpleNamespace(kind="three_state_disable", groups=[group], selected={"A=0"})
    first = SimpleNamespace(kind="combinational", groups=[group], selected={"A=1"})
    second = SimpleNamespace(kind="combinational", groups=[group], selected={"A=0", "A=1"})
    plans = [SimpleNamespace(arcs=[disable]), SimpleNamespace(arcs=[first, second])]
    assert age.share_arc(plans) == (plans[1], first, "A=1")
    with pytest.raises(age.AgeError, match="no cell of the run has a combinational arc"):
        age.share_arc(plans[:1])


# the share table of a run against direct runs of the ngspice program

def direct(folder, netlist_text, corner, slew, load):
    """cell_rise and cell_fall of sg13g2_inv_1 from a batch transient with its own meas."""
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / "dut.sp").write_text(netlist_text)
    ramp = slew / 0.6
    second = 2e-9
    text = f"""* direct delay of sg13g2_inv_1 A to Y
.lib {kit.models()}/cornerMOSlv.lib mos_{corner.process}
.include "dut.sp"
.temp {corner.temp}
.option klu method=gear reltol=1e-4
Xdut Y A VDD VSS sg13g2_inv_1
Vvdd VDD 0 {corner.vdd}
Vvss VSS 0 0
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
    return {"rise": found["rise_delay"], "fall": found["fall_delay"]}


def held_at_zero(text, prefix):
    """The aged netlist with the sources of one mechanism set to 0 V by hand."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            line = " ".join(words[:4] + ["0"])
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_share_table_of_a_run_against_direct_runs(tmp_path):
    profile = load_profile("eol_pbti.toml")
    out = tmp_path / "eol"
    plan, = age.run(["sg13g2_inv_1"], profile, BASE, out, tmp_path / "build", jobs=1)
    text = (out / "report" / f"{BASE}.md").read_text()
    rows = {line.split(" | ")[0].strip("| "): [float(word) for word in line.strip("| ").split(" | ")[1:6]]
            for line in text.split("## Mechanisms")[1].split("## Arcs")[0].splitlines()
            if line.startswith("| rise ") or line.startswith("| fall ")}
    assert sorted(rows) == ["fall", "rise"]

    slews, loads = plan.arcs[0].kit_index
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    assert f"{slew * 1e9:.6g} ns and {load * 1e12:.6g} pF" in text
    fresh_corner, aged_corner = kit.corner(BASE), kit.corner(f"eol_{BASE}")
    aged_text = (out / "netlists" / f"eol_{BASE}" / "sg13g2_inv_1.sp").read_text()
    assert "Vpbti_XN0 A_age_XN0 A DC -0.0" in aged_text and "Vnbti_XP0 A_age_XP0 A DC 0.0" in aged_text
    runs = {"fresh": direct(tmp_path / "fresh", (out / "netlists" / BASE / "sg13g2_inv_1.sp").read_text(),
                            fresh_corner, slew, load),
            "nbti": direct(tmp_path / "nbti", held_at_zero(aged_text, "Vpbti_"), aged_corner, slew, load),
            "pbti": direct(tmp_path / "pbti", held_at_zero(aged_text, "Vnbti_"), aged_corner, slew, load),
            "both": direct(tmp_path / "both", aged_text, aged_corner, slew, load)}

    for edge, (fresh, nbti, pbti, both, total) in rows.items():
        assert fresh * 1e-12 == pytest.approx(runs["fresh"][edge], abs=0.5e-12), edge
        for name, value in (("nbti", nbti), ("pbti", pbti), ("both", both)):
            assert value * 1e-12 == pytest.approx(runs[name][edge] - runs["fresh"][edge], abs=0.3e-12), (edge, name)
        assert total == pytest.approx(nbti + pbti, abs=2e-3)

    # each mechanism slows its own output edge of the inverter by more than 10 ps and the other by less than 1 ps
    assert rows["rise"][1] > 10 and abs(rows["rise"][2]) < 1
    assert rows["fall"][2] > 10 and abs(rows["fall"][1]) < 1
