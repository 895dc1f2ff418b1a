import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "wiring_cap"
WIRING_CAP = ROOT / "benches" / "wiring_cap.py"
HAND = ROOT / "benches" / "wiring_cap_hand.py"


def run(script, *arguments):
    return subprocess.run(
        [sys.executable, str(script), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    rows = {}
    order = []
    for line in result.stdout.splitlines():
        if line.startswith(" "):
            continue
        fields = line.split()
        if len(fields) == 3 and fields[2] == "fF":
            rows[fields[0]] = fields[1]
            order.append(fields[0])
    return rows, order


def extracted(case, subckt, *nets):
    rows, order = figures(run(WIRING_CAP, CASES / case, subckt, *nets))
    assert order == list(nets)
    return rows


def refused(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# netlist reading

def test_capacitance_only_net():
    assert extracted("c_only.spice", "plain", "A") == {"A": "0.350"}


def test_net_split_into_three_subnodes():
    assert extracted("rc_three.spice", "split", "A") == {"A": "0.320"}


def test_coupling_counts_on_both_nets():
    assert extracted("coupling.spice", "couple", "A", "Y") == {"A": "0.170", "Y": "0.270"}


def test_capacitor_inside_the_group_is_not_load():
    assert extracted("inside_group.spice", "inside", "A") == {"A": "0.150"}


@pytest.mark.parametrize("nets", [("A", "Y"), ("Y", "A")])
def test_figures_follow_the_names(nets):
    result = run(WIRING_CAP, CASES / "unequal.spice", "unequal", *nets)
    assert result.returncode == 0, result.stderr
    expected = {"A": "A 0.500 fF", "Y": "Y 0.250 fF"}
    assert result.stdout.splitlines() == [expected[net] for net in nets]


def test_suffix_boundary():
    nets = [f"N{index}" for index in range(14)]
    rows = extracted("suffixes.spice", "suffixes", *nets)
    assert rows.pop("N12") == "0.999"
    assert set(rows.values()) == {"1.000"}


def test_continuation_comments_and_case():
    assert extracted("continuation.spice", "lines", "A", "Y") == {"A": "0.350", "Y": "0.000"}


def test_only_the_named_subcircuit():
    assert extracted("two_cells.spice", "second", "A") == {"A": "0.800"}
    assert extracted("two_cells.spice", "first", "A") == {"A": "0.300"}


def test_signoff_netlist_of_inv_1_in_four_sites():
    assert extracted("signoff_inv_1_four_sites_c.spice", "inv_1", "A", "Y") == {"A": "0.653", "Y": "0.614"}


def test_kit_inv_1_agrees_between_c_and_rc():
    c = extracted("signoff_kit_inv_1_c.spice", "sky130_fd_sc_hd__inv_1", "A", "Y")
    rc = extracted("signoff_kit_inv_1_rc.spice", "sky130_fd_sc_hd__inv_1", "A", "Y")
    assert c == rc == {"A": "0.319", "Y": "0.389"}


def test_magic_netlist_with_inline_comments():
    rows = extracted("magic_flat_c.spice", "flat", "label0x", "label1x")
    assert rows == {"label0x": "0.653", "label1x": "0.614"}


# netlist failures

def test_missing_file(tmp_path):
    refused(run(WIRING_CAP, tmp_path / "absent.spice", "inv_1", "A"), "cannot read")


def test_missing_subcircuit():
    refused(run(WIRING_CAP, CASES / "c_only.spice", "inv_2", "A"), "no subcircuit inv_2")


def test_net_not_found():
    refused(run(WIRING_CAP, CASES / "c_only.spice", "plain", "A", "Z"), "net Z is not in subcircuit plain")


@pytest.mark.parametrize(
    "case, message",
    [
        ("bad_value.spice", "cannot parse value '1.5x' of C1"),
        ("bad_expression.spice", "cannot parse value '{cwire}' of C0"),
        ("bad_resistor.spice", "cannot parse"),
        ("no_ends.spice", "has no .ends"),
    ],
)
def test_unparsed_line(case, message):
    subckt = {"no_ends.spice": "open"}.get(case, "bad")
    refused(run(WIRING_CAP, CASES / case, subckt, "A"), message)


def test_continuation_with_nothing_to_join():
    refused(run(WIRING_CAP, CASES / "bad_continuation.spice", "bad", "A"), "continuation line")


def test_usage():
    result = run(WIRING_CAP, CASES / "c_only.spice", "plain")
    assert result.returncode != 0
    assert result.stdout == ""


# hand estimate

def write_pair(path):
    """Net A: poly crossed by a diffusion, with li1 on a licon; net B: li1 across A's poly."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")

    def draw(layer, datatype, *box):
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))

    draw(66, 20, 0, 0, 2000, 500)
    draw(65, 20, 800, -500, 1200, 1000)
    draw(67, 20, 100, 100, 400, 400)
    draw(66, 44, 165, 165, 335, 335)
    draw(67, 20, 1400, -300, 1700, 800)
    cell.shapes(layout.layer(67, 5)).insert(db.Text("A", db.Trans(db.Point(250, 250))))
    cell.shapes(layout.layer(67, 5)).insert(db.Text("B", db.Trans(db.Point(1550, 700))))
    layout.write(str(path))
    return path


@pytest.fixture
def pair_gds(tmp_path):
    return write_pair(tmp_path / "pair.gds")


def hand(gds, *nets, tech=CASES / "excerpt.tech"):
    return run(HAND, "--tech", tech, gds, "pair", *nets)


def test_hand_estimate_of_two_nets(pair_gds):
    # A: 0.8 um2 field poly at 100 and 4.2 um of its edge at 50, 0.15 um2 under B's li1 at 80,
    # 1.2 um of li1 edge at 30; B: the same overlap, 0.18 um2 of li1 at 40 and 2.8 um of edge at 30
    result = hand(pair_gds, "A", "B")
    rows, order = figures(result)
    assert rows == {"A": "0.338", "B": "0.103"}
    assert order == ["A", "B"]
    assert "  poly area to substrate              0.8000 um2" in result.stdout
    assert "  poly edge to substrate              4.2000 um" in result.stdout
    assert "left out: sidewall coupling" in result.stdout


def test_hand_uses_the_default_variant(pair_gds):
    result = hand(pair_gds, "A")
    assert result.returncode == 0, result.stderr
    assert "999" not in result.stdout
    assert "555" not in result.stdout
    assert "     13  defaultareacap *poly active 100" in result.stdout


def test_hand_refuses_a_missing_label(pair_gds):
    refused(hand(pair_gds, "A", "C"), "no label C in pair")


def test_hand_refuses_a_tech_file_without_a_value(pair_gds, tmp_path):
    lines = (CASES / "excerpt.tech").read_text().splitlines()
    short = tmp_path / "short.tech"
    short.write_text("\n".join(line for line in lines if "allm1 metal1 allli locali 110" not in line) + "\n")
    refused(hand(pair_gds, "A", tech=short), "no 'defaultoverlap allm1 metal1 allli locali' line")


def test_hand_refuses_a_missing_gds(tmp_path):
    refused(hand(tmp_path / "absent.gds", "A"), "no GDS file")


def test_hand_refuses_a_missing_cell(pair_gds):
    refused(run(HAND, "--tech", CASES / "excerpt.tech", pair_gds, "nokit_inv_1", "A"), "has no cell nokit_inv_1")


def test_kit_tech_file_values(pair_gds):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds sky130A"
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    result = hand(pair_gds, "A", tech=tech)
    assert result.returncode == 0, result.stderr
    for line in (
        "defaultareacap *poly active 106.13",
        "defaultperimeter *poly active 55.27",
        "defaultareacap allli locali 36.99",
        "defaultperimeter allli locali 40.70",
        "defaultoverlap allli locali allpolynonres active 94.16",
    ):
        assert line in result.stdout
