import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "sampler_sizing.py"
sys.path.insert(0, str(ROOT / "benches"))

import sampler_sizing

PS = 1e-12
FF = 1e-15


def offset(rise, fall):
    return {"offset": {test: {"sigma": sigma, "mean": 50 * PS} for test, sigma in (("rise", rise), ("fall", fall))},
            "count": {"rise": 74, "fall": 74}}


def sampler(d_pin):
    tt = {"d_capacitance": {"rise": d_pin, "fall": d_pin}, "clk_capacitance": {"rise": 1.7 * FF, "fall": 1.7 * FF},
          "clock_to_q": {"rise": 350 * PS, "fall": 450 * PS}}
    return {"cells": {"tdc_samp_dff_1": {"corners": {"tt": tt}}}}


def sizing(folder, name, sites, rise, d_pin=1.7 * FF):
    (folder / f"{name}.slice").write_text(f"cell {name}\nsites {sites}\n")
    (folder / f"{name}_offset.json").write_text(json.dumps(offset(rise, 2 * rise)))
    (folder / f"{name}_sampler.json").write_text(json.dumps(sampler(d_pin)))
    return f"{name}:{folder / name}.slice:{folder / name}_offset.json:{folder / name}_sampler.json"


def stage(folder, sigma=0.75 * PS):
    path = folder / "stage.json"
    path.write_text(json.dumps({"sizings": [{"sizing": "base", "delay": {"stage": {"sigma": sigma}}}]}))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=60)


def test_code_width_sigma_by_hand():
    # 3 and 4 ps: sqrt(9 + 2 * 16) = sqrt(41)
    assert sampler_sizing.code_width_sigma(3 * PS, 4 * PS) == pytest.approx(math.sqrt(41) * PS)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_least_merit_in_any_order(order):
    entries = [{"name": name, "merit": merit} for name, merit in (("a", 90.0), ("b", 72.0), ("c", 106.9))]
    assert sampler_sizing.choose([entries[index] for index in order])["name"] == "b"


def test_wider_sizing_wins_only_when_its_spread_pays_for_its_area(tmp_path):
    # 30 sites against 36: the wider one must cut sigma by more than sqrt(36/30) to win
    small = sizing(tmp_path, "small", 20, 6.0 * PS)
    narrow_win = sizing(tmp_path, "wide", 26, 6.0 * PS / math.sqrt(36 / 30) * 1.01)
    out = tmp_path / "sizings.json"
    result = run("--sizing", small, "--sizing", narrow_win, "--stage", stage(tmp_path, 1e-18), "--out", out)
    assert result.returncode == 0, result.stderr
    assert json.loads(out.read_text())["chosen"] == "small"
    wide_win = sizing(tmp_path, "wide", 26, 6.0 * PS / math.sqrt(36 / 30) * 0.99)
    result = run("--sizing", small, "--sizing", wide_win, "--stage", stage(tmp_path, 1e-18), "--out", out)
    assert json.loads(out.read_text())["chosen"] == "wide"


def test_slice_area_holds_the_row_cells(tmp_path):
    entry = sampler_sizing.entry("small", *sizing(tmp_path, "small", 20, 5 * PS).split(":")[1:], 0.75 * PS, 10)
    assert entry["slice_area"] == pytest.approx(30 * 0.46 * 5.44)


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "small_offset.json").unlink(), "no offset bench figures"),
    (lambda folder: (folder / "small_offset.json").write_text('{"offset": {"rise": '), "small_offset.json"),
    (lambda folder: (folder / "small.slice").write_text("cell small\nsites 20\nsites 26\n"), "2 sites lines"),
    (lambda folder: (folder / "small_sampler.json").write_text("{}"), "cells"),
])
def test_missing_or_garbled_input_writes_nothing(tmp_path, spoil, message):
    text = sizing(tmp_path, "small", 20, 5 * PS)
    spoil(tmp_path)
    out = tmp_path / "sizings.json"
    result = run("--sizing", text, "--stage", stage(tmp_path), "--out", out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_stage_run_without_the_library_sizing_fails(tmp_path):
    path = tmp_path / "stage.json"
    path.write_text(json.dumps({"sizings": [{"sizing": "nand_w084", "delay": {"stage": {"sigma": 1e-12}}}]}))
    result = run("--sizing", sizing(tmp_path, "small", 20, 5 * PS), "--stage", path, "--out", tmp_path / "out.json")
    assert result.returncode != 0
    assert "no base sizing" in result.stderr
