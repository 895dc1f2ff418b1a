import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))

import cells
import measure
import write
from test_body_pins import lef_pins, shown, subckt_ports
from test_char_lib import synthetic_record

CASES = ROOT / "tests" / "cases" / "verilog_ports"
MODELS = sorted(ROOT.glob("cells/*/*.v"))
LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
SUPPLY_USES = {"POWER", "GROUND"}
POWER_PINS = pytest.mark.parametrize("power_pins", [True, False], ids=["power_pins", "signals"])


def mode(power_pins):
    return "with USE_POWER_PINS" if power_pins else "without USE_POWER_PINS"


def verilog_ports(path, cell, power_pins):
    """Direction of each port of module cell, as yosys reads it."""
    path = Path(path)
    if not path.is_file():
        raise AssertionError(f"{shown(path)}: no Verilog model of {cell}")
    if shutil.which("yosys") is None:
        raise AssertionError(f"yosys is not on PATH, so the ports of {shown(path)} cannot be read")
    define = " -DUSE_POWER_PINS" if power_pins else ""
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "ports.json"
        run = subprocess.run(
            ["yosys", "-q", "-p", f"read_verilog{define} {path}; write_json {netlist}"],
            capture_output=True, text=True, cwd=folder,
        )
        if run.returncode != 0:
            errors = [line.strip() for line in (run.stdout + run.stderr).splitlines() if "ERROR" in line]
            raise AssertionError(
                f"{shown(path)} {mode(power_pins)}: yosys cannot read it: {'; '.join(errors) or f'exit {run.returncode}'}"
            )
        modules = json.loads(netlist.read_text())["modules"]
    if cell not in modules:
        raise AssertionError(f"{shown(path)} {mode(power_pins)} has no module {cell}")

    ports = {}
    for name, port in modules[cell]["ports"].items():
        width = len(port["bits"])
        ports[name] = port["direction"] if width == 1 else f"{port['direction']} of {width} bits"
    return ports


def port_problems(cell, model, schematic, lef, power_pins=True):
    ports = subckt_ports(schematic, cell)
    pins = lef_pins(lef, cell)
    model_name = f"{shown(model)} {mode(power_pins)}"

    # expected ports by the LEF
    problems, expected = [], {}
    for port in ports:
        if port not in pins:
            problems.append(f"{cell}: port {port} of {shown(schematic)} has no PIN in {shown(lef)}")
            continue
        use, direction = pins[port]
        if direction not in LEF_DIRECTIONS:
            problems.append(f"{cell}: PIN {port} of {shown(lef)} has DIRECTION {direction}")
        elif power_pins or use not in SUPPLY_USES:
            expected[port] = LEF_DIRECTIONS[direction]

    # ports of the model
    found = verilog_ports(model, cell, power_pins)
    for port, direction in expected.items():
        if port not in found:
            problems.append(f"{cell}: port {port} of {shown(schematic)} is no port of {model_name}")
        elif found[port] != direction:
            problems.append(
                f"{cell}: port {port} of {model_name} is {found[port]}, "
                f"where {shown(lef)} gives DIRECTION {pins[port][1]}"
            )
    kind = "port" if power_pins else "signal port"
    problems += [f"{cell}: port {port} of {model_name} is no {kind} of {shown(schematic)}" for port in found if port not in expected]
    return problems


def model_cells():
    """MODEL_CELLS as make expands it."""
    run = subprocess.run(
        ["make", "-s", "--no-print-directory", "-C", str(ROOT), "--eval", "print-model-cells: ; @echo $(MODEL_CELLS)",
         "print-model-cells"],
        capture_output=True, text=True,
    )
    assert run.returncode == 0, f"make cannot expand MODEL_CELLS: {run.stderr.strip()}"
    return run.stdout.split()


# committed models

def test_every_modelled_cell_has_a_model():
    names = model_cells()
    assert names, "MODEL_CELLS of the Makefile is empty"
    missing = [f"cells/{name}/{name}.v" for name in names if not (ROOT / "cells" / name / f"{name}.v").is_file()]
    assert not missing, f"no Verilog model for MODEL_CELLS: {', '.join(missing)}"


