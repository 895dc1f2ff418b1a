import json
import math
import subprocess
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "stage"
STAGE_MC = ROOT / "benches" / "stage_mc.py"
sys.path.insert(0, str(ROOT / "benches"))

import stage_mc

NAND = CASES / "nand2_stand_in.spice"
INV = CASES / "inv_4_stand_in.spice"
SAMPLER = CASES / "sampler_stand_in.spice"
WIRING = CASES / "tap_wiring.toml"
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def sizing():
    return stage_mc.Sizing("stand_in", NAND, INV)


@pytest.fixture(scope="module")
def sampler():
    return stage_mc.Cell(SAMPLER, stage_mc.SAMPLER_PORTS)


WIRED = stage_mc.BlockWiring(2.42e-15, 0.375e-15, "make block at tests/cases/stage")


@pytest.fixture(scope="module")
def load(sampler):
    return stage_mc.TapLoad("sampler", WIRED, sampler)


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(STAGE_MC), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=600,
    )


# netlists and loads

def test_stand_in_cells(sizing):
    assert sizing.nand.name == "dly_nand2_1"
    assert sizing.inv.name == "dly_inv_4"
    assert [device.kind for device in sizing.nand.devices] == ["p", "p", "n", "n"]
    assert [device.gate for device in sizing.nand.devices] == ["A", "EN", "A", "EN"]
    assert [device.kind for device in sizing.inv.devices] == ["p", "p", "n", "n"]
    assert sizing.nand.devices[2].size == ("sky130_fd_pr__nfet_01v8", ("l", "0.15"), ("w", "0.84"))


def test_nand_without_en_top():
    sizing = stage_mc.Sizing("plain", ROOT / "benches" / "sizings" / "nand_plain.spice", INV)
    assert sizing.nand.ports == ["A", "EN", "Y", "VPWR", "VGND", "VPB", "VNB"]
    nets = {port: port.lower() for port in stage_mc.NAND_PORTS}
    assert sizing.nand.instance("n", nets) == "Xn a en y vpwr vgnd vpb vnb nand_plain"


def test_wrong_ports_are_refused():
    with pytest.raises(stage_mc.BenchError, match="expected A EN EN_TOP Y VPWR VGND VPB VNB in any order, EN_TOP optional"):
        stage_mc.Sizing("wrong", CASES / "nand2_wrong_ports.spice", INV)


def test_shifted_copy(sizing):
    text, controls = sizing.nand.shifted_copy("dut_nand")
    lines = text.splitlines()
    assert lines[0] == ".subckt dut_nand A EN EN_TOP Y VPWR VGND VPB VNB shift_0 shift_1 shift_2 shift_3"
    assert controls == ["shift_0", "shift_1", "shift_2", "shift_3"]
    assert lines[5].startswith("X2 Y shifted_gate_2 mid VNB sky130_fd_pr__nfet_01v8 ")
    assert lines[6] == "Eshift_2 shifted_gate_2 A shift_2 0 1"
    assert lines[-1] == ".ends dut_nand"


def test_stand_in_sampler(sampler):
    assert sampler.name == "tdc_samp_dff_1"
    assert sampler.ports == ["CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"]
    assert [device.gate for device in sampler.devices] == ["D", "D", "db", "db"]


def test_sampler_with_wrong_ports_is_refused():
    with pytest.raises(stage_mc.BenchError, match="expected CLK D Q VPWR VGND VPB VNB in any order$"):
        stage_mc.Cell(CASES / "sampler_wrong_ports.spice", stage_mc.SAMPLER_PORTS)


def test_missing_sampler_is_refused(tmp_path):
    with pytest.raises(stage_mc.BenchError, match=f"no netlist {tmp_path / 'absent.spice'}$"):
        stage_mc.read_sampler(tmp_path / "absent.spice", [])


