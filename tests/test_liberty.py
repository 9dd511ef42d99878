import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from icwear import kit
from icwear.liberty import LibertyError, read_cell, read_header, write_library
from icwear.liberty.header import header_text
from icwear.liberty.merge import main as merge_main
from icwear.liberty.merge import merge
from icwear.model import TABLES, Cell, Pin, TimingGroup

CORNER = "typ_1p20V_25C"
MEASURED = {"delay": 50, "slew_lower": 20, "slew_upper": 80}


def opensta(path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = f'read_liberty {path}\nputs "cells [llength [get_lib_cells */*]]"\nexit\n'
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash"], input=script, capture_output=True, text=True, timeout=60
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return int(output.split("cells")[-1].split()[0])


def yosys(path):
    assert shutil.which("yosys"), "Yosys is not on PATH"
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr


def tables(rows, columns, offset):
    return {
        name: (np.arange(rows * columns).reshape(rows, columns) + 10 + offset + rows * columns * number) * 1e-11
        for number, name in enumerate(TABLES)
    }


def inverter():
    slews = np.array([0.02, 0.2, 1.0]) * 1e-9
    loads = np.array([0.002, 0.2]) * 1e-12
    pins = [
        Pin("Y", "output", function="!A", max_capacitance=0.3e-12),
        Pin("A", "input", capacitance=3e-15, rise_capacitance=3.1e-15, fall_capacitance=2.9e-15, max_transition=2.5e-9),
    ]
    arc = TimingGroup("A", "Y", "negative_unate", slews=slews, loads=loads, tables=tables(3, 2, 0))
    return Cell("sg13g2_inv_1", 5.4432, "inv", pins, [arc])


def buffer():
    grid = read_cell(CORNER, "sg13g2_buf_1")["pins"]["X"]["timing"][0]
    slews = np.array(grid["index_1"]) * 1e-9
    loads = np.array(grid["index_2"]) * 1e-12
    pins = [Pin("X", "output", function="A", max_capacitance=0.3e-12), Pin("A", "input", capacitance=2.5e-15)]
    arc = TimingGroup("A", "X", "positive_unate", slews=slews, loads=loads, tables=tables(7, 7, 100))
    return Cell("sg13g2_buf_1", 7.2576, "buf", pins, [arc])


def test_header_matches_shipped_library():
    header = read_header(CORNER, MEASURED)
    assert header.delay_model == "table_lookup"
    assert header.time_unit == "1ns" and header.time_scale == 1e-9
    assert header.capacitive_load_unit == (1, "pf") and header.capacitance_scale == 1e-12
    assert (header.voltage_unit, header.current_unit) == ("1V", "1uA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1pW", "1kohm")
    assert header.thresholds["input_threshold_pct_rise"] == 50
    assert header.thresholds["output_threshold_pct_fall"] == 50
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 20
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1, 25, 1.2)
    assert header.operating_conditions.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert header.operating_conditions.voltage == 1.2
    assert header.default_operating_conditions == "sg13g2_stdcell_typ_1p20V_25C"
    assert (header.default_max_transition, header.default_max_capacitance) == (2.5074, 0.3)
    delay = {template.name: template for template in header.templates}["TIMING_DELAY_7x7ds1"]
    assert delay.variables == ("input_net_transition", "total_output_net_capacitance")
    assert delay.indices[1][-1] == 0.3



@pytest.mark.parametrize("corner, voltage, temperature", [
    ("typ_1p20V_25C", 1.2, 25), ("slow_1p08V_125C", 1.08, 125), ("typ_1p50V_25C", 1.5, 25),
    ("slow_1p35V_125C", 1.35, 125), ("fast_1p32V_m40C", 1.32, -40), ("fast_1p65V_m40C", 1.65, -40)])
def test_header_matches_the_kit_library_of_its_corner(tmp_path, corner, voltage, temperature):
    kit_text = header_text(kit.liberty(corner).read_text())
    header = read_header(corner, MEASURED)
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1, temperature, voltage)
    assert f"nom_voltage : {voltage:g};" in kit_text and f"nom_temperature : {temperature};" in kit_text
    conditions = header.operating_conditions
    assert conditions.name == f"sg13g2_stdcell_{corner}" == header.default_operating_conditions
    assert (conditions.voltage, conditions.temperature) == (voltage, temperature)
    assert f"operating_conditions ({conditions.name})" in kit_text
    assert header.time_unit == "1ns" and header.capacitance_scale == 1e-12
    assert header.thresholds == read_header("typ_1p20V_25C", MEASURED).thresholds
    assert kit.corner(corner).vdd == voltage and kit.corner(corner).temp == temperature

    # the written library repeats the header of its corner, and not the typical one
    written = write_library(tmp_path / "corner.lib", header, [inverter()], f"icwear_{corner}")
    again = read_header(None, MEASURED, path=written)
    for field in ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit", "leakage_power_unit",
                  "pulling_resistance_unit", "thresholds", "slew_derate_from_library", "nom_process",
                  "nom_temperature", "nom_voltage", "operating_conditions", "default_operating_conditions"):
        assert getattr(again, field) == getattr(header, field), field
    if corner != "typ_1p20V_25C":
        assert again.operating_conditions != read_header("typ_1p20V_25C", MEASURED).operating_conditions

