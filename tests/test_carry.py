import numpy as np
import pytest

from icwear.characterise import tasks

SPEC = {"deck": {"name": "carry", "text": "* carry\n.end", "files": []}, "vdd": 1.2, "thresholds": [0.5, 0.2, 0.8]}


def runner(*entries, label=True):
    found = tasks.TwoEdges(SPEC, follow_output=True)
    for slew, load, window, ramp in entries:
        found.remember(label, {"slew": slew, "load": load}, window, ramp)
    return found


def point(slew, load):
    return {"slew": slew, "load": load}


def test_first_point_takes_the_default_window():
    assert runner().recall(True, point(1e-10, 1e-14)) == (0.5e-9, 0.0)


# (chosen, other, query): the chosen point wins whichever was run first
@pytest.mark.parametrize("chosen, other, query", [
    ((50e-12, 20e-15, 1e-9, 2e-10), (100e-12, 10e-15, 2e-9, 1e-10), (100e-12, 20e-15)),
    ((20e-12, 10e-15, 1e-9, 1e-10), (20e-12, 21e-15, 3e-9, 3e-10), (20e-12, 20e-15)),
    ((20e-12, 30e-15, 1e-9, 1e-10), (20e-12, 300e-15, 4e-9, 9e-10), (20e-12, 20e-15)),
    ((200e-12, 10e-15, 2e-9, 2e-10), (50e-12, 10e-15, 1e-9, 1e-10), (210e-12, 10e-15)),
    ((20e-12, 400e-15, 6e-9, 2e-9), (20e-12, 1e-15, 0.2e-9, 4e-11), (20e-12, 300e-15)),
], ids=["same load over same slew", "below over above", "nearest above when none is below",
        "slew between equal loads", "far below in load passed over"])
def test_nearest_point_in_both_orders(chosen, other, query):
    for entries in ((chosen, other), (other, chosen)):
        assert runner(*entries).recall(True, point(*query)) == chosen[2:]


def test_edges_keep_their_own_points():
    found = runner((20e-12, 10e-15, 1e-9, 1e-10), label=True)
    assert found.recall(False, point(20e-12, 10e-15)) == (0.5e-9, 0.0)


def test_zero_load_is_a_point_like_any_other():
    found = runner((20e-12, 0.0, 1e-9, 0.0))
    assert found.recall(True, point(20e-12, 0.0)) == (1e-9, 0.0)


def test_missing_slew_fails():
    with pytest.raises(KeyError):
        runner((20e-12, 10e-15, 1e-9, 1e-10)).recall(True, {"load": 10e-15})


def test_point_just_within_three_times_below_is_taken():
    below = (20e-12, 100.1e-15, 1e-9, 3e-10)
    above = (20e-12, 400e-15, 6e-9, 2e-9)
    assert runner(below, above).recall(True, point(20e-12, 300e-15)) == (1e-9, 3e-10)
    just_past = (20e-12, 99.9e-15, 1e-9, 3e-10)
    assert runner(just_past, above).recall(True, point(20e-12, 300e-15)) == (6e-9, 2e-9)


def test_cached_point_seeds_both_edges():
    found = tasks.TwoEdges(SPEC, follow_output=True)
    cached = {"cell_fall": 100e-12, "fall_transition": 60e-12, "cell_rise": 300e-12, "rise_transition": 120e-12}
    found.seed({"slew": 50e-12, "load": 10e-15, "after": [0, 1]}, cached)
    window, ramp = found.recall(True, point(50e-12, 10e-15))
    assert ramp == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert window == pytest.approx(2 * (100e-12 + 100e-12), rel=1e-9, abs=0)
    window, ramp = found.recall(False, point(50e-12, 10e-15))
    assert ramp == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert window == pytest.approx(2 * (300e-12 + 200e-12), rel=1e-9, abs=0)


def test_garbled_cached_point_fails():
    found = tasks.TwoEdges(SPEC, follow_output=True)
    with pytest.raises(KeyError):
        found.seed({"slew": 50e-12, "load": 10e-15, "after": [0, 1]}, {"cell_fall": 1e-10})


def ramp_waves(settled_at, window_stop):
    """An output that falls from VDD to 0 between 100 ps and settled_at, sampled to the stop of the run."""
    time = np.linspace(0, window_stop, 4001)
    out = 1.2 * np.clip(1 - (time - 100e-12) / (settled_at - 100e-12), 0, 1)
    return {"time": time, "v(Y)": out}


def test_an_extension_raises_the_step_with_the_window(monkeypatch):
    spec = {**SPEC, "pin": "Y", "related": "A", "inputs": ["A"], "outputs": ["Y"]}
    found = tasks.TwoEdges(spec, follow_output=True)
    found.remember(True, point(20e-12, 1e-15), 0.2e-9, 40e-12)
    runs = []

    def transient(self, point, rising, window, vectors, output_ramp=0.0):
        runs.append((window, self.step(self.ramp(point["slew"]), output_ramp)))
        _, (start, stop, ramp) = self.commands(point, rising, window, output_ramp=output_ramp)
        return ramp_waves(60e-9, stop)

    monkeypatch.setattr(tasks.TwoEdges, "transient", transient)
    found.edge({"slew": 2e-9, "load": 300e-15, "state": {}, "after": [0, 1]}, True, ())
    assert len(runs) == 5 and runs[0][0] == tasks.SPARE * 0.2e-9
    assert runs[0][1] == pytest.approx(40e-12 / tasks.EDGE_SHARE, rel=1e-9, abs=0)
    for window, step in runs[1:]:
        assert step == pytest.approx(min(tasks.MAX_STEP, window / 8 / tasks.EDGE_SHARE), rel=1e-9, abs=0)
