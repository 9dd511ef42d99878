import os
from pathlib import Path

import numpy as np
import pytest

from icwear import kit, netlist
from icwear.characterise import flow, tasks
from icwear.characterise.measure import MeasurementError
from icwear.spice import engine as engine_module
from icwear.spice.engine import Deck
from icwear.spice.ngspice import SimulationError


@pytest.fixture
def nor2b(tmp_path):
    subcircuit = netlist.read("sg13g2_nor2b_1")
    path = tmp_path / "sg13g2_nor2b_1.sp"
    path.write_text(netlist.fresh(subcircuit))
    return subcircuit, path


def spec(subcircuit, path, corner, points, name="engine", options=flow.TIMING_OPTIONS):
    return {"deck": flow.deck("arc.sp.j2", f"{name}_{corner.name}", corner, subcircuit, path, ["A", "B_N"], ["Y"],
                              options=options),
            "vdd": corner.vdd, "thresholds": [0.5, 0.2, 0.8], "related": "A", "pin": "Y", "sense": "negative_unate",
            "inputs": ["A", "B_N"], "outputs": ["Y"],
            "points": [{"slew": slew, "load": load, "state": {"B_N": 1}, "after": [0, 1]} for slew, load in points]}


def cached(engine):
    return sorted(engine.cache.folder.rglob("*.json")) if engine.cache.folder.exists() else []


def test_two_points_of_one_deck_differ(nor2b, engine, typ):
    light, heavy = tasks.arc_points(spec(*nor2b, typ, [(18.6e-12, 1e-15), (18.6e-12, 300e-15)]))
    assert heavy["cell_fall"] > 10 * light["cell_fall"]
    assert heavy["cell_rise"] > 10 * light["cell_rise"]


def test_changed_netlist_byte_misses_the_cache(nor2b, engine, typ):
    subcircuit, path = nor2b
    deck = Deck(**spec(subcircuit, path, typ, [])["deck"])
    before = engine.point_key(deck, "point")
    path.write_text(path.read_text().replace("w=740.00n", "w=740.01n", 1))
    assert engine.point_key(deck, "point") != before


def test_failing_deck_raises_and_caches_nothing(nor2b, engine, typ):
    subcircuit, path = nor2b
    broken = spec(subcircuit, path, typ, [(18.6e-12, 1e-15)], name="broken")
    broken["deck"]["text"] = broken["deck"]["text"].replace("sg13g2_nor2b_1\n", "sg13g2_nokit_cell\n")
    before = cached(engine)
    with pytest.raises(SimulationError, match="broken"):
        tasks.arc_points(broken)
    assert cached(engine) == before


def test_unsettled_point_raises_and_caches_nothing(nor2b, engine, typ, monkeypatch):
    monkeypatch.setattr(tasks, "EXTENSIONS", 0)
    short = spec(*nor2b, typ, [(18.6e-12, 300e-15)], name="short")
    short["window"] = 0.1e-9
    before = cached(engine)
    with pytest.raises(MeasurementError, match="did not come within 2% of its rail"):
        tasks.arc_points(short)
    assert cached(engine) == before


def test_slowest_point_at_the_slow_corner_settles(nor2b, engine):
    slow = kit.corner("slow_1p08V_125C")
    found, = tasks.arc_points(spec(*nor2b, slow, [(2.5074e-9, 300e-15)], name="slowest"))
    assert 1e-9 < found["cell_rise"] < 10e-9 and 0.5e-9 < found["cell_fall"] < 10e-9


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "fast_1p65V_m40C"])
def test_fastest_point_agrees_with_a_finer_step(nor2b, engine, monkeypatch, corner_name):
    # fast_1p65V_m40C gives the shortest edges of the kit
    typ = kit.corner(corner_name)
    point = [(18.6e-12, 1e-15)]
    normal, = tasks.arc_points(spec(*nor2b, typ, point, name="step"))
    commands = tasks.TwoEdges.commands

    def finer(self, point, rising, window, finer=1, output_ramp=0.0):
        lines, times = commands(self, point, rising, window, finer, output_ramp)
        words = lines[-1].split()
        words[1] = words[4] = "2e-13"
        return lines[:-1] + [" ".join(words)], times

    monkeypatch.setattr(tasks.TwoEdges, "commands", finer)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " finer")
    fine, = tasks.arc_points(spec(*nor2b, typ, point, name="step_gear", options=flow.OPTIONS))
    for table, value in fine.items():
        assert normal[table] == pytest.approx(value, rel=0.01, abs=0.1e-12), table


