import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.slice").is_file())


def slice_places(path):
    places = {}
    for line in path.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if fields[0] == "pin":
            places[fields[1]] = {"x": int(fields[3]), "track": int(fields[5])}
        elif fields[0] == "bus":
            places[fields[5]] = {"x": int(fields[3]), "edge": "bottom"}
            places[fields[7]] = {"x": int(fields[3]), "edge": "top"}
    return places


def toml_places(path):
    places = {}
    for pin in tomllib.loads(path.read_text())["pin"]:
        place = {key: pin[key] for key in ("x", "track", "edge") if key in pin}
        if place:
            places[pin["name"]] = place
    return places


def subckt_ports(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"{path} has no .subckt line")


@pytest.mark.parametrize("cell", CELLS)
def test_pin_places_agree_with_the_slice(cell):
    folder = ROOT / "cells" / cell
    assert toml_places(folder / f"{cell}.toml") == slice_places(folder / f"{cell}.slice")


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_described(cell):
    folder = ROOT / "cells" / cell
    described = [pin["name"] for pin in tomllib.loads((folder / f"{cell}.toml").read_text())["pin"]]
    assert sorted(described) == sorted(subckt_ports(folder / f"{cell}.spice"))


def test_a_moved_pin_is_found(tmp_path):
    folder = ROOT / "cells" / "dly_nand2_1"
    moved = re.sub(r"^(pin\s+A\s+x\s+)\d+", r"\g<1>3", (folder / "dly_nand2_1.slice").read_text(), flags=re.M)
    (tmp_path / "moved.slice").write_text(moved)
    assert toml_places(folder / "dly_nand2_1.toml") != slice_places(tmp_path / "moved.slice")


def test_a_garbled_description_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("[[pin]]\nname = \"A\"\nx = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        toml_places(broken)
