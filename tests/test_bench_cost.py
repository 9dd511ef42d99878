import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("bench_cost", ROOT / "tools" / "bench_cost.py")
bench_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cost)

LABELS = {"before": "HEAD~1 0123456", "after": "working tree 89abcde"}


def cost(**changes):
    # the shape of the cost file that icwear age writes beside its report
    return {"wall": 35.2, "cpu": 61.7, "jobs": 2, "transients": 1520, "simulated": 716, "cached": 0,
            "points": 98} | changes


def cost_file(tmp_path, text):
    path = tmp_path / "cost_typ_1p20V_25C.json"
    path.write_text(text)
    return path


# cost files

def test_cost_file_reads_back(tmp_path):
    found = bench_cost.read_cost(cost_file(tmp_path, json.dumps(cost(), indent=1)))
    assert found == {"cpu": 61.7, "transients": 1520, "simulated": 716, "points": 98}


def test_missing_cost_file_fails(tmp_path):
    with pytest.raises(bench_cost.BenchError, match="no cost file"):
        bench_cost.read_cost(tmp_path / "cost_typ_1p20V_25C.json")


@pytest.mark.parametrize("text, message", [
    ('{"cpu": 61.7,', "cannot read"),
    ("[61.7, 1520]", "no object"),
    (json.dumps({key: value for key, value in cost().items() if key != "points"}), "points is None"),
    (json.dumps(cost(cpu="61.7")), "cpu is '61.7'"),
    (json.dumps(cost(transients=1520.5)), "transients is 1520.5"),
    (json.dumps(cost(simulated=True)), "simulated is True"),
    (json.dumps(cost(simulated=-1)), "simulated is -1"),
    ('{"cpu": NaN, "transients": 1, "simulated": 1, "points": 1}', "cpu is nan"),
    (json.dumps(cost(points=0)), "points is 0"),
    (json.dumps(cost(cpu=0)), "cpu is 0"),
])
def test_garbled_cost_file_fails(tmp_path, text, message):
    with pytest.raises(bench_cost.BenchError, match=message):
        bench_cost.read_cost(cost_file(tmp_path, text))


# table

def figures(cpu, points, transients=1000, simulated=500):
    return {"cpu": cpu, "transients": transients, "simulated": simulated, "points": points}


def test_after_cheaper_than_before():
    lines = bench_cost.table({("sg13g2_inv_1", "before"): figures(200.0, 100),
                              ("sg13g2_inv_1", "after"): figures(120.0, 120, 600, 300)}, LABELS)
    assert lines[2] == "| sg13g2_inv_1 | before, HEAD~1 0123456 | 1000 | 500 | 100 | 200.0 | 2.000 | 10.0 | - |"
    assert lines[3] == "| sg13g2_inv_1 | after, working tree 89abcde | 600 | 300 | 120 | 120.0 | 1.000 | 5.0 | -50.0% |"
    assert len(lines) == 4


def test_after_dearer_than_before():
    lines = bench_cost.table({("sg13g2_inv_1", "after"): figures(200.0, 100),
                              ("sg13g2_inv_1", "before"): figures(120.0, 120, 600, 300)}, LABELS)
    assert lines[2].endswith("| 120 | 120.0 | 1.000 | 5.0 | - |")
    assert lines[3].endswith("| 100 | 200.0 | 2.000 | 10.0 | +100.0% |")


def test_all_cells_row_sums_before_it_divides():
    lines = bench_cost.table({("sg13g2_inv_1", "before"): figures(10.0, 10),
                              ("sg13g2_inv_1", "after"): figures(5.0, 10),
                              ("sg13g2_buf_8", "before"): figures(90.0, 30),
                              ("sg13g2_buf_8", "after"): figures(90.0, 30)}, LABELS)
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| sg13g2_inv_1"] * 2 + ["| sg13g2_buf_8"] * 2 \
        + ["| all cells"] * 2
    assert lines[-1].endswith("| 40 | 95.0 | 2.375 | 50.0 | -5.0% |")


# runs

def stand_in(tmp_path, body):
    package = tmp_path / "tree" / "icwear"
    package.mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "__main__.py").write_text(body)
    tree = tmp_path / "tree"
    return tree, bench_cost.environment(tree)


def test_failed_run_fails_with_its_message(tmp_path):
    tree, env = stand_in(tmp_path, "import sys\nprint('sg13g2_inv_1: no such cell', file=sys.stderr)\nsys.exit(2)\n")
    with pytest.raises(bench_cost.BenchError, match="(?s)before, sg13g2_inv_1: icwear age exited 2.*no such cell"):
        bench_cost.run_cell(tree, env, "before", "sg13g2_inv_1", tmp_path / "profile.toml", tmp_path / "run", 2)


def test_run_that_writes_no_cost_file_fails(tmp_path):
    tree, env = stand_in(tmp_path, "print('wrote build/eol')\n")
    with pytest.raises(bench_cost.BenchError, match="no cost file"):
        bench_cost.run_cell(tree, env, "after", "sg13g2_inv_1", tmp_path / "profile.toml", tmp_path / "run", 2)


def test_package_of_another_checkout_fails(tmp_path):
    with pytest.raises(bench_cost.BenchError, match="not the one imported"):
        bench_cost.environment(tmp_path)


def test_default_cells_are_those_of_ci():
    assert bench_cost.makefile_value("CI_CELLS").split(",")[0] == "sg13g2_inv_1"
    assert bench_cost.makefile_value("PROFILE") == "tests/cases/eol_pbti.toml"
    with pytest.raises(bench_cost.BenchError, match="sets no"):
        bench_cost.makefile_value("NOKIT_CELLS")
