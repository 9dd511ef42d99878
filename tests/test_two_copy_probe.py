import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from icwear import netlist
from icwear.characterise import flow, tasks
from icwear.characterise.measure import settle_time

SCRIPT = Path(__file__).parent.parent / "tools" / "two_copy_probe.py"


@pytest.fixture(scope="module")
def probe():
    found = importlib.util.spec_from_file_location("two_copy_probe", SCRIPT)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


@pytest.fixture
def nor2b(tmp_path, typ, probe):
    subcircuit = netlist.read("sg13g2_nor2b_1")
    path = tmp_path / "sg13g2_nor2b_1.sp"
    path.write_text(netlist.fresh(subcircuit))
    deck = flow.deck("arc.sp.j2", f"two_copies_{typ.name}", typ, subcircuit, path, ["A", "B_N"], ["Y"])
    return subcircuit, deck


def spec(deck, typ, points=()):
    return {"deck": deck, "vdd": typ.vdd, "thresholds": flow.SHARES, "related": "A", "pin": "Y", "sense": "-",
            "inputs": ["A", "B_N"], "outputs": ["Y"],
            "points": [{"slew": slew, "load": load, "state": {"B_N": 1}, "after": [0, 1]} for slew, load in points]}


def values(**tables):
    return {point: dict(zip(("cell_rise", "cell_fall"), pair)) for point, pair in tables.items()}


# largest difference
@pytest.mark.parametrize("first, second", [(1.002, 1.003), (1.003, 1.002)])
def test_largest_difference_over_points_in_either_order(probe, first, second):
    reference = values(p1=(1.0, 1.0), p2=(1.0, 1.0))
    other = values(p1=(first, 1.0), p2=(second, 1.0))
    worst = probe.largest_difference(reference, other, probe.DELAYS)
    assert worst[0] == pytest.approx(0.003)
    assert worst[2] == ("p1" if first > second else "p2")


@pytest.mark.parametrize("rise, fall", [(2.0e-10, 2.01e-10), (2.01e-10, 2.0e-10)])
def test_largest_difference_over_tables_in_either_order(probe, rise, fall):
    reference = values(p1=(2.0e-10, 2.0e-10))
    other = values(p1=(rise, fall))
    worst = probe.largest_difference(reference, other, probe.DELAYS)
    assert worst[1] == ("cell_rise" if rise > fall else "cell_fall")


def test_largest_difference_of_a_shorter_value(probe):
    worst = probe.largest_difference(values(p1=(1.0, 1.0)), values(p1=(0.99, 1.0)), probe.DELAYS)
    assert worst[0] == pytest.approx(0.01)


@pytest.mark.parametrize("other", [values(p1=(1.0, 1.0)), values(p1=(1.0, 1.0), p2=(1.0, 1.0), p3=(1.0, 1.0)),
                                   {"p1": {"cell_rise": 1.0}, "p2": {"cell_rise": 1.0, "cell_fall": 1.0}},
                                   values(p1=(1.0, "1.0 ns"), p2=(1.0, 1.0)), values(p1=(1.0, math.nan), p2=(1.0, 1.0)),
                                   values(p1=(1.0, None), p2=(1.0, 1.0))])
def test_largest_difference_fails_on_missing_or_garbled_values(probe, other):
    with pytest.raises(probe.ProbeError):
        probe.largest_difference(values(p1=(1.0, 1.0), p2=(1.0, 1.0)), other, probe.DELAYS)


def test_largest_difference_fails_on_a_zero_or_empty_reference(probe):
    with pytest.raises(probe.ProbeError):
        probe.largest_difference(values(p1=(0.0, 1.0)), values(p1=(0.0, 1.0)), probe.DELAYS)
    with pytest.raises(probe.ProbeError):
        probe.largest_difference({}, {}, probe.DELAYS)


# saving and verdict
def test_verdict_at_each_limit(probe):
    assert probe.worth_it(0.10, 0.001)
    assert not probe.worth_it(0.0999, 0.001)
    assert not probe.worth_it(0.10, 0.00101)


def test_saving_of_both_orders(probe):
    assert probe.saving(10.0, 9.0) == pytest.approx(0.1)
    assert probe.saving(9.0, 10.0) == pytest.approx(-1 / 9)