def test_second_edge_does_not_depend_on_the_window(nor2b, engine, typ):
    after_light, = tasks.arc_points(spec(*nor2b, typ, [(18.6e-12, 23.4e-15)], name="window_short"))
    long = spec(*nor2b, typ, [(18.6e-12, 23.4e-15)], name="window_long")
    long["window"] = 8e-9
    alone, = tasks.arc_points(long)
    for table, value in alone.items():
        assert after_light[table] == pytest.approx(value, rel=0.003), table


def test_changed_measurement_code_misses_the_cache(nor2b, engine, typ, tmp_path, monkeypatch):
    from icwear.spice import engine as engine_module
    code = tmp_path / "measure.py"
    code.write_text("a = 1\n")
    monkeypatch.setattr(engine_module, "CODE", [code])
    deck = Deck(**spec(*nor2b, typ, [])["deck"])
    before = engine.point_key(deck, "point")
    code.write_text("a = 2\n")
    assert engine.point_key(deck, "point") != before


def test_a_step_too_small_is_tried_once_at_a_finer_step(nor2b, engine, typ, monkeypatch):
    seen = []
    run = engine.run

    def stubborn(commands, vectors, then=None):
        seen.append(commands[-1])
        if len(seen) == 1:
            raise SimulationError("deck retry: doAnalyses: TRAN:  Timestep too small; time = 3e-08")
        return run(commands, vectors, then)

    monkeypatch.setattr(engine, "run", stubborn)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " retry")
    found, = tasks.arc_points(spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="retry"))
    assert float(seen[1].split()[1]) == pytest.approx(float(seen[0].split()[1]) / 4)
    assert seen[1].split()[2] == seen[0].split()[2]
    assert found["cell_fall"] > 0


def test_a_step_too_small_twice_fails(nor2b, engine, typ, monkeypatch):
    def failing(commands, vectors, then=None):
        raise SimulationError("deck retry: doAnalyses: TRAN:  Timestep too small; time = 3e-08")

    monkeypatch.setattr(engine, "run", failing)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " retry twice")
    with pytest.raises(SimulationError, match="step divided by 4"):
        tasks.arc_points(spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="retry"))


def gear_step(self, ramp, output_ramp):
    """The reference step: a two-hundredth of the output edge, or of the input ramp until it is known, at most
    5 ps."""
    return min(5e-12, (output_ramp if output_ramp > 0 else ramp) / 200)


@pytest.mark.parametrize("point", [(18.6e-12, 300e-15), (18.6e-12, 1e-15), (2.5074e-9, 1e-15)])
def test_step_that_follows_the_output_agrees_with_a_fine_step(nor2b, engine, typ, monkeypatch, point):
    found, = tasks.arc_points(spec(*nor2b, typ, [point], name="follow"))
    monkeypatch.setattr(tasks.TwoEdges, "step", gear_step)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " fine")
    reference, = tasks.arc_points(spec(*nor2b, typ, [point], name="follow_gear", options=flow.OPTIONS))
    for table, value in reference.items():
        assert found[table] == pytest.approx(value, rel=0.003, abs=0.1e-12), table


