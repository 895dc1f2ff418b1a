import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "stage"
SCRIPT = ROOT / "benches" / "stage_loads.py"
sys.path.insert(0, str(ROOT / "benches"))

import stage_loads
import stage_mc


def figures(tt, ss, costs):
    """tt and ss give each stand-in's relative difference from the full sampler, costs each load's sample time."""
    corners = {}
    for name, differences in (("tt", tt), ("ss", ss)):
        corners[name] = {"difference": dict(differences, sampler=0.0)}
    return {"corners": corners, "cost": {kind: {"sample": value} for kind, value in costs.items()}}


CHEAP_CAPACITOR = {"sampler": 3.0, "sampler_c": 1.3, "capacitor": 0.3}
CHEAP_TWIN = {"sampler": 3.0, "sampler_c": 0.3, "capacitor": 1.3}


@pytest.mark.parametrize("costs, chosen", [(CHEAP_CAPACITOR, "capacitor"), (CHEAP_TWIN, "sampler_c")])
def test_the_cheaper_of_two_that_fit(costs, chosen):
    both = {"sampler_c": 0.0003, "capacitor": 0.0042}
    assert stage_loads.choose(figures(both, both, costs)) == chosen


@pytest.mark.parametrize("tt, ss, chosen", [
    (0.00499, 0.00499, "capacitor"),
    (0.00501, 0.0, "sampler_c"),
    (0.0, 0.00501, "sampler_c"),
    (-0.00499, -0.00499, "capacitor"),
    (-0.00501, 0.0, "sampler_c"),
])
def test_capacitor_just_inside_and_past_the_limit(tt, ss, chosen):
    result = figures({"sampler_c": 0.0002, "capacitor": tt}, {"sampler_c": 0.0001, "capacitor": ss}, CHEAP_CAPACITOR)
    assert stage_loads.choose(result) == chosen


def test_no_stand_in_fits():
    far = {"sampler_c": 0.006, "capacitor": -0.006}
    assert stage_loads.choose(figures(far, far, CHEAP_CAPACITOR)) is None


def test_sample_cost_from_two_runs(monkeypatch, tmp_path):
    times = {1: 10.0, 5: 14.0}
    monkeypatch.setattr(stage_loads, "timed_run", lambda sizing, load, seeds, folder: times[len(seeds)])
    assert stage_loads.sample_cost(None, None, tmp_path) == {"sample": pytest.approx(1.0), "rest": pytest.approx(9.0)}


def test_sample_cost_that_does_not_grow_fails(monkeypatch, tmp_path):
    times = {1: 10.0, 5: 9.0}
    monkeypatch.setattr(stage_loads, "timed_run", lambda sizing, load, seeds, folder: times[len(seeds)])
    load = stage_mc.TapLoad("capacitor", stage_mc.read_wiring(CASES / "tap_wiring.toml"), capacitance=1e-15)
    with pytest.raises(stage_mc.BenchError, match="capacitor: 5 samples took 9.0 s against 10.0 s for one"):
        stage_loads.sample_cost(None, load, tmp_path)


def run(tmp_path, *arguments):
    command = [sys.executable, str(SCRIPT), "--sizing",
               f"case:{CASES / 'nand2_stand_in.spice'}:{CASES / 'inv_4_stand_in.spice'}",
               "--sampler", str(CASES / "sampler_stand_in.spice"), "--sampler-c", str(CASES / "sampler_stand_in.spice"),
               "--wiring", str(CASES / "tap_wiring.toml"), "--work", str(tmp_path), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("option, value, message", [
    ("--sampler", CASES / "absent.spice", f"no netlist {CASES / 'absent.spice'}"),
    ("--sampler-c", CASES / "sampler_cut_short.spice", "subcircuit has no .ends"),
    ("--wiring", CASES / "absent.toml", f"no tap wiring file {CASES / 'absent.toml'}"),
    ("--workers", 0, "--workers must be at least 1"),
])
def test_script_refuses_bad_input(tmp_path, option, value, message):
    result = run(tmp_path, option, value)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "stage_loads.json").exists()
