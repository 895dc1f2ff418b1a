import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sampler"
BENCH = ROOT / "benches" / "sampler.py"
STAND_IN = ROOT / "cells" / "tdc_samp_dff_1" / "tdc_samp_dff_1.spice"
EXTRACTED = ROOT / "build" / "extracted"
sys.path.insert(0, str(ROOT / "benches"))

import ngspice
import sampler
import stage_mc

TT = sampler.CORNERS[0]
VDD = TT.vdd


@pytest.fixture(scope="module")
def stand_in():
    return sampler.fixture(sampler.SAMPLER, STAND_IN, EXTRACTED)


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(BENCH), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=600,
    )


def refused(result, message, out):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert not (out / "sampler.json").exists()
    assert not (out / "sampler.txt").exists()


def tap_cells(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in (sampler.TAP_NAND, sampler.TAP_INV):
        shutil.copy(EXTRACTED / f"{name}.spice", folder)
    return folder


# netlists

def test_stand_in(stand_in):
    assert stand_in.sampler.name == "tdc_samp_dff_1"
    assert stand_in.sampler.ports == ["CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"]
    assert (stand_in.nand.name, stand_in.inv.name) == ("dly_nand2_1", "dly_inv_4")
    assert stand_in.hop == pytest.approx(472.38e-18, rel=1e-4)
    nets = dict(sampler.rails("pwr"), CLK="clk", D="d", Q="q")
    assert stand_in.sampler.instance("dut", nets) == "Xdut clk d q pwr 0 pwr 0 tdc_samp_dff_1"


@pytest.mark.parametrize(
    "name, hint",
    [
        ("tdc_samp_dff_1", "signoff extract signoff/beadline.toml tdc_samp_dff_1"),
        ("sky130_fd_sc_hd__dfxtp_1", "signoff extract benches/kit/kit.toml sky130_fd_sc_hd__dfxtp_1"),
    ],
)
def test_missing_extracted_sampler(tmp_path, name, hint):
    folder = tap_cells(tmp_path / "extracted")
    with pytest.raises(stage_mc.BenchError, match=f"no netlist {folder / name}.spice \\({hint} writes it\\)"):
        sampler.fixture(name, None, folder)


def test_missing_netlist_option(tmp_path):
    with pytest.raises(stage_mc.BenchError, match=f"no netlist {tmp_path / 'absent.spice'}$"):
        sampler.fixture(sampler.SAMPLER, tmp_path / "absent.spice", EXTRACTED)


def test_missing_tap_cell(tmp_path):
    with pytest.raises(stage_mc.BenchError, match=r"no netlist .*dly_nand2_1.spice \(make extract writes it\)"):
        sampler.fixture(sampler.SAMPLER, STAND_IN, tmp_path)


@pytest.mark.parametrize(
    "case, message",
    [
        ("wrong_ports.spice", "expected CLK D Q VPWR VGND VPB VNB in any order"),
        ("no_ends.spice", "subcircuit has no .ends"),
        ("other_name.spice", "defines samp_dff, not tdc_samp_dff_1"),
    ],
)
def test_garbled_netlist(case, message):
    with pytest.raises(stage_mc.BenchError, match=message):
        sampler.fixture(sampler.SAMPLER, CASES / case, EXTRACTED)


def test_hop_from_a_missing_or_garbled_tech_file(tmp_path):
    with pytest.raises(stage_mc.BenchError, match="cannot read"):
        stage_mc.hop_capacitance(tmp_path / "absent.tech")
    with pytest.raises(stage_mc.BenchError, match="no extract section"):
        stage_mc.hop_capacitance(CASES / "garbled.tech")


def test_unknown_kit_section(stand_in):
    nokit = sampler.Corner("nokit", "nokit", 1.8, 25)
    with pytest.raises(ngspice.SimulationError, match="has no section nokit"):
        sampler.timing_deck(stand_in, nokit)


# stimulus

def test_clock_ramp():
    text = sampler.waveform("clock", "n", 0, [(1e-9, 1), (3e-9, 0)], sampler.CLOCK_RAMP, 1.8)
    assert text == "Vclock n 0 pwl(0 0 9.5e-10 0 1.05e-09 1.8 2.95e-09 1.8 3.05e-09 0)"
    assert sampler.CLOCK_RAMP * 0.6 == pytest.approx(60e-12)
    with pytest.raises(stage_mc.BenchError, match="overlap"):
        sampler.waveform("clock", "n", 0, [(1e-9, 1), (1.05e-9, 0)], sampler.CLOCK_RAMP, 1.8)


def level_at(edges, initial, moment):
    level = initial
    for when, value in edges:
        if when <= moment:
            level = value
    return level


def test_function_pattern_moves_d_against_both_clock_levels():
    clock = sampler.clock_edges(sampler.FUNCTION_FIRST_EDGE, sampler.FUNCTION_PERIOD, len(sampler.FUNCTION_VALUES))
    data = sampler.function_data_edges()
    rises = [moment for moment, value in clock if value == 1]

    # D is steady for 0.9 ns either side of each rising edge, at the value Q must take
    for rise, value in zip(rises, sampler.FUNCTION_VALUES):
        assert all(abs(moment - rise) >= 0.9e-9 for moment, _ in data)
        assert level_at(data, 0, rise) == value

    # every hold window sees D change with CLK high and with CLK low
    for index, value, start, stop in sampler.function_windows():
        levels = {level_at(clock, 0, moment) for moment, _ in data if start < moment < stop}
        assert levels == {0, 1}, index
        assert value == sampler.FUNCTION_VALUES[index]


def test_energy_window_holds_one_edge_of_each_kind_per_cycle():
    start, stop = sampler.energy_window()
    cycles = sampler.measured_cycles()
    assert cycles == 2
    assert stop - start == pytest.approx(cycles * sampler.ENERGY_PERIOD)
    clock = sampler.clock_edges(sampler.ENERGY_FIRST_EDGE, sampler.ENERGY_PERIOD, sampler.ENERGY_EDGES)
    values = sampler.energy_values("d_toggling")
    data = [(moment, value) for moment, value in sampler.energy_data_edges(values) if moment > 0]
    inside = [moment for moment, _ in clock + data if start < moment < stop]
    assert len(inside) == 3 * cycles
    assert min(abs(moment - edge) for moment in (start, stop) for edge, _ in clock + data) > 0.49e-9
    assert sampler.charged_edges(values) == 1
    assert sampler.charged_edges(sampler.energy_values("d_low")) == 0
    assert sampler.charged_edges(sampler.energy_values("d_high")) == 0


def test_counting_from_a_time():
    statement = sampler.from_time(ngspice.delay("cq", "clk", "rise", "q", "fall", 1.8), 4.9e-9)
    assert statement == "meas tran cq trig v(clk) val=0.9 td=4.9e-09 rise=1 targ v(q) val=0.9 td=4.9e-09 fall=1"


# limits

def window(value, high, low):
    return [(0, value, 1e-9, 2e-9)], {"function_high_0": high, "function_low_0": low}


@pytest.mark.parametrize(
    "value, high, low, fails",
    [
        (0, 0.1799, -0.01, False),
        (0, 0.1801, -0.01, True),
        (1, 1.81, 1.6201, False),
        (1, 1.81, 1.6199, True),
    ],
)
def test_hold_limit(value, high, low, fails):
    windows, found = window(value, high, low)
    if fails:
        with pytest.raises(stage_mc.BenchError, match=f"Q must hold {value} after rising edge 0"):
            sampler.check_function("cell tt", windows, found, VDD, "function_")
    else:
        assert sampler.check_function("cell tt", windows, found, VDD, "function_")["edge"] == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_hold_window(order):
    windows = [(index, 0, 1e-9, 2e-9) for index in order]
    found = {"function_low_0": 0.0, "function_low_1": 0.0}

    found.update({"function_high_0": 0.05, "function_high_1": 0.02})
    assert sampler.check_function("cell tt", windows, found, VDD, "function_") == {"edge": 0, "level": 0, "volts": 0.05}

    found.update({"function_high_0": 0.3, "function_high_1": 0.5})
    with pytest.raises(stage_mc.BenchError, match="after rising edge 1, but comes 0.5 V"):
        sampler.check_function("cell tt", windows, found, VDD, "function_")


@pytest.mark.parametrize(
    "ratio, agreed",
    [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False), (2.0, False), (0.5, False)],
)
def test_agreement_bound(ratio, agreed):
    charged = {"rise": 1e-15, "fall": 1e-15}
    lumped = {"rise": ratio * 1e-15, "fall": 1e-15}
    ratios, farthest, result = sampler.agreement(charged, lumped)
    assert result is agreed
    assert farthest == "rise"
    assert ratios["rise"] == pytest.approx(ratio)


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_farthest_edge(edges):
    first, second = edges
    charged = {first: 2e-15, second: 2e-15}
    lumped = {first: 1.8e-15, second: 2.3e-15}
    assert sampler.agreement(charged, lumped)[1] == second