def test_a_coarse_guess_is_run_again_at_the_step_of_the_output(nor2b, engine, typ, monkeypatch):
    steps = []
    transient = tasks.TwoEdges.transient

    def record(self, point, rising, window, vectors, output_ramp=0.0):
        steps.append(self.step(self.ramp(point["slew"]), output_ramp))
        return transient(self, point, rising, window, vectors, output_ramp)

    monkeypatch.setattr(tasks.TwoEdges, "transient", record)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " guess")
    heavy_then_light = spec(*nor2b, typ, [(18.6e-12, 300e-15), (18.6e-12, 1e-15)], name="guess")
    tasks.arc_points(heavy_then_light)
    assert steps[0] == pytest.approx(18.6e-12 / 0.6 / tasks.EDGE_SHARE, rel=1e-9, abs=0)
    assert max(steps) == pytest.approx(tasks.FAST_STEP, rel=1e-9, abs=0)
    assert steps[-2] == pytest.approx(tasks.FAST_STEP, rel=1e-9, abs=0) and steps[-1] < 2e-12


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "fast_1p65V_m40C"])
def test_a_fast_output_after_a_slow_input_gets_a_fine_step(nor2b, engine, monkeypatch, corner_name):
    corner = kit.corner(corner_name)
    subcircuit, path = nor2b
    found = spec(subcircuit, path, corner, [(174e-12, 1e-15)], name="slow_in_fast_out")
    found.update(related="B_N", sense="positive_unate")
    found["points"] = [{"slew": 174e-12, "load": 1e-15, "state": {"A": 0}, "after": [1, 0]}]
    coarse, = tasks.arc_points(found)
    commands = tasks.TwoEdges.commands

    def fine(self, point, rising, window, finer=1, output_ramp=0.0):
        lines, times = commands(self, point, rising, window, finer, output_ramp)
        words = lines[-1].split()
        words[1] = words[4] = "5e-14"
        return lines[:-1] + [" ".join(words)], times

    monkeypatch.setattr(tasks.TwoEdges, "commands", fine)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " fine")
    reference, = tasks.arc_points({**found, "deck": spec(subcircuit, path, corner, [], name="slow_in_fast_out_gear",
                                                         options=flow.OPTIONS)["deck"]})
    for table, value in reference.items():
        assert coarse[table] == pytest.approx(value, rel=0.003, abs=0.05e-12), table


def test_heavy_point_does_not_depend_on_the_point_before(nor2b, engine, typ):
    after_light = tasks.arc_points(spec(*nor2b, typ, [(18.6e-12, 1e-15), (18.6e-12, 300e-15)], name="after_light"))
    after_slow = tasks.arc_points(spec(*nor2b, typ, [(2.5074e-9, 300e-15), (18.6e-12, 300e-15)], name="after_slow"))
    for table, value in after_light[-1].items():
        assert after_slow[-1][table] == pytest.approx(value, rel=0.001), table


def test_cached_points_set_the_window_of_the_next(nor2b, engine, typ):
    tasks.arc_points(spec(*nor2b, typ, [(18.6e-12, 300e-15)], name="warm"))
    before = tasks.TRANSIENTS[0]
    counts = {"simulated": 0, "cached": 0}
    tasks.arc_points(spec(*nor2b, typ, [(18.6e-12, 300e-15), (60e-12, 300e-15)], name="warm"), counts)
    assert counts == {"simulated": 1, "cached": 1}
    assert tasks.TRANSIENTS[0] - before == 2


def test_a_side_state_that_does_not_switch_the_output_fails(nor2b, engine, typ):
    still = spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="still")
    still["points"][0].update(state={"B_N": 0}, after=[0, 0])
    with pytest.raises(MeasurementError, match="never falls"):
        tasks.arc_points(still)


def test_charge_of_a_state_that_does_not_switch_runs_to_the_end_of_the_ramp(nor2b, engine, typ):
    still = spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="still_charge")
    still["points"][0].update(state={"B_N": 0}, after=[0, 0])
    found, = tasks.capacitance(still)
    assert 1e-15 < found["rise"] < 5e-15 and 1e-15 < found["fall"] < 5e-15


