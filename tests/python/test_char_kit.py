import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))

import cells
import liberty
import measure
import ngspice

TT = measure.read_corners()[0]
DEFAULT_GMIN_S = 1e-12


# outputs against the function at the operating points

def state_cell():
    pins = [cells.Pin("A", "input"), cells.Pin("Y", "output"), cells.Pin("VPWR", "power"), cells.Pin("VGND", "ground")]
    return cells.Cell("inv_1", pins, {"Y": cells.Expression("!A")})


@pytest.mark.parametrize(
    "levels, fault",
    [
        ((1.6201, 0.1799), None),
        ((1.8, 0.1801), "gives 0 at A=1, but Y settles at 0.18 V"),
        ((1.6199, 0.0), "gives 1 at A=0, but Y settles at 1.62 V"),
        ((0.0, 0.0), "gives 1 at A=0, but Y settles at 0 V"),
        ((1.8, 1.8), "gives 0 at A=1, but Y settles at 1.8 V"),
    ],
)
def test_logic_fault_limits(levels, fault):
    # an output must be within 10% of the supply (0.18 V) of its rail
    found = {0: [-1e-12, levels[0]], 1: [-1e-12, levels[1]]}
    message = measure.logic_fault(state_cell(), [{"A": 0}, {"A": 1}], found, ["VPWR"], 1.8, lambda index: "leakage state")
    if fault is None:
        assert message is None
    else:
        assert message.startswith("inv_1: the function Y = !A ") and fault in message


def test_first_fault_in_state_order():
    cell = state_cell()
    found = {0: [0.0, 0.0], 1: [0.0, 1.8]}
    message = measure.logic_fault(cell, [{"A": 0}, {"A": 1}], found, ["VPWR"], 1.8, lambda index: f"state {index}")
    assert "at A=0" in message and "(state 0)" in message


# wrong functions in copies of the library's cells

def copy_cell(root, name, function):
    folder = root / "cells" / name
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / name / f"{name}.lef", folder)
    text = (ROOT / "cells" / name / f"{name}.toml").read_text()
    changed, count = re.subn(r'(?m)^Y = ".*"$', f'Y = "{function}"', text)
    assert count == 1, name
    (folder / f"{name}.toml").write_text(changed)


@pytest.mark.parametrize(
    "name, function, message",
    [
        ("dly_inv_4", "0", r"dly_inv_4: the function Y = 0 gives 0 at A=0, but Y settles at 1\.8 V \(leakage state\)"),
        (
            "dly_nand2_1",
            "!(A | EN)",
            r"dly_nand2_1: the function Y = !\(A \| EN\) gives 0 at A=1 EN=0 EN_TOP=0, but Y settles at 1\.8 V "
            r"\(arc A to Y, output rise, before the edge\)",
        ),
    ],
)
def test_wrong_function_names_the_fault(tmp_path, monkeypatch, capsys, name, function, message):
    copy_cell(tmp_path, name, function)
    monkeypatch.setattr(measure, "ROOT", tmp_path)
    out = tmp_path / "char"
    arguments = [name, "--corner", TT.name, "--extracted", str(EXTRACTED), "--out", str(out), "--jobs", "4"]
    assert measure.main(arguments) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not list(out.glob("*.json"))


# leakage against gmin

@pytest.fixture(scope="module")
def leakage_at_two_gmins(tmp_path_factory):
    work = tmp_path_factory.mktemp("gmin")
    netlist = EXTRACTED / "inv_1.spice"
    cell = cells.read_cell(ROOT, "inv_1", netlist)
    deck, states, supplies = measure.static_deck(cell, netlist, TT)
    product_line = f".option gmin={measure.GMIN_S:g}"
    assert deck.count(product_line) == 1
    decks = {"product": deck, "default": deck.replace(product_line, f".option gmin={DEFAULT_GMIN_S:g}")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        logs = dict(zip(decks, pool.map(lambda item: ngspice.run(item[1], work / item[0]), decks.items())))
    return {key: measure.leakage_figures(log, states, supplies, TT.vdd, 1) for key, log in logs.items()}


def test_gmin_adds_vdd_squared_times_gmin(leakage_at_two_gmins):
    # in each state of inv_1 one drain junction holds the whole supply, and ngspice puts gmin across it
    expected_nw = TT.vdd**2 * (DEFAULT_GMIN_S - measure.GMIN_S) * 1e9
    for default, product in zip(leakage_at_two_gmins["default"], leakage_at_two_gmins["product"]):
        assert default["state"] == product["state"]
        assert default["nw"] - product["nw"] == pytest.approx(expected_nw, rel=0.01), default["state"]


def test_gmin_far_below_the_off_conductance(leakage_at_two_gmins):
    # the smallest device is inv_1's, and its off conductance is its leakage current over the supply
    smallest = min(entry["nw"] for entry in leakage_at_two_gmins["product"]) * 1e-9 / TT.vdd**2
    assert measure.GMIN_S < smallest / 1000


def test_committed_leakage_is_the_devices_alone(leakage_at_two_gmins):
    library = liberty.read(ROOT / "lib" / f"beadline__{TT.name}.lib")
    cell = library.one("cell", "inv_1")
    committed = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    for entry in leakage_at_two_gmins["product"]:
        when = "A" if entry["state"]["A"] else "!A"
        assert committed[when] == pytest.approx(entry["nw"], rel=0.01), when