@pytest.mark.parametrize("swing, fails", [(1.6201, False), (1.6199, True), (-1.6201, False), (-1.6199, True)])
def test_swing_limit(swing, fails):
    if fails:
        with pytest.raises(stage_mc.BenchError, match="not the supply"):
            sampler.pin_capacitance(swing * 1e-15, 0.0, swing, VDD)
    else:
        assert sampler.pin_capacitance(swing * 1e-15, 0.0, swing, VDD) == pytest.approx(1e-15)


def test_charge_against_the_swing_is_no_capacitance():
    with pytest.raises(stage_mc.BenchError, match="is no capacitance"):
        sampler.pin_capacitance(-1e-15, 0.0, 1.8, VDD)


def linear_delays(targets, slope, calls):
    def below(step, points):
        calls.append(step)
        return {edge: slope * points[edge] < targets[edge] for edge in targets}
    return below


def test_bisection_finds_each_edge():
    calls = []
    targets = {"rise": 300.3, "fall": 1000.7}
    points = sampler.bisect(linear_delays(targets, 1.0, calls), 0, 4096, 12)
    assert calls == list(range(12))
    assert points == {"rise": 300.5, "fall": 1000.5}


@pytest.mark.parametrize("target", [5000.0, 0.5])
def test_bisection_past_either_end(target):
    below = linear_delays({"rise": 300.0, "fall": target}, 1.0, [])
    with pytest.raises(stage_mc.BenchError, match="the fall edge's point lies outside 0 to 4096"):
        sampler.bisect(below, 0, 4096, 12)


