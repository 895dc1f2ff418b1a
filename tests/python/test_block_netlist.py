import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "block"))

import netlist  # noqa: E402


def elaborate(folder, measured):
    # yosys saves its command history under HOME, which must not be shared between workers
    environment = dict(os.environ, N=str(measured), BLOCK_DIR=str(folder), HOME=str(folder))
    result = subprocess.run(["yosys", "-q", "-c", "block/synth.tcl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "delay_line.flat.v").read_text()


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    return elaborate(tmp_path_factory.mktemp("line"), 16)


def instance_block(text, label):
    match = re.search(rf"^  \w+ {re.escape(label)} \(.*?^  \);\n", text, re.S | re.M)
    assert match, label
    return match.group(0)


def test_line_counts(flat):
    _, _, instances = netlist.parse(flat)
    counts = Counter(master for master, _, _ in instances)
    assert counts == {"dly_nand2_1": 18, "dly_inv_4": 18, "tap": 18, "tdc_samp_dff_1": 18, "inv_1": 1}
    assert netlist.problems(flat) == []


def test_three_row_stack(tmp_path):
    assert netlist.problems(elaborate(tmp_path, 1), measured=1) == []


def test_other_slice_count_refused(flat):
    found = netlist.problems(flat, measured=15)
    assert "18 dly_nand2_1, not 17" in found
    assert "18 tap, not 17" in found
    assert "18 tdc_samp_dff_1, not 17" in found


def test_missing_inverter(flat):
    text = flat.replace(instance_block(flat, "slice_7__u_inv"), "")
    assert "17 dly_inv_4, not 18" in netlist.problems(text)


def test_extra_tap(flat):
    text = flat.replace("endmodule", "  tap spare_tap (\n  );\nendmodule")
    assert netlist.problems(text) == ["19 tap, not 18"]


def test_missing_load(flat):
    text = flat.replace(instance_block(flat, "trail_load"), "")
    assert netlist.problems(text) == ["0 inv_1, not 1"]


def test_missing_sampler(flat):
    text = flat.replace(instance_block(flat, "slice_7__u_samp"), "")
    assert netlist.problems(text) == ["17 tdc_samp_dff_1, not 18"]


def test_extra_sampler(flat):
    spare = "  tdc_samp_dff_1 spare_samp (\n    .CLK(STOP),\n    .D(T[3]),\n    .Q(spare_q)\n  );\n"
    text = flat.replace("endmodule", spare + "endmodule")
    assert netlist.problems(text) == ["19 tdc_samp_dff_1, not 18"]


def test_sampler_on_wrong_tap(flat):
    block = instance_block(flat, "slice_5__u_samp")
    text = flat.replace(block, block.replace(".D(T[5])", ".D(T[4])"))
    assert text != flat
    assert netlist.problems(text) == [
        "slice 5: T[4] drives D of ['slice_4__u_samp', 'slice_5__u_samp'], not of one tdc_samp_dff_1"]


def test_sampler_clock_off_stop(flat):
    block = instance_block(flat, "slice_12__u_samp")
    text = flat.replace(block, block.replace(".CLK(STOP)", ".CLK(EN)"))
    assert netlist.problems(text) == ["slice_12__u_samp: CLK on EN, not STOP"]


def test_outputs_swapped(flat):
    text = flat.replace(".Q(Q[6])", ".Q(Q[@])").replace(".Q(Q[5])", ".Q(Q[6])").replace(".Q(Q[@])", ".Q(Q[5])")
    assert text != flat
    assert netlist.problems(text) == ["slice 6: slice_5__u_samp drives Q[6], not Q[5]"]


@pytest.mark.parametrize("label, net, message", [
    ("lead_samp", "lead_q", "slice 0 is a dummy and its sampler drives the port Q[3]"),
    ("trail_samp", "trail_q", "slice 4: Q[3] from slice_3__u_samp also reaches ['trail_samp.Q']"),
])
def test_dummy_output_on_port(flat, label, net, message):
    block = instance_block(flat, label)
    text = flat.replace(block, block.replace(f".Q({net})", ".Q(Q[3])"))
    assert text != flat
    assert netlist.problems(text) == [message]


def test_slice_from_wrong_tap(flat):
    text = flat.replace(".A(T[4])", ".A(T[2])")
    assert text != flat
    assert netlist.problems(text) == [
        "slice 4: T[2] drives ['slice_3__next_u_nand', 'slice_5__next_u_nand'], not one dly_nand2_1 A"]


def test_taps_swapped(flat):
    text = flat.replace(".Y(T[6])", ".Y(T[@])").replace(".Y(T[5])", ".Y(T[6])").replace(".Y(T[@])", ".Y(T[5])")
    assert netlist.problems(text) == ["slice 6: drives T[6], not T[5]"]


def test_bus_pin_off_en(flat):
    block = instance_block(flat, "slice_9__next_u_nand")
    text = flat.replace(block, block.replace(".EN_TOP(EN)", ".EN_TOP(slice_9__n)"))
    assert netlist.problems(text) == [
        "slice_9__next_u_nand: EN on EN and EN_TOP on slice_9__n, not both on EN"]


def test_unread_statement_fails(flat):
    text = flat.replace("endmodule", "  assign T[3] = START;\nendmodule")
    found = netlist.problems(text)
    assert len(found) == 1 and "cannot read 'assign T[3] = START;'" in found[0]


def test_garbled_connection_fails(flat):
    text = flat.replace(".A(T[4])", ".A T[4]")
    found = netlist.problems(text)
    assert len(found) == 1 and "cannot read" in found[0]


def test_no_module_fails():
    assert netlist.problems("") == ["netlist: no module"]


def test_missing_file_fails(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "delay_line.flat.v")]) == 1
    assert "no " in capsys.readouterr().err


def test_committed_flow_passes(flat, tmp_path, capsys):
    path = tmp_path / "delay_line.flat.v"
    path.write_text(flat)
    assert netlist.main([str(path)]) == 0