def test_a_run_that_ends_early_without_its_stop_condition_fails(nor2b, engine, typ, monkeypatch):
    run = engine.run

    def unexplained(commands, vectors, then=None):
        waves = run(commands, vectors, then)
        engine.stopped = False
        return waves

    monkeypatch.setattr(engine, "run", unexplained)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " unexplained")
    with pytest.raises(MeasurementError, match="transient stopped at"):
        tasks.arc_points(spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="unexplained"))


@pytest.mark.parametrize("peak, fails", [(0.021, True), (0.019, False)])
def test_an_output_that_leaves_its_band_fails(peak, fails):
    time = np.linspace(0, 1e-9, 101)
    out = np.clip(1.2 * (1 - time / 0.4e-9), 0, None)
    out[70] = peak * 1.2
    if fails:
        with pytest.raises(MeasurementError, match="left it"):
            tasks.left(time, out, 0.0, 0.0, 1.2, 0.02)
    else:
        tasks.left(time, out, 0.0, 0.0, 1.2, 0.02)


def test_an_output_that_never_enters_its_band_is_not_a_glitch():
    time = np.linspace(0, 1e-9, 101)
    tasks.left(time, np.full(101, 0.6), 0.0, 0.0, 1.2, 0.02)


def test_a_watched_point_runs_past_its_stop(nor2b, engine, typ):
    watched = spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="watched")
    watched["points"][0]["watch"] = True
    runner = tasks.TwoEdges(watched, follow_output=True)
    waves, (start, _, ramp) = runner.edge(watched["points"][0], True, ())
    entered = waves["time"][np.nonzero(waves["v(Y)"] <= 0.024)[0][0]]
    assert waves["time"][-1] == pytest.approx(entered + tasks.WATCH * (entered - tasks.LEAD), rel=0.05)


def test_a_point_served_from_the_cache_loads_no_deck(nor2b, engine, typ):
    first = spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="warm_first")
    tasks.arc_points(first)
    tasks.arc_points(spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="warm_second"))
    loaded = engine.loaded
    counts = {"simulated": 0, "cached": 0}
    tasks.arc_points(first, counts)
    assert counts["cached"] == 1 and engine.loaded == loaded


def _run_folder():
    return os.getcwd()


def test_pools_of_two_labels_keep_each_others_run_folders(tmp_path):
    with engine_module.pool(tmp_path, 1, "age_typ_1p20V_25C") as first:
        folder = Path(first.submit(_run_folder).result())
        with engine_module.pool(tmp_path, 1, "age_slow_1p08V_125C") as second:
            other = Path(second.submit(_run_folder).result())
            assert folder.is_dir() and other.is_dir()
    assert folder.parent == tmp_path.resolve() / "run" / "age_typ_1p20V_25C"
    assert other.parent == tmp_path.resolve() / "run" / "age_slow_1p08V_125C"


@pytest.mark.parametrize("second", ["stop when v(n) > 0.5", None])
def test_a_stop_met_at_the_last_time_point_leaves_no_pause_behind(engine, second):
    # ngspice leaves the pause of a stop condition met at the last time point pending, and without the engine's
    # second sending the next analysis ends at 0 s (a three-state enable at 2.196 ns into 367.4 fF did so)
    engine.use(Deck("pause_left", "* pause left behind\nV1 n 0 pwl(0 0 1n 1)\nR1 n m 1k\nC1 m 0 1f\n.end\n"))
    engine.run(["stop when v(n) > 0.9999", "tran 10p 1n 0 10p"], ["time"])
    assert engine.stopped
    found = engine.run(([second] if second else []) + ["tran 10p 1n 0 10p"], ["time", "v(n)"])
    if second:
        assert engine.stopped and 0.5e-9 <= found["time"][-1] < 0.52e-9
    else:
        assert not engine.stopped and found["time"][-1] == pytest.approx(1e-9)