# arithmetic

def test_charge_over_swing_by_hand():
    # 2.25 fC into the pin over a full swing of 1.8 V is 1.25 fF, in either sense
    assert sampler.pin_capacitance(2.25e-15, 0.0, 1.8, VDD) == pytest.approx(1.25e-15)
    assert sampler.pin_capacitance(-2.25e-15, 1.8, 0.0, VDD) == pytest.approx(1.25e-15)


def test_cycle_energy_by_hand():
    # 30 fC from 1.8 V over two cycles is 54 fJ; one rise of 5 fF draws 16.2 fJ of it
    assert sampler.cycle_energy(30e-15, 1.8, 2, 1, 5e-15) == pytest.approx(18.9e-15)
    assert sampler.cycle_energy(30e-15, 1.8, 2, 0, 5e-15) == pytest.approx(27e-15)


@pytest.mark.ngspice
def test_known_waveforms(tmp_path):
    # a 2 fF pin on the bench's clock source, and a supply sink of 10 fC triangles (100 uA for 200 ps) once a
    # cycle, one of which falls before the energy window
    sink = "0 0 0.9n 0 1n 100u 1.1n 0 4.9n 0 5n 100u 5.1n 0 8.9n 0 9n 100u 9.1n 0"
    lines = ["known charge and energy", "Vpwr vpwr 0 1.8"]
    lines += sampler.clock_source("_pin", sampler.CLOCK_PIN_EDGES, 1.8)
    lines += ["Cpin clk_pin 0 2f", "Vsupply_d_toggling vpwr pwr_d_toggling 0", f"Isink pwr_d_toggling 0 pwl({sink})"]
    measurements = []
    for (moment, _), edge in zip(sampler.CLOCK_PIN_EDGES[2:], sampler.EDGES):
        measurements += sampler.charge_measurements(f"clk_{edge}", "vsense_clk_pin", "clk_pin",
                                                    moment - sampler.CLOCK_RAMP / 2)
    measurements.append(sampler.supply_measurement("_d_toggling"))
    deck = "\n".join(lines + [".control", "tran 5p 12n", *measurements, ".endc", ".end"]) + "\n"
    names = [name for edge in sampler.EDGES for name in sampler.charge_names(f"clk_{edge}")] + ["supply_d_toggling"]
    found = ngspice.measurements(ngspice.run(deck, tmp_path / "known"), names)

    for edge in sampler.EDGES:
        charge, before, after = (found[name] for name in sampler.charge_names(f"clk_{edge}"))
        assert sampler.pin_capacitance(charge, before, after, 1.8) == pytest.approx(2e-15, rel=1e-3)
    energy = sampler.cycle_energy(found["supply_d_toggling"], 1.8, sampler.measured_cycles(), 1, sampler.LOAD)
    assert energy == pytest.approx((1.8 * 20e-15 - 5e-15 * 1.8 ** 2) / 2, rel=1e-3)


