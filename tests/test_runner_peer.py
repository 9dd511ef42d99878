import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from icwear import kit, netlist
from icwear.characterise import flow, tasks

PEER = Path(__file__).parent / "peer_inspice.py"
BOUND = 0.001
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POINT = {"slew": 96.6e-12, "load": 23.4e-15, "state": {"B_N": 1}, "after": [0, 1]}


class PeerError(Exception):
    pass


def inspice(folder, deck, commands, vectors, timeout=20):
    # InSpice loads its own libngspice, and a second load in this process would share the runner's state
    folder.mkdir(parents=True, exist_ok=True)
    request, answer = folder / "request.json", folder / "answer.json"
    request.write_text(json.dumps({"deck": deck, "commands": commands, "vectors": vectors}))
    done = subprocess.run([sys.executable, str(PEER), str(request), str(answer)], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    if done.returncode:
        raise PeerError(f"InSpice run ended with code {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    found = json.loads(answer.read_text())["vectors"]
    missing = [name for name in vectors if name not in found]
    if missing:
        raise PeerError(f"InSpice returned no vector {', '.join(missing)}")
    return {name: np.array(found[name]) for name in vectors}


def differences(runner, peer):
    missing = [table for table in TABLES if table not in runner or table not in peer]
    if missing:
        raise PeerError(f"no value of {', '.join(missing)} on both sides")
    return {table: (peer[table] - runner[table]) / abs(runner[table]) for table in TABLES}


def disagreements(runner, peer, bound=BOUND):
    # written as "not within", so that a nan is a disagreement
    return {table: share for table, share in differences(runner, peer).items() if not abs(share) <= bound}


@pytest.fixture(scope="module")
def arc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("peer")
    subcircuit = netlist.read("sg13g2_nor2b_1")
    path = folder / "sg13g2_nor2b_1.sp"
    path.write_text(netlist.fresh(subcircuit))
    corner = kit.corner("typ_1p20V_25C")
    return {"deck": flow.deck("arc.sp.j2", f"peer_{corner.name}", corner, subcircuit, path, ["A", "B_N"], ["Y"]),
            "vdd": corner.vdd, "thresholds": flow.SHARES, "related": "A", "pin": "Y", "sense": "negative_unate",
            "inputs": ["A", "B_N"], "outputs": ["Y"], "points": [POINT]}


@pytest.fixture(scope="module")
def runs(arc, engine, tmp_path_factory):
    # the point is simulated directly, so that the cache cannot supply the runner's side
    runner = tasks.TwoEdges(arc, follow_output=True)
    ours, theirs = [], []
    for rising in (True, False):
        waves, times = runner.edge(POINT, rising, ())
        peer = inspice(tmp_path_factory.mktemp("inspice"), arc["deck"]["text"], runner.sent, list(waves))
        ours.append((waves, times))
        theirs.append((peer, times))
    return tasks._timing(arc, POINT, ours), tasks._timing(arc, POINT, theirs)


def test_runner_agrees_with_inspice(runs):
    runner, peer = runs
    assert not disagreements(runner, peer), differences(runner, peer)


@pytest.mark.parametrize("share, outside", [(0.0011, True), (-0.0011, True), (0.0009, False), (-0.0009, False)])
def test_bound_on_each_value(runs, share, outside):
    runner, _ = runs
    for table in TABLES:
        peer = {**runner, table: runner[table] * (1 + share)}
        assert list(disagreements(runner, peer)) == ([table] if outside else []), table


def test_missing_value_fails(runs):
    runner, peer = runs
    with pytest.raises(PeerError, match="fall_transition"):
        disagreements(runner, {table: peer[table] for table in TABLES[:-1]})


def test_missing_vector_fails(arc, tmp_path):
    commands, _ = tasks.TwoEdges(arc).commands(POINT, True, 0.5e-9)
    with pytest.raises(PeerError, match=r"no vector v\(nokit\)"):
        inspice(tmp_path, arc["deck"]["text"], commands, ["time", "v(nokit)"])


def test_failing_deck_fails(arc, tmp_path):
    commands, _ = tasks.TwoEdges(arc).commands(POINT, True, 0.5e-9)
    deck = arc["deck"]["text"].replace("sg13g2_nor2b_1\n", "sg13g2_nokit_cell\n")
    with pytest.raises(PeerError, match="could not load the deck"):
        inspice(tmp_path, deck, commands, ["time", "v(Y)"])
