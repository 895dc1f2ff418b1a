import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sampler_offset"
BENCH = ROOT / "benches" / "sampler_offset.py"
EXTRACTED = ROOT / "build" / "extracted"
sys.path.insert(0, str(ROOT / "benches"))

import ngspice
import ngspice_shared
import sampler_offset
from sampler_offset import BenchError, Search, run_searches

PS = 1e-12


def search_for(boundary, low, high, **options):
    """A search on the synthetic test that passes at leads above boundary."""
    search = Search(low, high, **options)
    found = run_searches({"one": search}, lambda points: {key: lead > boundary for key, lead in points.items()})
    return found["one"], search


# search

@pytest.mark.parametrize("boundary", [10.05 * PS, 19.95 * PS])
def test_boundary_just_inside_the_bracket(boundary):
    found, search = search_for(boundary, 10 * PS, 20 * PS)
    assert abs(found - boundary) <= sampler_offset.RESOLUTION / 2
    assert search.high - search.low <= sampler_offset.RESOLUTION * (1 + 1e-9)
    assert search.steps == 2 + 7


@pytest.mark.parametrize("boundary", [9.95 * PS, 20.05 * PS])
def test_boundary_just_past_the_bracket(boundary):
    found, search = search_for(boundary, 10 * PS, 20 * PS)
    assert abs(found - boundary) <= sampler_offset.RESOLUTION / 2
    assert search.steps > 2 + 7


@pytest.mark.parametrize("boundary", [-60 * PS, 95 * PS])
def test_bracket_doubles_until_its_ends_differ(boundary):
    found, search = search_for(boundary, 10 * PS, 20 * PS)
    assert abs(found - boundary) <= sampler_offset.RESOLUTION / 2


def test_boundary_beyond_the_lead_range_fails():
    with pytest.raises(BenchError, match="grew past"):
        search_for(400 * PS, 10 * PS, 20 * PS)


def test_undecided_search_fails():
    with pytest.raises(BenchError, match="undecided after 6 steps"):
        search_for(15.0001 * PS, 10 * PS, 20 * PS, step_limit=6)


def test_test_that_turns_the_wrong_way_fails():
    search = Search(10 * PS, 20 * PS)
    with pytest.raises(BenchError, match="does not turn once"):
        run_searches({"one": search}, lambda points: {key: lead < 15 * PS for key, lead in points.items()})


def test_transient_without_a_verdict_fails():
    with pytest.raises(BenchError, match="no verdict"):
        run_searches({"one": Search(10 * PS, 20 * PS)}, lambda points: {})


def test_searches_advance_together():
    boundaries = {"a": 12 * PS, "b": 31 * PS, "c": -4 * PS}
    searches = {key: Search(10 * PS, 20 * PS) for key in boundaries}
    calls = []

    def simulate(points):
        calls.append(len(points))
        return {key: lead > boundaries[key] for key, lead in points.items()}

    found = run_searches(searches, simulate)
    for key, boundary in boundaries.items():
        assert abs(found[key] - boundary) <= sampler_offset.RESOLUTION / 2
    assert len(calls) == max(search.steps for search in searches.values())


def test_empty_bracket_fails():
    with pytest.raises(BenchError, match="empty"):
        Search(20 * PS, 10 * PS)


# figures

@pytest.mark.parametrize("values", [(3.0, 1.0, 2.0), (1.0, 3.0, 2.0), (2.0, 3.0, 1.0)])
def test_extremes_in_any_order(values):
    offsets = {(7, f"rise{index}"): value for index, value in enumerate(values)}
    (least_key, least), (greatest_key, greatest) = sampler_offset.extremes(offsets)
    assert (least, greatest) == (1.0, 3.0)
    assert offsets[least_key] == 1.0 and offsets[greatest_key] == 3.0


def test_extremes_of_nothing_fail():
    with pytest.raises(BenchError):
        sampler_offset.extremes({})


def test_agreement_needs_enough_offsets():
    spread = {test: {"sigma": 10 * PS} for test in sampler_offset.TESTS}
    total = {test: 11 * PS for test in sampler_offset.TESTS}
    assert sampler_offset.compare(spread, total, 73)[2]
    assert not sampler_offset.compare(spread, total, 72)[2]


@pytest.mark.parametrize("rise, fall, agreed", [(12.49, 10.0, True), (12.51, 10.0, False), (10.0, 7.49, False)])
def test_agreement_band(rise, fall, agreed):
    spread = {test: {"sigma": 10 * PS} for test in sampler_offset.TESTS}
    total = {"rise": rise * PS, "fall": fall * PS}
    assert sampler_offset.compare(spread, total, 100)[3] == agreed


def summary_with(rise, fall, slew=60 * PS):
    return {"clock_slew": slew, "offset": {"rise": {"sigma": rise}, "fall": {"sigma": fall}}, "decided": True,
            "agreed": True, "count": {"rise": 74, "fall": 74}, "sigma_relative_error": 0.08,
            "sensitivity": {"ratio": {"rise": 1.0, "fall": 1.0}}}


@pytest.mark.parametrize("rise, fall, failed", [
    (5.59, 10.39, []),
    (5.61, 10.39, ["rise"]),
    (5.59, 10.41, ["fall"]),
])
def test_sigma_limit(rise, fall, failed):
    messages = sampler_offset.verdicts(summary_with(rise * PS, fall * PS), sampler_offset.SIGMA_LIMIT)
    assert [test for test in sampler_offset.TESTS if any(f"on a {test} of D" in text for text in messages)] == failed


def test_no_limit_for_another_cell():
    assert sampler_offset.verdicts(summary_with(50 * PS, 50 * PS), None) == []