# logs

def logged(monkeypatch, case, *replacements):
    text = (CASES / case).read_text()
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: text)


def test_extreme_result_line():
    log = "function_high_0     =  3.673233e-04 at=  3.117500e-09\n"
    assert ngspice.measurements(log, ["function_high_0"]) == {"function_high_0": 3.673233e-04}
    with pytest.raises(ngspice.SimulationError, match="cannot parse"):
        ngspice.measurements("function_high_0 = 3.673233e-04 at=\n", ["function_high_0"])


def test_timing_figures_from_a_log(monkeypatch, stand_in, tmp_path):
    logged(monkeypatch, "timing_tt.txt")
    figures = sampler.run_timing(stand_in, TT, tmp_path)
    assert figures["clock_to_q"] == {"rise": 2.020576e-10, "fall": 2.100998e-10}
    assert figures["clk_capacitance"]["rise"] == pytest.approx(2.27224e-15 / (1.8 - 2.97785e-14))
    assert figures["clk_capacitance"]["fall"] == pytest.approx(2.27141e-15 / 1.8)
    assert figures["energy"]["d_low"] == pytest.approx(1.8 * 2.19613e-14 / 2)
    assert figures["energy"]["d_toggling"] == pytest.approx((1.8 * 6.30360e-14 - 5e-15 * 1.8 ** 2) / 2)
    assert figures["hold"]["volts"] == pytest.approx(1.8 - 1.799239)


@pytest.mark.parametrize(
    "old, new, error, message",
    [
        ("function_high_0     =  3.673233e-04", "function_high_0     =  1.5", stage_mc.BenchError,
         "tdc_samp_dff_1 tt: Q must hold 0 after rising edge 0"),
        ("d_high_low_1        =  1.799213e+00", "d_high_low_1        =  2.0e-01", stage_mc.BenchError,
         "tdc_samp_dff_1 tt d high: Q must hold 1 after rising edge 1"),
        ("clk_fall_after      =  0.000000e+00\n", "", ngspice.SimulationError, "no result for clk_fall_after"),
        ("2.100998e-10 targ", "2.1009.98e-10 targ", ngspice.SimulationError, "cannot parse the value '2.1009.98e-10'"),
        ("clock_to_q_fall     =  2.100998e-10 targ=  9.210100e-09 trig=  9.000000e-09",
         "meas tran clock_to_q_fall trig v(clk_function) val=0.9 td=8.9e-09 rise=1 targ v(q_function) val=0.9 "
         "td=8.9e-09 fall=1 failed!", ngspice.SimulationError, "clock_to_q_fall never triggered"),
    ],
)
def test_faults_in_a_timing_log(monkeypatch, stand_in, tmp_path, old, new, error, message):
    logged(monkeypatch, "timing_tt.txt", (old, new))
    with pytest.raises(error, match=message):
        sampler.run_timing(stand_in, TT, tmp_path)


