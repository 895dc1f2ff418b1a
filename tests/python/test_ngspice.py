import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "ngspice"
sys.path.insert(0, str(ROOT / "benches"))

import ngspice

VDD = 1.8


def deck(case, *commands, stop="20n"):
    lines = [f"{case} test", f".include {CASES / case}", ".control", f"tran 1p {stop}", *commands, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(tmp_path, case, statements, stop="20n"):
    log = ngspice.run(deck(case, *statements.values(), stop=stop), tmp_path / "run")
    return ngspice.measurements(log, list(statements))


def close(value, expected, tolerance=0.01):
    return abs(value - expected) <= tolerance * abs(expected)


# analytic references

def test_ramps_in_both_senses(tmp_path):
    statements = {
        "rise": ngspice.delay("rise", "in", "rise", "out", "rise", VDD),
        "fall": ngspice.delay("fall", "in", "fall", "out", "fall", VDD),
        "inverting": ngspice.delay("inverting", "in", "rise", "out", "fall", VDD),
        "in_rise": ngspice.slew("in_rise", "in", "rise", VDD),
        "in_fall": ngspice.slew("in_fall", "in", "fall", VDD),
        "out_rise": ngspice.slew("out_rise", "out", "rise", VDD),
        "out_fall": ngspice.slew("out_fall", "out", "fall", VDD),
    }
    values = measured(tmp_path, "ramps.spice", statements, stop="10n")

    # 50% points: in 1.1 and 5.2 ns, out 2.15 and 7.3 ns; 20-80% is 0.6 of each ramp
    expected = {
        "rise": 1.05e-9,
        "fall": 2.1e-9,
        "inverting": 6.2e-9,
        "in_rise": 0.12e-9,
        "in_fall": 0.24e-9,
        "out_rise": 0.18e-9,
        "out_fall": 0.36e-9,
    }
    for name, value in expected.items():
        assert close(values[name], value), (name, values[name], value)


def test_rc_step_in_both_senses(tmp_path):
    statements = {
        "rise": ngspice.delay("rise", "in", "rise", "out", "rise", VDD),
        "fall": ngspice.delay("fall", "in", "fall", "out", "fall", VDD),
        "out_rise": ngspice.slew("out_rise", "out", "rise", VDD),
        "out_fall": ngspice.slew("out_fall", "out", "fall", VDD),
    }
    values = measured(tmp_path, "rc.spice", statements)
    tau = 1e3 * 1e-12
    for name in ("rise", "fall"):
        assert close(values[name], tau * math.log(2)), (name, values[name])
    for name in ("out_rise", "out_fall"):
        assert close(values[name], tau * math.log(4)), (name, values[name])


def test_edge_names():
    with pytest.raises(ValueError):
        ngspice.delay("d", "in", "up", "out", "rise", VDD)
    with pytest.raises(ValueError):
        ngspice.slew("s", "out", "cross", VDD)


# failures

def test_missing_netlist(tmp_path):
    text = f"missing\n.include {tmp_path / 'absent.spice'}\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="no netlist"):
        ngspice.run(text, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_ngspice_exit_status(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited with"):
        ngspice.run(deck("unknown_subckt.spice"), tmp_path / "run")


def test_error_line_with_exit_status_zero(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not a valid resistor"):
        ngspice.run(deck("bad_resistor.spice", stop="2n"), tmp_path / "run")


def test_tref_warning_of_the_kit_passes(tmp_path):
    log = ngspice.run(deck("tref_resistor.spice", stop="2n"), tmp_path / "run")
    assert "unrecognized parameter (tref) - ignored" in (tmp_path / "run" / "deck.err").read_text()
    assert "No. of Data Rows" in log


def test_measurement_that_never_triggers(tmp_path):
    # in falls once only
    statement = ngspice.delay("second", "in", "fall", "out", "fall", VDD).replace("fall=1", "fall=2", 1)
    with pytest.raises(ngspice.SimulationError, match="measurement second never triggered"):
        ngspice.run(deck("ramps.spice", statement, stop="10n"), tmp_path / "run")


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled_value.txt", "cannot parse the value '6.93.0969e-10' of measurement fall"),
        ("truncated_line.txt", "cannot parse the value 'targ=' of measurement fall"),
        ("nan_value.txt", "measurement rise is nan"),
    ],
)
def test_unparsed_result_line(case, message):
    log = (CASES / case).read_text()
    with pytest.raises(ngspice.SimulationError, match=message.replace("(", r"\(")):
        ngspice.measurements(log, ["rise", "fall"])


def test_integral_result_line():
    log = "charge              =  2.69045e-16 from=  0.00000e+00 to=  5.00000e-09\n"
    assert ngspice.measurements(log, ["charge"]) == {"charge": 2.69045e-16}
    with pytest.raises(ngspice.SimulationError, match="cannot parse"):
        ngspice.measurements("charge = 2.69045e-16 from= 0.0\n", ["charge"])


def test_missing_result():
    log = (CASES / "garbled_value.txt").read_text()
    with pytest.raises(ngspice.SimulationError, match="no result for slew"):
        ngspice.measurements(log, ["rise", "slew"])


def test_failed_line_in_a_log():
    log = "sample 3\n meas tran rise trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!\n"
    with pytest.raises(ngspice.SimulationError, match="rise never triggered in sample 3"):
        ngspice.samples(log, ["rise"], [3])


def test_sample_blocks():
    log = "\n".join([
        "sample 1",
        "rise = 1.0e-10 targ= 2e-10 trig= 1e-10",
        "sample 2",
        "rise = 2.0e-10 targ= 3e-10 trig= 1e-10",
    ])
    assert ngspice.samples(log, ["rise"], [1, 2]) == {"1": {"rise": 1e-10}, "2": {"rise": 2e-10}}
    with pytest.raises(ngspice.SimulationError, match="no results for sample 3"):
        ngspice.samples(log, ["rise"], [1, 2, 3])
    with pytest.raises(ngspice.SimulationError, match="unexpected samples 2"):
        ngspice.samples(log, ["rise"], [1])
    with pytest.raises(ngspice.SimulationError, match="appears twice"):
        ngspice.samples(log + "\nsample 1\n", ["rise"], [1, 2])


def test_kit_sections():
    assert ngspice.library_line("tt_mm").endswith("sky130.lib.spice tt_mm")
    with pytest.raises(ngspice.SimulationError, match="has no section nokit"):
        ngspice.library_line("nokit")


# trimmed model library

def inverter_deck(library):
    return "\n".join([
        "trimmed library test", library, f".include {CASES / 'inverter_kit.spice'}", "Vdd vdd 0 1.8",
        "Vin in 0 pwl(0 0 100p 0 140p 1.8 1n 1.8 1.04n 0)", "X1 in out vdd 0 inverter_kit", "Cload out 0 2f",
        ".control", "tran 1p 2n",
        ngspice.delay("fall", "in", "rise", "out", "fall", VDD), ngspice.delay("rise", "in", "fall", "out", "rise", VDD),
        ".endc", ".end"]) + "\n"


def test_trimmed_library_holds_the_named_transistors_only():
    line = ngspice.library_line("tt", [CASES / "inverter_kit.spice"])
    fields = line.split()
    assert fields[0] == ".lib" and fields[2] == "tt"
    folder = Path(fields[1]).parent
    assert not folder.is_relative_to(ROOT)
    subcircuits = [text.split()[1] for text in (folder / "fets.spice").read_text().splitlines()
                   if text.lower().startswith(".subckt")]
    assert subcircuits == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]

    # every other file of the section stays, by its path in the kit
    section = Path(fields[1]).read_text().splitlines()
    assert ".include fets.spice" in section
    assert not any(text.endswith("models_fet.spice") for text in section)
    assert any(text.endswith("corners/tt.spice") for text in section)


def test_trimmed_library_names_devices_and_sections():
    line = ngspice.library_line("ss", [], ["sky130_fd_pr__pfet_01v8_hvt"])
    fets = Path(line.split()[1]).parent / "fets.spice"
    assert [text.split()[1] for text in fets.read_text().splitlines() if text.lower().startswith(".subckt")] == [
        "sky130_fd_pr__pfet_01v8_hvt"]
    with pytest.raises(ngspice.SimulationError, match="has no section nokit"):
        ngspice.library_line("nokit", [CASES / "inverter_kit.spice"])
    with pytest.raises(ngspice.SimulationError, match="names a transistor of the kit"):
        ngspice.library_line("tt", [CASES / "no_kit_device.spice"])
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        ngspice.library_line("tt", [CASES / "absent.spice"])


@pytest.mark.ngspice
def test_trimmed_library_gives_the_same_delays(tmp_path):
    full = ngspice.measurements(ngspice.run(inverter_deck(ngspice.library_line("tt")), tmp_path / "full"),
                                ["rise", "fall"])
    trimmed = ngspice.measurements(
        ngspice.run(inverter_deck(ngspice.library_line("tt", [CASES / "inverter_kit.spice"])), tmp_path / "trimmed"),
        ["rise", "fall"])
    assert trimmed == full
    assert 5e-12 < full["fall"] < 100e-12 and 5e-12 < full["rise"] < 100e-12
