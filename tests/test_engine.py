import pytest

from icwear import kit, netlist
from icwear.characterise import flow, tasks
from icwear.characterise.measure import MeasurementError
from icwear.spice.engine import Deck
from icwear.spice.ngspice import SimulationError


@pytest.fixture
def nor2b(tmp_path):
    subcircuit = netlist.read("sg13g2_nor2b_1")
    path = tmp_path / "sg13g2_nor2b_1.sp"
    path.write_text(netlist.fresh(subcircuit))
    return subcircuit, path


def spec(subcircuit, path, corner, points, name="engine"):
    return {"deck": flow.deck("arc.sp.j2", f"{name}_{corner.name}", corner, subcircuit, path, ["A", "B_N"], ["Y"]),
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


def test_fastest_point_agrees_with_a_finer_step(nor2b, engine, typ, monkeypatch):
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
    fine, = tasks.arc_points(spec(*nor2b, typ, point, name="step"))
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

    def stubborn(commands, vectors):
        seen.append(commands[-1])
        if len(seen) == 1:
            raise SimulationError("deck retry: doAnalyses: TRAN:  Timestep too small; time = 3e-08")
        return run(commands, vectors)

    monkeypatch.setattr(engine, "run", stubborn)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " retry")
    found, = tasks.arc_points(spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="retry"))
    assert float(seen[1].split()[1]) == pytest.approx(float(seen[0].split()[1]) / 4)
    assert seen[1].split()[2] == seen[0].split()[2]
    assert found["cell_fall"] > 0


def test_a_step_too_small_twice_fails(nor2b, engine, typ, monkeypatch):
    def failing(commands, vectors):
        raise SimulationError("deck retry: doAnalyses: TRAN:  Timestep too small; time = 3e-08")

    monkeypatch.setattr(engine, "run", failing)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " retry twice")
    with pytest.raises(SimulationError, match="step divided by 4"):
        tasks.arc_points(spec(*nor2b, typ, [(96.6e-12, 23.4e-15)], name="retry"))


@pytest.mark.parametrize("point", [(18.6e-12, 300e-15), (18.6e-12, 1e-15), (2.5074e-9, 1e-15)])
def test_step_that_follows_the_output_agrees_with_a_fine_step(nor2b, engine, typ, monkeypatch, point):
    found, = tasks.arc_points(spec(*nor2b, typ, [point], name="follow"))
    commands = tasks.TwoEdges.commands

    def fine(self, point, rising, window, finer=1, output_ramp=0.0):
        lines, times = commands(self, point, rising, window, finer, output_ramp)
        words = lines[-1].split()
        step = self.step(times[2], output_ramp) / 10
        words[1] = words[4] = f"{step:.6g}"
        return lines[:-1] + [" ".join(words)], times

    monkeypatch.setattr(tasks.TwoEdges, "commands", fine)
    monkeypatch.setattr(tasks, "RULES", tasks.RULES + " fine")
    reference, = tasks.arc_points(spec(*nor2b, typ, [point], name="follow"))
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
    assert steps[0] == pytest.approx(18.6e-12 / 0.6 / 50)
    assert max(steps) == pytest.approx(tasks.FAST_STEP)
    assert steps[-2] == pytest.approx(tasks.FAST_STEP) and steps[-1] < 2e-12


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
    reference, = tasks.arc_points(found)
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