def test_data_figures_from_a_log(monkeypatch, stand_in, tmp_path):
    logged(monkeypatch, "data_tt.txt")
    figures = sampler.run_data(stand_in, TT, tmp_path)
    lumped = figures["lumped"]
    assert lumped["capacitance"]["rise"] == pytest.approx(227.5 * 20e-15 / 4096)
    assert lumped["capacitance"]["fall"] == pytest.approx(219.5 * 20e-15 / 4096)
    assert figures["d_capacitance"]["rise"] == pytest.approx(2.27536e-15 / (1.8 - 4.031419e-07))
    assert lumped["ratio"]["fall"] == pytest.approx(lumped["capacitance"]["fall"] / figures["d_capacitance"]["fall"])
    assert lumped["agreed"] and lumped["farthest"] == "fall"
    assert figures["tap_delay"] == {"rise": 4.459365e-11, "fall": 3.478664e-11}


def test_data_log_with_a_step_that_went_elsewhere(monkeypatch, stand_in, tmp_path):
    logged(monkeypatch, "data_tt.txt", ("units_rise = 256", "units_rise = 300"))
    with pytest.raises(stage_mc.BenchError, match="step 3 of the bisection ran 300 units on the rise edge, not 256"):
        sampler.run_data(stand_in, TT, tmp_path)


def test_data_log_with_a_step_missing(monkeypatch, stand_in, tmp_path):
    text = (CASES / "data_tt.txt").read_text()
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: text.split("sample 11\n")[0])
    with pytest.raises(ngspice.SimulationError, match="no results for sample 11"):
        sampler.run_data(stand_in, TT, tmp_path)


def test_data_log_past_the_largest_capacitor(monkeypatch, stand_in, tmp_path):
    # the lumped delay stays short of the sampler's, so ngspice moved up every step
    text = (CASES / "data_tt.txt").read_text()
    blocks = text.split("sample ")[1:]
    lower, rebuilt = 0, []
    for step, block in enumerate(blocks):
        middle = (lower + 4096) // 2
        lines = [f"sample {step}", f"units_rise = {middle}", f"units_fall = {middle}"]
        lines += [line for line in block.splitlines()[1:] if not line.startswith("units_")]
        lines = [re.sub(r"= +\S+", "= 1.0e-12", line, count=1) if line.startswith("lumped_delay_rise") else line
                 for line in lines]
        rebuilt.append("\n".join(lines))
        lower = middle
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "\n".join(rebuilt) + "\n")
    with pytest.raises(stage_mc.BenchError, match="no capacitor from 0 to 20 fF gives the sampler's tap delay"):
        sampler.run_data(stand_in, TT, tmp_path)


def test_table():
    figures = {
        "clock_to_q": {"rise": 2.02e-10, "fall": 2.1e-10},
        "q_slew": {"rise": 8e-11, "fall": 4.5e-11},
        "d_capacitance": {"rise": 1.26e-15, "fall": 1.27e-15},
        "clk_capacitance": {"rise": 1.26e-15, "fall": 1.26e-15},
        "energy": {"d_low": 1.977e-14, "d_high": 1.977e-14, "d_toggling": 4.863e-14},
        "lumped": {"capacitance": {"rise": 1.11e-15, "fall": 1.07e-15}, "ratio": {"rise": 0.879, "fall": 0.847}},
        "tap_delay": {"rise": 4.46e-11, "fall": 3.48e-11},
        "d_slew": {"rise": 3.52e-11, "fall": 2.37e-11},
        "hold": {"volts": 7.6e-4},
    }
    summary = {
        "tdc_samp_dff_1": {"corners": {"tt": figures, "ss": figures}},
        "sky130_fd_sc_hd__dfxtp_1": {"corners": {"tt": figures}},
    }
    lines = sampler.table(summary).splitlines()
    assert lines[0].split() == ["figure", "unit", "tdc_samp_dff_1", "tdc_samp_dff_1", "dfxtp_1"]
    assert lines[1].split() == ["tt", "ss", "tt"]
    assert lines[2].split() == ["CLK", "to", "Q", "rise", "ps", "202.00", "202.00", "202.00"]
    assert lines[15].split()[-1] == "0.879"
    assert len(lines) == 2 + len(sampler.ROWS)