def test_sampler_that_shares_a_cell_name_is_refused(sizing, tmp_path):
    clash = tmp_path / "clash.spice"
    clash.write_text(SAMPLER.read_text().replace("tdc_samp_dff_1", "dly_inv_4"))
    with pytest.raises(stage_mc.BenchError, match="sizing stand_in both define dly_inv_4"):
        stage_mc.read_sampler(clash, [sizing])


def test_a_sampler_on_every_tap(sizing, load):
    lines = stage_mc.line_netlist(sizing, load, stage_mc.NOMINAL)
    assert f"* tap load: tdc_samp_dff_1 from {SAMPLER}: D on the tap, CLK at 0 V, Q open" in lines
    assert f".include {SAMPLER}" in lines
    assert "Vclk clk 0 0" in lines
    assert not any(line.startswith("Csampler") for line in lines)

    instances = [line.split() for line in lines if line.startswith("Xsampler")]
    assert [fields[0] for fields in instances] == ["Xsampler0", "Xsampler1", "Xsampler2"]
    for slice_, fields in enumerate(instances):
        nets = dict(zip(stage_mc.SAMPLER_PORTS, fields[1:-1]))
        assert fields[-1] == "tdc_samp_dff_1"
        assert nets == {"CLK": "clk", "D": f"tap{slice_}", "Q": f"q{slice_}",
                        "VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}

        # nothing else on Q
        assert [line for line in lines if f"q{slice_}" in line.split()] == [" ".join(fields)]

    assert [line for line in lines if line.startswith("Cwiring")] == [
        "Cwiring0 tap0 0 2.42e-15", "Cwiring1 tap1 0 2.42e-15", "Cwiring2 tap2 0 2.42e-15"]
    assert [line for line in lines if line.startswith("Coutput")] == [
        "Coutput0 n0 0 3.75e-16", "Coutput1 n1 0 3.75e-16", "Coutput2 n2 0 3.75e-16"]


def test_samplers_follow_every_slice(sizing, load):
    # a sampler between the slices would shift the mismatch draws of the slices after it
    lines = stage_mc.line_netlist(sizing, load, stage_mc.MISMATCH)
    slices = [index for index, line in enumerate(lines) if line.startswith(("Xnand", "Xinv"))]
    samplers = [index for index, line in enumerate(lines) if line.startswith("Xsampler")]
    assert len(slices) == 6 and len(samplers) == 3
    assert max(slices) < min(samplers)


def test_capacitor_load(sizing):
    load = stage_mc.TapLoad("capacitor", WIRED, capacitance=1.73e-15)
    lines = stage_mc.line_netlist(sizing, load, stage_mc.NOMINAL)
    assert "* tap load: 1.73 fF, the sampler's D capacitance at the tap" in lines
    assert not any(line.startswith(("Xsampler", f".include {SAMPLER}")) for line in lines)
    assert [line for line in lines if line.startswith("Csampler")] == [
        "Csampler0 tap0 0 1.73e-15", "Csampler1 tap1 0 1.73e-15", "Csampler2 tap2 0 1.73e-15"]
    with pytest.raises(stage_mc.BenchError, match="measured on a sampler, not on a capacitor"):
        stage_mc.nominal_deck(sizing, load, sense=True)


def test_sense_source_on_the_measured_tap(sizing, load):
    deck = stage_mc.nominal_deck(sizing, load, stage_mc.SS, sense=True)
    assert "Vsense tap1 sense_tap1 0" in deck.splitlines()
    assert "Xsampler1 clk sense_tap1 q1 vpwr 0 vpwr 0 tdc_samp_dff_1" in deck.splitlines()
    assert "Vpwr vpwr 0 1.6" in deck.splitlines() and ".temp 100" in deck.splitlines()
    assert "meas tran d_charge_fall integ i(vsense) from=1.1e-09 to=2.2e-09" in deck.splitlines()


@pytest.mark.parametrize("arguments, message", [
    (("wire", WIRED), "tap load must be one of sampler, sampler_c, capacitor, not wire"),
    (("capacitor", WIRED), "a capacitor load needs a capacitance, not None"),
    (("sampler", WIRED), "a sampler load needs a sampler netlist"),
])
def test_tap_load_refused(arguments, message):
    with pytest.raises(stage_mc.BenchError, match=message):
        stage_mc.TapLoad(*arguments)


def test_capacitor_load_with_a_netlist_is_refused(sampler):
    with pytest.raises(stage_mc.BenchError, match="a capacitor load needs no netlist"):
        stage_mc.TapLoad("capacitor", WIRED, sampler, 1e-15)


# tap wiring

def test_tap_wiring_file():
    wiring = stage_mc.read_wiring(WIRING)
    assert (wiring.tap, wiring.nand_output) == (pytest.approx(2.42e-15), pytest.approx(0.375e-15))
    assert wiring.block == "make block at tests/cases/stage"


def test_committed_tap_wiring_names_its_block_run():
    wiring = stage_mc.read_wiring()
    assert 1e-15 < wiring.tap < 5e-15 and 0.1e-15 < wiring.nand_output < 1e-15
    assert wiring.block.startswith("make block at ")


@pytest.mark.parametrize("text, message", [
    (None, "no tap wiring file"),
    ("mean_ff = \n", "Invalid value"),
    ('commit = "x"\nmean_ff = 0.0\n[nand_output]\nmean_ff = 0.3\n', "mean_ff is 0.0, not a capacitance in fF"),
    ('commit = "x"\nmean_ff = "2.4"\n[nand_output]\nmean_ff = 0.3\n', "mean_ff is '2.4', not a capacitance in fF"),
    ("mean_ff = 2.4\n", "no commit of the block run"),
    ('commit = "x"\nmean_ff = 2.4\n', "no nand_output table"),
    ('commit = "x"\nmean_ff = 2.4\n[nand_output]\nmean_ff = -0.3\n', "mean_ff is -0.3, not a capacitance in fF"),
])
def test_tap_wiring_refused(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(stage_mc.BenchError, match=message):
        stage_mc.read_wiring(path)


# D capacitance of the full sampler

def charge_results(rise_charge, fall_charge, vdd=1.8, swing=1.8):
    return {
        "d_charge_rise": rise_charge, "d_before_rise": 0.0, "d_after_rise": swing,
        "d_charge_fall": fall_charge, "d_before_fall": swing, "d_after_fall": 0.0,
    }


def test_d_capacitance_is_charge_over_swing():
    # 3.06 fC over 1.8 V is 1.7 fF, and -3.24 fC over -1.8 V is 1.8 fF
    each, mean = stage_mc.d_capacitance(charge_results(3.06e-15, -3.24e-15), 1.8)
    assert each == {"rise": pytest.approx(1.7e-15), "fall": pytest.approx(1.8e-15)}
    assert mean == pytest.approx(1.75e-15)


def test_d_capacitance_refuses_a_short_swing_and_a_wrong_sign():
    with pytest.raises(stage_mc.BenchError, match="the tap swung 1.6 V on its rise edge"):
        stage_mc.d_capacitance(charge_results(3e-15, -3e-15, swing=1.6), 1.8)
    with pytest.raises(stage_mc.BenchError, match="is no capacitance"):
        stage_mc.d_capacitance(charge_results(3e-15, 3e-15), 1.8)


# stand-in check

def delays(stage, skew=5e-12):
    return {"rise": stage + skew, "fall": stage - skew}


def paired(stage_in, stage_full, seeds=(11, 12)):
    return ({str(seed): delays(stage_in + seed * 1e-13) for seed in seeds},
            {str(seed): delays(stage_full + seed * 1e-13) for seed in seeds})


@pytest.mark.parametrize("ratio, passed", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_stand_in_nominal_limit(ratio, passed):
    samples, full = paired(90e-12, 90e-12)
    check = stage_mc.pair_check(delays(90e-12 * ratio), delays(90e-12), samples, full, [11, 12])
    assert check["nominal_difference"] == pytest.approx(ratio - 1)
    assert check["mean_difference"] == pytest.approx(0, abs=1e-12)
    assert check["passed"] is passed


@pytest.mark.parametrize("ratio, passed", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_stand_in_mean_difference_limit(ratio, passed):
    # each sample differs by the same fraction, so their mean does too
    seeds = [11, 12]
    full = {str(seed): delays(90e-12 + seed * 1e-12) for seed in seeds}
    samples = {str(seed): {key: value * ratio for key, value in full[str(seed)].items()} for seed in seeds}
    check = stage_mc.pair_check(delays(90e-12), delays(90e-12), samples, full, seeds)
    assert check["mean_difference"] == pytest.approx(ratio - 1)
    assert check["passed"] is passed


def test_stand_in_pairing_is_the_largest_stray_in_either_order():
    nominal, full_nominal = delays(90e-12), delays(89e-12)
    full = {"1": delays(91e-12), "2": delays(92e-12)}
    for strays in ((0.02e-12, 0.07e-12), (0.07e-12, 0.02e-12)):
        samples = {"1": delays(92e-12 + strays[0]), "2": delays(93e-12 + strays[1])}
        check = stage_mc.pair_check(nominal, full_nominal, samples, full, [1, 2])
        assert check["pairing"] == {"rise": pytest.approx(0.07e-12), "fall": pytest.approx(0.07e-12)}


@pytest.mark.parametrize("tt, ss, chosen", [
    (0.00499, 0.00499, True), (0.00501, 0.0, False), (0.0, 0.00501, False),
    (-0.00499, -0.00499, True), (-0.00501, 0.0, False), (0.0, -0.00501, False),
])
def test_capacitor_chosen_within_the_limit_at_both_corners(tt, ss, chosen):
    assert stage_mc.fits_every_corner({"tt": tt, "ss": ss}) is chosen


def test_capacitor_choice_needs_both_corners():
    with pytest.raises(stage_mc.BenchError, match="stand-in was compared at tt, not at every one of tt, ss"):
        stage_mc.fits_every_corner({"tt": 0.001})


def test_stand_in_check_without_pairs_is_refused():
    with pytest.raises(stage_mc.BenchError, match="no paired samples"):
        stage_mc.pair_check(delays(90e-12), delays(90e-12), {}, {}, [])


def first_seed_pairs(sizing_, load, full, folder):
    seed = stage_mc.sample_seeds(stage_mc.DEFAULT_SEED, "stage", 1)
    nominal = stage_mc.run_nominal(sizing_, load, stage_mc.TT, False, folder / "nominal")
    sample = stage_mc.run_samples(stage_mc.monte_carlo_deck(sizing_, load, seed), folder / "sample", seed)
    return {key: sample[str(seed[0])][key] - nominal[key] for key in stage_mc.DELAYS}


@pytest.fixture(scope="module")
def library_pairs(tmp_path_factory):
    """The first Monte Carlo seed on the library's stage, with the full sampler, its capacitance-only twin and the
    capacitor of its D charge: each delay's shift from its own nominal run."""
    folder = tmp_path_factory.mktemp("pairs")
    for path in ("dly_nand2_1.spice", "dly_inv_4.spice", "tdc_samp_dff_1.spice", "tdc_samp_dff_1_c.spice"):
        assert (EXTRACTED / path).is_file(), f"build/extracted/{path} is not built (make extract twins)"
    sizing_ = stage_mc.Sizing("base", EXTRACTED / "dly_nand2_1.spice", EXTRACTED / "dly_inv_4.spice")
    wiring = stage_mc.read_wiring()
    full = stage_mc.TapLoad("sampler", wiring, stage_mc.Cell(EXTRACTED / "tdc_samp_dff_1.spice", stage_mc.SAMPLER_PORTS))
    twin = stage_mc.TapLoad("sampler_c", wiring,
                            stage_mc.Cell(EXTRACTED / "tdc_samp_dff_1_c.spice", stage_mc.SAMPLER_PORTS))
    found = stage_mc.run_nominal(sizing_, full, stage_mc.TT, True, folder / "charge")
    capacitor = stage_mc.TapLoad("capacitor", wiring, capacitance=stage_mc.d_capacitance(found, stage_mc.VDD)[1])

    shifts = {}
    threads = [threading.Thread(target=lambda name=name, load=load: shifts.update(
        {name: first_seed_pairs(sizing_, load, full, folder / name)})) for name, load in
        (("sampler", full), ("sampler_c", twin), ("capacitor", capacitor))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert set(shifts) == {"sampler", "sampler_c", "capacitor"}
    return shifts


@pytest.mark.ngspice
def test_twin_pairs_with_the_full_sampler(library_pairs):
    for key in stage_mc.DELAYS:
        assert abs(library_pairs["sampler_c"][key] - library_pairs["sampler"][key]) < 0.05e-12, key
        assert abs(library_pairs["sampler"][key]) > 0.2e-12, key


# the capacitor stays at its nominal value while the full sampler's own devices draw their mismatch, so on this seed
# its rise delay strays 0.049 ps from the nominal difference (0.016 ps on the fall), close to the 0.05 ps
@pytest.mark.ngspice
def test_capacitor_pairs_with_the_full_sampler(library_pairs):
    for key in stage_mc.DELAYS:
        assert abs(library_pairs["capacitor"][key] - library_pairs["sampler"][key]) < 0.05e-12, key


def test_hop_capacitance():
    # 25.78 aF/um2 over 0.14 by 5.44 um, and 40.57 aF/um along 2 (5.44 + 0.14) um
    farads, area, perimeter = stage_mc.hop_capacitance()
    assert (area, perimeter) == (25.78, 40.57)
    assert farads == pytest.approx(472.38e-18, rel=1e-4)


# device thresholds

def expected_sigma(kind, width, length):
    """One sigma of delvto from the kit's matching constants and the delvto expressions of the two models."""
    if kind == "n":
        geometry = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return 3.356e-3 / math.sqrt(width * length) * geometry
    return 5.856e-3 / math.sqrt(width * length)


def test_threshold_sigma_against_the_model_expression(sizing, tmp_path):
    pfet, nfet = sizing.nand.devices[0], sizing.nand.devices[2]
    sizes = [nfet.size, pfet.size]
    seeds = list(range(1, 7))
    results = [stage_mc.run_devices(sizes, seeds, tmp_path / "devices")]
    sigmas = stage_mc.device_sigmas(sizes, seeds, results)
    assert [item["count"] for item in sigmas] == [300, 300]

    # at VDD/2 the spread of Vgs at constant current came out 1.01 (nMOS) and 0.88 (pMOS) times the spread of
    # delvto over 504 copies; 300 copies leave about 4% on each sigma
    for item, kind, width in ((sigmas[0], "n", 0.84), (sigmas[1], "p", 1.26)):
        ratio = item["sigma"] / expected_sigma(kind, width, 0.15)
        assert 0.8 < ratio < 1.2, (kind, item["sigma"], ratio)


# stage

def test_same_seed_same_numbers(sizing, load, tmp_path):
    results = {}

    def sample(name, seeds):
        deck = stage_mc.monte_carlo_deck(sizing, load, seeds)
        results[name] = stage_mc.run_samples(deck, tmp_path / name, seeds)

    threads = [
        threading.Thread(target=sample, args=("forward", [1, 2])),
        threading.Thread(target=sample, args=("backward", [2, 1])),
    ]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    assert set(results) == {"forward", "backward"}
    assert results["forward"] == results["backward"]
    first, second = results["forward"]["1"], results["forward"]["2"]
    for key in stage_mc.DELAYS:
        assert first[key] != second[key]


def crossings(times, volts, level):
    found = []
    for index in range(1, len(times)):
        before, after = volts[index - 1] - level, volts[index] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), "rise" if after >= 0 else "fall"))
    return found


def test_stage_delay_and_sensitivity_senses(sizing, tmp_path):
    shifts = [0.02] * len(stage_mc.sensitivity_devices(sizing))
    load = stage_mc.TapLoad("capacitor", WIRED, capacitance=1.73e-15)
    deck = stage_mc.sensitivity_deck(sizing, load, shifts)
    head, tail = deck.split("destroy all\n", 1)
    deck = head + "set wr_singlescale\nset wr_vecnames\nwrdata taps.txt v(tap0) v(tap1)\ndestroy all\n" + tail
    folder = tmp_path / "sensitivity"
    results = stage_mc.run_samples(deck, folder, stage_mc.sensitivity_labels(len(shifts)))
    nominal, every, total, dut_total = stage_mc.sensitivity_figures(results, shifts)
    count = len(sizing.devices)
    assert len(every) == 3 * count
    driver, devices, following = every[:count], every[count:2 * count], every[2 * count:]

    # the nominal run's delays again, from the waveform and without ngspice's meas
    rows = (folder / "taps.txt").read_text().split("\n")
    assert rows[0].split() == ["time", "v(tap0)", "v(tap1)"]
    table = [list(map(float, row.split())) for row in rows[1:] if row.strip()]
    times = [row[0] for row in table]
    tap0 = crossings(times, [row[1] for row in table], stage_mc.VDD / 2)
    tap1 = crossings(times, [row[2] for row in table], stage_mc.VDD / 2)

    # the driver slice does not invert, so tap0 and tap1 both rise first and fall once
    assert [sense for _, sense in tap0] == ["rise", "fall"]
    assert [sense for _, sense in tap1] == ["rise", "fall"]
    rise = tap1[0][0] - tap0[0][0]
    fall = tap1[1][0] - tap0[1][0]
    assert nominal["rise"] == pytest.approx(rise, rel=2e-3)
    assert nominal["fall"] == pytest.approx(fall, rel=2e-3)
    assert 20e-12 < fall < rise < 300e-12

    # a higher threshold slows the nMOS pull-down of the NAND (rising stage) and speeds its pMOS (falling stage)
    nand_pull_up, nand_enable_up, nand_pull_down, nand_enable_down = devices[:4]
    assert nand_pull_down["rise"] > 0.5e-12
    assert abs(nand_pull_down["fall"]) < 0.1 * nand_pull_down["rise"]
    assert nand_enable_down["rise"] > 0
    assert nand_pull_up["fall"] < -0.3e-12
    assert abs(nand_pull_up["rise"]) < 0.1 * abs(nand_pull_up["fall"])
    assert abs(nand_enable_up["rise"]) < 0.01e-12 and abs(nand_enable_up["fall"]) < 0.01e-12
    assert all(device["rise"] < 0 for device in devices[4:6])
    assert all(device["fall"] > 0 for device in devices[6:])
    assert dut_total["stage"] == pytest.approx(math.sqrt(sum(device["stage"] ** 2 for device in devices)))
    assert total["stage"] == pytest.approx(math.sqrt(sum(device["stage"] ** 2 for device in every)))

    # the neighbouring slices move the stage less than its own devices do
    assert max(abs(device["stage"]) for device in driver + following) < max(abs(device["stage"]) for device in devices)
    assert total["stage"] > dut_total["stage"]


def test_agreement_band():
    figures = {key: {"mean": 90e-12, "sigma": 1e-12} for key in ("rise", "fall", "stage")}
    near = {"rise": 1.2e-12, "fall": 0.8e-12, "stage": 1.0e-12}
    far = {"rise": 1.3e-12, "fall": 1.0e-12, "stage": 1.0e-12}
    assert stage_mc.compare(figures, near, 400)[2:] == (True, True)
    assert stage_mc.compare(figures, far, 400)[2:] == (True, False)
    assert stage_mc.compare(figures, near, 20)[2:] == (False, True)
    _, error, _, _ = stage_mc.compare(figures, near, 201)
    assert error == pytest.approx(0.05)


# the script's failures

def refused(result, message, work):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert not (work / "stage_mc.json").exists()


def small(work, nand, inv, sampler=SAMPLER, wiring=WIRING):
    return ("--sizing", f"case:{nand}:{inv}", "--sampler", sampler, "--sampler-c", SAMPLER, "--samples", 4,
            "--device-samples", 4, "--pair", 2, "--wiring", wiring, "--workers", 2, "--work", work)


def test_script_refuses_a_missing_netlist(tmp_path):
    result = run(*small(tmp_path, tmp_path / "absent.spice", INV))
    refused(result, f"no netlist {tmp_path / 'absent.spice'}", tmp_path)


def test_script_refuses_a_missing_sampler(tmp_path):
    result = run(*small(tmp_path, NAND, INV, tmp_path / "absent.spice"))
    refused(result, f"no netlist {tmp_path / 'absent.spice'}", tmp_path)


def test_script_refuses_a_garbled_sampler(tmp_path):
    result = run(*small(tmp_path, NAND, INV, CASES / "sampler_cut_short.spice"))
    refused(result, "subcircuit has no .ends", tmp_path)


def test_script_refuses_a_missing_tap_wiring_file(tmp_path):
    result = run(*small(tmp_path, NAND, INV, wiring=tmp_path / "absent.toml"))
    refused(result, f"no tap wiring file {tmp_path / 'absent.toml'}", tmp_path)


@pytest.mark.parametrize("pair", [0, 5])
def test_script_refuses_a_pair_count_outside_the_samples(tmp_path, pair):
    result = run(*small(tmp_path, NAND, INV), "--pair", pair)
    refused(result, "--pair must be 1 to --samples, for the stand-in check of --load auto", tmp_path)


def test_script_refuses_a_sampler_with_wrong_ports(tmp_path):
    result = run(*small(tmp_path, NAND, INV, CASES / "sampler_wrong_ports.spice"))
    refused(result, "ports of tdc_samp_dff_1 are CLK D Q QN VPWR VGND VPB VNB", tmp_path)


def test_script_fails_on_an_ngspice_error(tmp_path):
    result = run(*small(tmp_path, CASES / "nand2_unknown_model.spice", INV))
    refused(result, "ngspice exited with 1", tmp_path)


def test_script_fails_when_a_measurement_never_triggers(tmp_path):
    result = run(*small(tmp_path, NAND, CASES / "inv_4_stuck.spice"))
    refused(result, "never triggered", tmp_path)


def test_script_refuses_a_malformed_sizing(tmp_path):
    result = run("--sizing", f"{NAND}:{INV}", "--work", tmp_path)
    refused(result, "--sizing takes NAME:NAND.spice:INV.spice", tmp_path)


def test_script_with_too_few_samples_is_undecided(tmp_path):
    result = run(*small(tmp_path, NAND, INV))
    assert result.returncode == 1
    assert "too much to decide agreement within 25%" in result.stderr
    assert result.stdout.splitlines()[0].split()[:3] == ["sizing", "N", "rise"]
    figures = json.loads((tmp_path / "stage_mc.json").read_text())
    assert figures["loads"]["sampler"] == str(SAMPLER)
    assert figures["loads"]["stand_in"] == "auto"
    assert set(figures["sizings"][0]["capacitor_fit"]) == {"tt", "ss"}
    assert figures["block"] == "make block at tests/cases/stage"
    check = figures["sizings"][0]["stand_in_check"]
    assert len(check["seeds"]) == 2
    assert "stand-in case: " in result.stdout