@pytest.mark.parametrize("times", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_saving_fails_on_garbled_times(probe, times):
    with pytest.raises(probe.ProbeError):
        probe.saving(*times)


def result(cpu=1.0, points=1):
    return {"cpu": cpu, "points": points, "transients": 1, "dc_iterations": 1, "transient_iterations": 1,
            "longer_edge": 1, "values": values(p1=(1.0, 1.0))}


def test_summary_fails_without_both_variants(probe):
    with pytest.raises(probe.ProbeError, match="variants"):
        probe.summary({cell: {probe.ENGINE: probe.merged([result()])} for cell in probe.ARCS})


@pytest.mark.parametrize("shares", [(1.001, 1.003, 1.002), (1.003, 1.002, 1.001)])
def test_summary_total_keeps_the_largest_difference_of_any_arc(probe, shares):
    found = {}
    for cell, share in zip(probe.ARCS, shares):
        copies = {**result(1.2), "values": {"p1": {"cell_rise": share, "cell_fall": 1.0, "rise_transition": 1.0,
                                                   "fall_transition": 1.0}}}
        engine = {**result(1.0), "values": {"p1": {"cell_rise": 1.0, "cell_fall": 1.0, "rise_transition": 1.0,
                                                   "fall_transition": 1.0}}}
        found[cell] = {probe.ENGINE: probe.merged([engine]), probe.COPIES: probe.merged([copies])}
    rows = probe.summary(found)
    assert rows[-1]["delay"][0] == pytest.approx(0.003)
    assert rows[-1]["saving"] == pytest.approx(-0.2) and rows[-1]["savings"] == [pytest.approx(-0.2)]
    assert "| no |" in probe.table(rows, "a test", 1)


# repeats
@pytest.mark.parametrize("times", [(2.0, 1.5), (1.5, 2.0)])
def test_repeats_keep_the_least_cpu_time_in_either_order(probe, times):
    found = probe.merged([result(cpu) for cpu in times])
    assert found["cpu"] == 1.5 and found["cpu_runs"] == list(times)


def test_repeats_that_differ_in_a_count_fail(probe):
    with pytest.raises(probe.ProbeError, match="points"):
        probe.merged([result(points=12320), result(points=12321)])


@pytest.mark.parametrize("repeats", [[], [result(0.0)], [result("1.5 s")], [result(1.0), result(math.nan)]])
def test_repeats_missing_or_garbled_fail(probe, repeats):
    with pytest.raises(probe.ProbeError):
        probe.merged(repeats)


# ngspice counts
def test_iterations_from_rusage(probe):
    said = ["stdout Total iterations = 5327", "stdout Transient iterations = 5315"]
    assert probe.iterations(said) == {"dc_iterations": 12, "transient_iterations": 5315}


@pytest.mark.parametrize("said", [[], ["stdout Total iterations = 5327"],
                                  ["stdout Total iterations = many", "stdout Transient iterations = 5315"],
                                  ["stdout Total iterations = 5315", "stdout Transient iterations = 5327"],
                                  ["stdout Total iterations = 0", "stdout Transient iterations = 0"]])
def test_iterations_fail_on_missing_or_garbled_counts(probe, said):
    with pytest.raises(probe.ProbeError):
        probe.iterations(said)


# deck and commands
def test_second_copy_has_nets_sources_and_load_of_its_own(probe, nor2b):
    subcircuit, deck = nor2b
    text = probe.doubled(deck, subcircuit, ["A", "B_N"], ["Y"])["text"]
    assert "Xdut Y A B_N VDD VSS sg13g2_nor2b_1\n" in text
    assert "Xcopy Y_fall A_fall B_N_fall VDD VSS sg13g2_nor2b_1\n" in text
    assert "Va_fall A_fall 0 " in text and "Vb_n_fall B_N_fall 0 " in text and "Cload_y_fall Y_fall 0 " in text
    assert text.endswith("\n.end\n") and text.count(".end\n") == 1


def test_deck_without_its_end_fails(probe, nor2b):
    subcircuit, deck = nor2b
    with pytest.raises(probe.ProbeError, match=".end"):
        probe.doubled({**deck, "text": deck["text"].removesuffix(".end\n")}, subcircuit, ["A", "B_N"], ["Y"])


def test_one_run_stops_on_both_outputs_at_the_finer_step(probe, nor2b, typ):
    subcircuit, deck = nor2b
    runner = probe.TwoCopies(spec(probe.doubled(deck, subcircuit, ["A", "B_N"], ["Y"]), typ), follow_output=True)
    point = {"slew": 18.6e-12, "load": 300e-15, "state": {"B_N": 1}, "after": [0, 1]}
    ramp = runner.ramp(point["slew"])
    lines, _ = runner.commands_of_both(point, 1e-9, [3e-9, 0.0])
    stops = [line for line in lines if line.startswith("stop")]
    assert stops == [f"stop when v(y) < {typ.vdd * tasks.REACH:.9g} when v(y_fall) > "
                     f"{typ.vdd * (1 - tasks.REACH):.9g}"]
    step = float(lines[-1].split()[1])
    assert step == pytest.approx(min(runner.step(ramp, 3e-9), runner.step(ramp, 0.0)), rel=1e-5)
    assert any(line.startswith("alter @va_fall[pwl]") for line in lines)
    assert "alter cload_y_fall = 3e-13" in lines


# one point in ngspice
def test_both_edges_settle_and_agree_with_the_engine(probe, nor2b, typ, engine):
    subcircuit, deck = nor2b
    point = {"slew": 18.6e-12, "load": 300e-15, "state": {"B_N": 1}, "after": [0, 1]}
    copies = spec(probe.doubled(deck, subcircuit, ["A", "B_N"], ["Y"]), typ)
    edges = probe.TwoCopies(copies, follow_output=True).simulate(point)
    (rise, (start, _, ramp)), (fall, _) = edges
    moments = rise["time"]
    assert np.array_equal(moments, fall["time"])

    # the falling input pulls Y up through the PMOS stack, the slower edge into 300 fF
    late = settle_time(moments, fall["v(Y)"], start + ramp, moments[-1], typ.vdd, typ.vdd, tasks.REACH)
    early = settle_time(moments, rise["v(Y)"], start + ramp, moments[-1], 0.0, typ.vdd, tasks.REACH)
    assert early < 0.5 * late and start + ramp + late == pytest.approx(moments[-1], rel=0.01)

    found = tasks._timing(copies, point, edges)
    alone = tasks._timing(spec(deck, typ), point, tasks.TwoEdges(spec(deck, typ), follow_output=True).simulate(point))
    for table, value in alone.items():
        assert found[table] == pytest.approx(value, rel=0.003), table