# the script

def test_script_refuses_a_missing_netlist(tmp_path):
    result = run("--netlist", tmp_path / "absent.spice", "--cell", "tdc_samp_dff_1", "--corner", "tt", "--out", tmp_path)
    refused(result, f"no netlist {tmp_path / 'absent.spice'}", tmp_path)


def test_script_refuses_a_missing_extracted_sampler(tmp_path):
    folder = tap_cells(tmp_path / "extracted")
    result = run("--extracted", folder, "--cell", "tdc_samp_dff_1", "--out", tmp_path)
    refused(result, f"no netlist {folder / 'tdc_samp_dff_1.spice'} (signoff extract", tmp_path)


def test_script_refuses_no_jobs(tmp_path):
    result = run("--netlist", STAND_IN, "--jobs", 0, "--out", tmp_path)
    refused(result, "--jobs must be at least 1", tmp_path)


def test_script_refuses_a_netlist_for_a_cell_left_out(tmp_path):
    result = run("--netlist", STAND_IN, "--cell", "sky130_fd_sc_hd__dfxtp_1", "--out", tmp_path)
    refused(result, "--netlist is the netlist of tdc_samp_dff_1, which this run leaves out", tmp_path)


@pytest.mark.ngspice
def test_script_fails_on_an_ngspice_error(tmp_path):
    result = run("--netlist", CASES / "unknown_model.spice", "--cell", "tdc_samp_dff_1", "--corner", "tt",
                 "--jobs", 2, "--out", tmp_path)
    refused(result, f"sampler: ngspice exited with 1 in {tmp_path / 'runs' / 'tdc_samp_dff_1_tt_timing'}", tmp_path)


@pytest.mark.ngspice
def test_a_latch_fails_the_function_check(tmp_path):
    latch = sampler.fixture(sampler.SAMPLER, CASES / "low_latch.spice", EXTRACTED)
    with pytest.raises(stage_mc.BenchError, match="tdc_samp_dff_1 tt: Q must hold 0 after rising edge 0, but comes 1."):
        sampler.run_timing(latch, TT, tmp_path / "latch")


@pytest.mark.ngspice
def test_whole_bench_on_the_stand_in(tmp_path):
    result = run("--netlist", STAND_IN, "--cell", "tdc_samp_dff_1", "--corner", "tt", "--jobs", 2, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "sampler.txt").read_text()
    assert result.stdout.startswith(text)
    assert text.splitlines()[0].split() == ["figure", "unit", "tdc_samp_dff_1"]

    figures = json.loads((tmp_path / "sampler.json").read_text())["cells"]["tdc_samp_dff_1"]["corners"]["tt"]
    assert 100e-12 < figures["clock_to_q"]["rise"] < 400e-12
    assert 100e-12 < figures["clock_to_q"]["fall"] < 400e-12
    # D enters a 1.10 and 0.84 um inverter, CLK one of 0.55 and 0.42 um
    for pin, low, high in (("d_capacitance", 1.5e-15, 4e-15), ("clk_capacitance", 0.8e-15, 2e-15)):
        for edge in sampler.EDGES:
            assert low < figures[pin][edge] < high
    energy = figures["energy"]
    assert energy["d_low"] == pytest.approx(energy["d_high"], rel=0.05)
    assert energy["d_toggling"] > 1.5 * energy["d_low"]
    assert figures["lumped"]["agreed"]
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["tdc_samp_dff_1_tt_data",
                                                                           "tdc_samp_dff_1_tt_timing"]