@POWER_PINS
@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.parent.name)
def test_committed_model_ports(model, power_pins):
    cell = model.parent.name
    assert model.stem == cell, f"{shown(model)} is not named after its cell"
    folder = model.parent
    problems = port_problems(cell, model, folder / f"{cell}.spice", folder / f"{cell}.lef", power_pins)
    assert not problems, "\n".join(problems)


# the writer's models

@POWER_PINS
@pytest.mark.parametrize("cell", cells.modelled_names(ROOT))
def test_written_model_ports(tmp_path, cell, power_pins):
    described = cells.read_cell(ROOT, cell)
    record = None
    if cell in measure.library_cells():
        corner = next(corner for corner in measure.read_corners() if corner.name == write.VERILOG_CORNER)
        record = synthetic_record(described, corner)
    model = tmp_path / f"{cell}.v"
    model.write_text(write.verilog(described, record))
    folder = ROOT / "cells" / cell
    problems = port_problems(cell, model, folder / f"{cell}.spice", folder / f"{cell}.lef", power_pins)
    assert not problems, "\n".join(problems)


# planted cases

PLANTED = {
    "supply_vpb_as_vnw.patch": ("VPB", "VNW"),
    "supply_vpwr_as_vdd.patch": ("VPWR", "VDD"),
}


def case_problems(model, power_pins=True):
    folder = ROOT / "cells" / "dly_inv_4"
    return port_problems("dly_inv_4", Path(model), folder / "dly_inv_4.spice", folder / "dly_inv_4.lef", power_pins)


def planted_copy(tmp_path, patch):
    """The committed model copied under tmp_path with a planted patch applied; a patch that no longer applies fails."""
    copy = tmp_path / "cells" / "dly_inv_4" / "dly_inv_4.v"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / "cells" / "dly_inv_4" / "dly_inv_4.v", copy)
    applied = subprocess.run(["patch", "-p1", "--batch", "-d", str(tmp_path), "-i", str(CASES / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} does not apply: {applied.stdout.strip()} {applied.stderr.strip()}"
    return copy


@pytest.mark.parametrize("patch", PLANTED)
def test_a_renamed_supply_is_found(tmp_path, patch):
    first, renamed = PLANTED[patch]
    copy = planted_copy(tmp_path, patch)
    assert case_problems(copy) == [
        f"dly_inv_4: port {first} of cells/dly_inv_4/dly_inv_4.spice is no port of {copy} with USE_POWER_PINS",
        f"dly_inv_4: port {renamed} of {copy} with USE_POWER_PINS is no port of cells/dly_inv_4/dly_inv_4.spice",
    ]

    # the supplies are outside the module without the define, so the rename shows only with it
    assert case_problems(copy, power_pins=False) == []


def test_a_cut_short_model_fails(tmp_path):
    model = tmp_path / "dly_inv_4.v"
    lines = (ROOT / "cells" / "dly_inv_4" / "dly_inv_4.v").read_text().splitlines(keepends=True)
    model.write_text("".join(lines[:10]))
    message = f"{model} with USE_POWER_PINS: yosys cannot read it: ERROR: Unterminated preprocessor conditional!"
    with pytest.raises(AssertionError, match=re.escape(message)):
        case_problems(model)


def test_a_missing_model_fails(tmp_path):
    with pytest.raises(AssertionError, match=re.escape(f"{tmp_path / 'missing.v'}: no Verilog model of dly_inv_4")):
        case_problems(tmp_path / "missing.v")


def test_a_model_of_another_cell_fails(tmp_path):
    model = tmp_path / "dly_inv_4.v"
    model.write_text("module inv_1 (input A, output Y);\n    assign Y = ~A;\nendmodule\n")
    with pytest.raises(AssertionError, match="with USE_POWER_PINS has no module dly_inv_4"):
        case_problems(model)


def test_a_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="yosys is not on PATH"):
        case_problems(ROOT / "cells" / "dly_inv_4" / "dly_inv_4.v")
