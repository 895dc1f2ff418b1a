import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "build" / "block"
HEADER = "tool net total_wl #pins\n"


def wire_total(tmp_path, text):
    report = tmp_path / "delay_line.wire.rpt"
    if text is not None:
        report.write_text(text)
    harness = tmp_path / "harness.tcl"
    harness.write_text(f"source {ROOT / 'block' / 'wire_total.tcl'}\nputs \"total=[wire_total {report}]\"\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(harness)], capture_output=True, text=True)
    found = re.findall(r"^total=(.*)$", result.stdout, re.M)
    return result.returncode, found[0] if found else None, result.stdout + result.stderr


def test_total_of_every_net(tmp_path):
    text = HEADER + "drt: EN 93.94 37\ndrt: START 7.58 2\ndrt: T[0] 17.02 3\n"
    assert wire_total(tmp_path, text)[:2] == (0, "118.54")


def test_unrouted_net_counts_zero(tmp_path):
    text = HEADER + "drt: EN 93.94 37\ndrt: load 0.00 1\n"
    assert wire_total(tmp_path, text)[:2] == (0, "93.94")


def test_garbled_line_is_not_counted(tmp_path):
    text = HEADER + "drt: EN 93.94 37\ndrt: START seven 2\n"
    status, total, _ = wire_total(tmp_path, text)
    assert status == 0
    assert total == "not counted: unread line 'drt: START seven 2' in delay_line.wire.rpt"


def test_report_without_nets_is_not_counted(tmp_path):
    assert wire_total(tmp_path, HEADER)[:2] == (0, "not counted: no net in delay_line.wire.rpt")


def test_missing_report_fails(tmp_path):
    status, total, output = wire_total(tmp_path, None)
    assert status != 0 and total is None, output


def test_block_summary_against_openroad_layers():
    summary = tomllib.loads((BLOCK / "delay_line.summary").read_text())
    log = (BLOCK / "pnr.log").read_text()
    table = log[log.index("Detailed route wire length by layer"):]
    layers = [float(value) for value in re.findall(r"^met\d\s+([0-9.]+)um", table, re.M)]
    assert len(layers) == 3
    assert abs(summary["wire_um"] - sum(layers)) <= 0.02

    width, height = (float(value) for value in summary["die_um"].split(" x "))
    assert abs(summary["die_area_um2"] - width * height) <= 0.01
    assert summary["router_violations"] == 0
    assert summary["slices"] == 18
