import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "block" / "hops.py"
CASES = ROOT / "tests" / "cases" / "block"
BLOCK_DEF = ROOT / "build" / "block" / "delay_line.def"


def run(*args, case_kit=True):
    command = [sys.executable, str(SCRIPT), *args]
    if case_kit:
        command += ["--cells", str(CASES / "cells"), "--tech", str(CASES / "tech.lef")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def run_case(name, *args):
    return run("--def", str(CASES / name), *args)


def hop_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 7 and re.fullmatch(r"\d+", fields[1]) and re.fullmatch(r"\d+", fields[3]):
            rows[fields[0]] = fields[1:]
    return rows


def pair_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\S+ to \S+)\s+(\d+)\s+(\S+)\s+(\S+)", line)
        if match:
            rows[match.group(1)] = match.groups()[1:]
    return rows


def line_of(path, text):
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if text in line:
            return number
    raise AssertionError(f"{path} has no {text!r}")


def test_two_rows_worked_by_hand():
    result = run_case("two_rows.def")
    assert hop_rows(result.stdout) == {"hop": ["0", "R0", "1", "MX", "8.59", "14.37"]}
    assert pair_rows(result.stdout) == {"R0 to MX": ("1", "8.59", "8.59")}
    # one orientation pair alone cannot answer the question, so the run is not a pass
    assert result.returncode == 3
    assert "undecided" in result.stdout


def test_wire_over_the_driver_pin_counts_from_its_edge():
    result = run_case("over_pin.def")
    assert hop_rows(result.stdout) == {"hop": ["0", "R0", "1", "MX", "7.97", "8.97"]}


def test_patch_and_generated_via_join_the_pins():
    result = run_case("patch.def")
    assert hop_rows(result.stdout) == {"hop": ["0", "R0", "1", "MX", "8.19", "8.19"]}


def test_least_and_greatest_in_either_order():
    result = run_case("five_rows.def")
    assert result.returncode == 0, result.stderr
    rows = hop_rows(result.stdout)
    assert list(rows) == ["hop0", "hop1", "hop2", "hop3"]
    assert [rows[net][4] for net in rows] == ["8.59", "9.81", "8.71", "7.89"]
    assert pair_rows(result.stdout) == {
        "R0 to MX": ("2", "8.59", "8.71"),
        "MX to R0": ("2", "7.89", "9.81"),
    }
    assert ("not one length in both orientations: the hops differ by up to 1.920 um, "
            "from 7.890 um (hop3, MX to R0) to 9.810 um (hop1, MX to R0)") in result.stdout


def test_just_inside_one_length():
    result = run_case("three_rows_inside.def")
    assert result.returncode == 0, result.stderr
    assert "one length in both orientations: the hops lie between 8.590 um and 8.600 um" in result.stdout
    assert "not one length" not in result.stdout


def test_just_past_one_length():
    result = run_case("three_rows_past.def")
    assert result.returncode == 0, result.stderr
    assert "not one length in both orientations: the hops differ by up to 0.011 um" in result.stdout


def test_report_file_matches_stdout(tmp_path):
    out = tmp_path / "hops.rpt"
    result = run_case("five_rows.def", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == result.stdout


@pytest.mark.parametrize("case, marker, message", [
    ("garbled_nets.def", "( * 68OO )", "coordinate '68OO' is not an integer"),
    ("garbled_components.def", "SIDEWAYS", "'SIDEWAYS' is not an orientation"),
    ("unrouted.def", "- hop", "chain net hop has no routing"),
    ("short_of_sink.def", "- hop", "the wiring of net hop never reaches rcv A"),
    ("split.def", "- hop", "the wiring of net hop is split"),
])
def test_bad_case_fails_at_its_line(case, marker, message):
    result = run_case(case)
    assert result.returncode == 1
    assert result.stdout == ""
    line = line_of(CASES / case, marker)
    assert f"{CASES / case}:{line}: {message}" in result.stderr


def test_missing_def():
    result = run_case("nokit.def")
    assert result.returncode == 1
    assert f"{CASES / 'nokit.def'}: no such DEF" in result.stderr


def test_missing_cell_lef(tmp_path):
    result = run("--def", str(CASES / "two_rows.def"), "--cells", str(tmp_path),
                 "--tech", str(CASES / "tech.lef"), case_kit=False)
    assert result.returncode == 1
    assert f"{tmp_path / 'dly_inv_4' / 'dly_inv_4.lef'}: no such cell LEF" in result.stderr


def test_missing_tech_lef(tmp_path):
    result = run("--def", str(CASES / "two_rows.def"), "--cells", str(CASES / "cells"),
                 "--tech", str(tmp_path / "nokit.tlef"), case_kit=False)
    assert result.returncode == 1
    assert "no such technology LEF" in result.stderr


def load_hops():
    spec = importlib.util.spec_from_file_location("hops", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# a 2.00 by 5.00 cell at the origin, holding the rectangle (0.10, 0.20) to (0.30, 0.60)
@pytest.mark.parametrize("orient, expected", [
    ("N", (100, 200, 300, 600)),
    ("S", (1700, 4400, 1900, 4800)),
    ("FN", (1700, 200, 1900, 600)),
    ("FS", (100, 4400, 300, 4800)),
    ("W", (4400, 100, 4800, 300)),
    ("E", (200, 1700, 600, 1900)),
    ("FW", (200, 100, 600, 300)),
    ("FE", (4400, 1700, 4800, 1900)),
])
def test_orientations(orient, expected):
    hops = load_hops()
    assert hops.place_rect((100, 200, 300, 600), (2000, 5000), orient, (0, 0)) == expected
    moved = hops.place_rect((100, 200, 300, 600), (2000, 5000), orient, (460, 5440))
    assert moved == (expected[0] + 460, expected[1] + 5440, expected[2] + 460, expected[3] + 5440)


def test_routed_block():
    assert BLOCK_DEF.is_file(), f"{BLOCK_DEF.relative_to(ROOT)} is not built (run make block)"
    result = run(case_kit=False)
    assert result.returncode == 0, result.stderr
    rows = hop_rows(result.stdout)
    nets = ["lead"] + [f"T[{index}]" for index in range(16)]
    assert list(rows) == nets
    for row, net in enumerate(nets):
        orient = ["R0", "MX"]
        assert rows[net][:4] == [str(row), orient[row % 2], str(row + 1), orient[(row + 1) % 2]]
        assert float(rows[net][4]) > 0
    counts = {pair: int(fields[0]) for pair, fields in pair_rows(result.stdout).items()}
    assert counts == {"R0 to MX": 9, "MX to R0": 8}