def test_threshold_mismatch_is_an_error():
    with pytest.raises(LibertyError, match="input_threshold_pct_rise is 50.*40"):
        read_header(CORNER, {"delay": 40, "slew_lower": 20, "slew_upper": 80})


@pytest.mark.parametrize(
    "old, new",
    [
        ('time_unit : "1ns";', ""),
        ("nom_voltage : 1.2;", "nom_voltage : high;"),
        ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,furlong);"),
        ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise 20;"),
    ],
)
def test_broken_header_is_an_error(tmp_path, old, new):
    text = header_text(kit.liberty(CORNER).read_text())
    assert old in text
    path = tmp_path / "broken.lib"
    path.write_text(text.replace(old, new) + "}\n")
    with pytest.raises(LibertyError):
        read_header(CORNER, MEASURED, path=path)


def test_read_cell():
    cell = read_cell(CORNER, "sg13g2_nor2b_1")
    output = cell["pins"]["Y"]
    assert output["function"] == "!(A+!B_N)"
    assert output["max_capacitance"] == 0.3
    senses = {arc["related_pin"]: arc["timing_sense"] for arc in output["timing"]}
    assert senses == {"A": "negative_unate", "B_N": "positive_unate"}
    assert all(arc["index_2"][-1] == 0.3 for arc in output["timing"])
    assert "values" not in str(cell)

    with pytest.raises(LibertyError, match="nokit_cell"):
        read_cell(CORNER, "nokit_cell")


def test_written_library_reads_back(tmp_path):
    header = read_header(CORNER, MEASURED)
    cells = [inverter(), buffer()]
    path = write_library(tmp_path / "written.lib", header, cells, "icwear_test", ["Written by the test suite."])

    library = parse_liberty(path.read_text())
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    for cell in cells:
        written = library.get_group("cell", cell.name)
        assert written["area"] == pytest.approx(cell.area, rel=5e-6)
        arc = cell.timing[0]
        timing = written.get_group("pin", arc.pin).get_group("timing")
        assert timing["related_pin"] == arc.related_pin
        for name in TABLES:
            table = timing.get_group(name)
            assert table.args[0] in templates
            np.testing.assert_allclose(table.get_array("values"), arc.tables[name] / 1e-9, rtol=5e-6)
            np.testing.assert_allclose(table.get_array("index_1")[0], arc.slews / 1e-9, rtol=5e-6)
            np.testing.assert_allclose(table.get_array("index_2")[0], arc.loads / 1e-12, rtol=5e-6)

    inverter_table = library.get_group("cell", "sg13g2_inv_1").get_group("pin", "Y").get_group("timing")
    # 1e-10 s is 0.1 in 1ns units
    assert inverter_table.get_group("cell_rise").get_array("values")[0, 0] == 0.1
    assert inverter_table.get_group("cell_rise").args[0].startswith("icwear_delay_3x2_")
    buffer_table = library.get_group("cell", "sg13g2_buf_1").get_group("pin", "X").get_group("timing")
    assert buffer_table.get_group("cell_rise").args[0] == "TIMING_DELAY_7x7ds1"
    input_pin = library.get_group("cell", "sg13g2_inv_1").get_group("pin", "A")
    assert input_pin["capacitance"] == pytest.approx(0.003)
    assert input_pin["max_transition"] == pytest.approx(2.5)

    assert opensta(path) == 2
    yosys(path)


def test_missing_table_entry_is_an_error(tmp_path):
    cell = inverter()
    cell.timing[0].tables["fall_transition"][1, 0] = np.nan
    with pytest.raises(LibertyError, match="sg13g2_inv_1.*A -> Y.*fall_transition"):
        write_library(tmp_path / "nan.lib", read_header(CORNER, MEASURED), [cell], "icwear_test", [])
    assert not (tmp_path / "nan.lib").exists()


def test_merge(tmp_path):
    header = read_header(CORNER, MEASURED)
    first = write_library(tmp_path / "inv.lib", header, [inverter()], "icwear_test", [])
    second = write_library(tmp_path / "buf.lib", header, [buffer()], "icwear_test", [])

    merged = merge(tmp_path / "merged.lib", [first, second])
    library = parse_liberty(merged.read_text())
    assert [group.args[0] for group in library.get_groups("cell")] == ["sg13g2_inv_1", "sg13g2_buf_1"]
    assert opensta(merged) == 2

    header.nom_voltage = 1.1
    other = write_library(tmp_path / "other.lib", header, [buffer()], "icwear_test", [])
    with pytest.raises(LibertyError, match="inv.lib and .*other.lib"):
        merge(tmp_path / "bad.lib", [first, other])
    assert merge_main([str(tmp_path / "bad.lib"), str(first), str(other)]) == 2