@pytest.mark.parametrize("slew, passed", [(65.9, True), (66.1, False), (54.1, True), (53.9, False)])
def test_clock_slew_band(slew, passed):
    assert (sampler_offset.verdicts(summary_with(5 * PS, 5 * PS, slew * PS)) == []) == passed


# waveforms

def test_one_crossing_is_read():
    time = [0.0, 1.0, 2.0, 3.0]
    assert sampler_offset.crossing(time, [0.0, 0.0, 1.8, 1.8], 0.9, True, 0, 3) == pytest.approx(1.5)
    assert sampler_offset.crossing(time, [1.8, 1.8, 0.0, 0.0], 0.9, False, 0, 3) == pytest.approx(1.5)


@pytest.mark.parametrize("values, rising", [
    ([0.0, 0.0, 0.0, 0.0], True),
    ([0.0, 1.8, 0.0, 1.8], True),
    ([0.0, 0.0, 1.8, 1.8], False),
])
def test_no_crossing_or_two_fail(values, rising):
    with pytest.raises(BenchError, match="not one"):
        sampler_offset.crossing([0.0, 1.0, 2.0, 3.0], values, 0.9, rising, 0, 3)


def test_missing_vector_fails():
    time = [0.0, 1e-9]
    with pytest.raises(BenchError, match=r"holds no v\(tap0\)"):
        sampler_offset.read_test(time, {"v(clk0)": [0, 1.8], "v(q0)": [0, 0]}, "0", "rise", 1.8)


def test_value_outside_the_transient_fails():
    with pytest.raises(BenchError, match="outside"):
        sampler_offset.value_at([0.0, 1e-9], [0.0, 1.8], 2e-9)


def test_lead_outside_its_range_fails():
    with pytest.raises(BenchError, match="outside"):
        sampler_offset.data_points("rise", sampler_offset.LEAD_RANGE[1] + PS, 1.8)


# netlists

def test_q_driver_of_the_extracted_sampler():
    cell = sampler_offset.Cell(EXTRACTED / "tdc_samp_dff_1.spice", sampler_offset.SAMPLER_PORTS)
    gates = sampler_offset.q_driver(cell)
    pieces = sampler_offset.connected(cell, gates[0])
    assert all(gate.lower() in pieces for gate in gates)


def test_q_driven_from_two_nets_fails():
    cell = sampler_offset.Cell(CASES / "q_two_drivers.spice", sampler_offset.SAMPLER_PORTS)
    with pytest.raises(BenchError, match="not from one net"):
        sampler_offset.q_driver(cell)


def test_error_line_from_the_library_fails(tmp_path):
    session = ngspice_shared.Session.__new__(ngspice_shared.Session)
    session.folder, session.exited, session.checked = tmp_path, None, 0
    session.lines = ["Error: unknown subckt: xdut0 clk0 tap0 q0 vpwr 0 vpwr 0 nokit_dff"]
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        session.check("source deck.sp")


def run(*arguments):
    return subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], capture_output=True, text=True,
                          timeout=900)


@pytest.mark.parametrize("netlist, message", [
    ("missing.spice", "no netlist"),
    ("no_ends.spice", "no .ends"),
])
def test_missing_or_garbled_netlist_writes_nothing(tmp_path, netlist, message):
    work = tmp_path / "work"
    result = run("--netlist", CASES / netlist, "--work", work, "--samples", 1)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not (work / "sampler_offset.json").exists()


# one offset against a second deck that steps D by 0.5 ps and reads Q

STEP = 0.5 * PS
STEPS = 9


def stepped_deck(bench, test, leads):
    lines = sampler_offset.deck(bench, "tt", [sampler_offset.Instance("0", test)], "stepped").splitlines()[:-1]
    vdd = bench.corner.vdd
    lines += [".control", "save v(clk0) v(q0) v(tap0)"]
    for number, lead in enumerate(leads):
        points = sampler_offset.pwl_points(sampler_offset.data_points(test, lead, vdd))
        lines += [
            f"alter @vd0[pwl] = [ {points} ]",
            f"echo sample {number}",
            f"tran {sampler_offset.TIME_STEP:g} {sampler_offset.STOP_TIME:g}",
            f"meas tran clock when v(clk0)={vdd / 2:g} rise=1",
            f"meas tran data when v(tap0)={vdd / 2:g} {test}=1",
            f"let read = clock + {sampler_offset.READ_AFTER:g}",
            "meas tran q find v(q0) at=$&read",
            "destroy all",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@pytest.mark.ngspice
@pytest.mark.parametrize("test", sampler_offset.TESTS)
def test_nominal_offset_against_a_stepped_deck(tmp_path, test):
    bench = sampler_offset.read_bench(EXTRACTED / "tdc_samp_dff_1.spice", EXTRACTED)
    found = sampler_offset.in_process(sampler_offset.nominal_run, bench, tmp_path / "search")["offsets"][test]
    centre = round(found["lead"] / STEP) * STEP
    leads = [centre + (index - STEPS // 2) * STEP for index in range(STEPS)]
    log = ngspice.run(stepped_deck(bench, test, leads), tmp_path / "stepped")
    read = ngspice.samples(log, ["q", "clock", "data"], range(STEPS))
    half = bench.corner.vdd / 2
    taken = [(read[str(number)]["q"] > half) == (test == "rise") for number in range(STEPS)]
    assert taken == sorted(taken), f"Q does not flip once along the steps: {taken}"
    assert any(taken) and not all(taken)
    flip = leads[taken.index(True)]
    # the bisection's own result stands half its resolution from the boundary it found
    slack = sampler_offset.RESOLUTION
    assert flip - STEP - slack <= found["lead"] <= flip + slack
    at_flip = read[str(taken.index(True))]
    offset = at_flip["clock"] - at_flip["data"]
    assert offset - STEP - slack <= found["offset"] <= offset + slack
