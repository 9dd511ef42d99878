import numpy as np
import pytest

import batch
from conftest import load_profile
from icwear import kit, vth

SIZE = vth.Size(620e-9, 180e-9)
CURRENT = 0.1e-6 * 620 / 180
PROFILES = {"sg13_lv_pmos": "eol.toml", "sg13_lv_nmos": "eol_pbti.toml"}

# the drain voltages either side of the paper reading's |Vds|
SPREAD = 25e-3


def gate_sweep(device, drain):
    """|Vth| of the fresh device at the forced current with source and bulk on ground and the drain held at
    |Vds| = drain, by a sweep of the gate."""
    sign = 1 if device == "sg13_lv_nmos" else -1
    # the drain current leaves Vdrain at its positive node on an NMOS and enters it on a PMOS
    return "\n".join([
        "* icwear drain-induced barrier lowering, gate swept at a fixed drain",
        f".lib {kit.models()}/cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
        f"XM1 D G 0 0 {device} w=620n l=180n ng=1 m=1",
        f"Vdrain D 0 DC {sign * drain:.9g}",
        f"Vgate G 0 DC {sign * 0.4:.9g}",
        f".dc Vgate {sign * 0.1:.9g} {sign * 0.7:.9g} {sign * 0.0002:.9g}",
        f".meas dc vg find v(g) when i(vdrain)={-sign * CURRENT:.9g}",
        ".end", ""])


@pytest.mark.parametrize("device", PROFILES)
def test_ratio_of_the_readings_against_the_dibl_of_the_fresh_device(engine, tmp_path, device):
    found = vth.study_size(device, SIZE, 0, load_profile(PROFILES[device]), 3, 7, tmp_path / "netlists")
    paper, fixed = found["paper"], found["fixed_drain"]

    # the paper's reading holds the drain on the gate, so its |Vds| is its fresh reading
    low, high = paper.fresh - SPREAD, paper.fresh + SPREAD
    sign = 1 if device == "sg13_lv_nmos" else -1
    vth_low = sign * batch.run(tmp_path / "low", gate_sweep(device, low))["vg"]
    vth_high = sign * batch.run(tmp_path / "high", gate_sweep(device, high))["vg"]
    # taken as -d|Vth|/d|Vds|, positive where a larger drain voltage lowers |Vth|
    dibl = -(vth_high - vth_low) / (high - low)
    assert 0.01 < dibl < 0.2

    # A planted shift s puts the internal gate s further from the source. With |Vds| = |Vgs| the paper's reading
    # moves by x with x = s - dibl * x, so it reads s / (1 + dibl), and the fixed drain keeps Vds and reads s.
    # 1 / (1 + dibl) is therefore paper over fixed drain, the inverse of the study's ratio.
    planted = paper.planted[:, -1]
    assert np.allclose(fixed.measured[:, -1], planted, rtol=0, atol=1e-6)
    assert np.allclose(paper.measured[:, -1], planted / (1 + dibl), rtol=5e-3)
    predicted = 1 / (1 + dibl)
    measured = 1 / vth.reading_ratio(paper, fixed)
    assert measured == pytest.approx(predicted, abs=0.005)

    # fresh fixed-drain reading against the swept gate
    assert fixed.fresh == pytest.approx(sign * batch.run(tmp_path / "fixed", gate_sweep(device, 0.05))["vg"],
                                        abs=20e-6)
