import itertools
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))

import cells
import measure
import ngspice
import tables

TT = measure.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
VDD = TT.vdd
IDEAL = CASES / "inv_1_ideal.spice"

# the stand-in pulls its output up through 6 kohm and down through 3 kohm
PULL_OHMS = {"rise": 6e3, "fall": 3e3}
STAND_IN_INPUT_PF = 0.002
STAND_IN_LEAKAGE_NW = 1800.0


def no_models(section, netlists=None, devices=()):
    return f"* {section} models left out"


@pytest.fixture
def no_kit_models(monkeypatch):
    # the stand-ins hold no kit device, and loading the kit's models takes about 10 s for each run
    monkeypatch.setattr(ngspice, "library_line", no_models)


def pin_cell(name, ports=()):
    pins, functions = cells.read_pins(CASES / f"{name}.toml")
    return cells.Cell(name, pins, functions, ports=list(ports))


# function parser

@pytest.mark.parametrize(
    "text, reference",
    [
        ("!A & B", lambda a, b, c: (1 - a) & b),
        ("A | B & C", lambda a, b, c: a | (b & c)),
        ("A & B | C", lambda a, b, c: (a & b) | c),
        ("A ^ B & C", lambda a, b, c: (a ^ b) & c),
        ("A & B ^ C", lambda a, b, c: a & (b ^ c)),
        ("A | B ^ C", lambda a, b, c: a | (b ^ c)),
        ("A ^ B | C", lambda a, b, c: (a ^ b) | c),
        ("!(A | B) & C", lambda a, b, c: (1 - (a | b)) & c),
        ("(A | B) & !C", lambda a, b, c: (a | b) & (1 - c)),
        ("!!A ^ 1", lambda a, b, c: 1 - a),
    ],
)
def test_function_precedence(text, reference):
    # Liberty takes ! first, then ^, then &, then |
    expression = cells.Expression(text)
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert expression.value({"A": a, "B": b, "C": c}) == reference(a, b, c), (text, a, b, c)


def test_function_in_verilog():
    assert cells.Expression("!(A & EN)").verilog() == "~(A & EN)"
    assert cells.Expression("A & B ^ C").verilog() == "A & (B ^ C)"
    assert cells.Expression("A ^ B & C").verilog() == "(A ^ B) & C"
    assert cells.Expression("A | 0").verilog() == "A | 1'b0"


@pytest.mark.parametrize("text", ["A &", "A B", "(A", "A)", "", "!", "A && B", "A + B", "A & ()", "A & 2"])
def test_garbled_function(text):
    with pytest.raises(cells.ViewError):
        cells.Expression(text)


def test_function_without_a_value():
    with pytest.raises(cells.ViewError, match="no value for B"):
        cells.Expression("A & B").value({"A": 1})


# pins and arcs

def test_nand_with_follower():
    cell = cells.read_cell(ROOT, "dly_nand2_1")
    assert cell.independent == ["A", "EN"]
    assert cell.followers("EN") == ["EN_TOP"]
    arcs = cell.arcs("Y")
    assert [(arc.pin, arc.output, arc.sense, arc.sides) for arc in arcs] == [
        ("A", "Y", "negative_unate", [{"EN": 1}]),
        ("EN", "Y", "negative_unate", [{"A": 1}]),
    ]
    assert list(cell.states()) == [
        {"A": 0, "EN": 0, "EN_TOP": 0},
        {"A": 0, "EN": 1, "EN_TOP": 1},
        {"A": 1, "EN": 0, "EN_TOP": 0},
        {"A": 1, "EN": 1, "EN_TOP": 1},
    ]


def test_input_edge_of_each_sense():
    inverting = cells.read_cell(ROOT, "inv_1").arcs("Y")[0]
    following = pin_cell("buf_1").arcs("Y")[0]
    assert (inverting.sense, following.sense) == ("negative_unate", "positive_unate")
    assert (inverting.input_edge("rise"), inverting.input_edge("fall")) == ("fall", "rise")
    assert (following.input_edge("rise"), following.input_edge("fall")) == ("rise", "fall")


def logic_cell(function, inputs):
    pins = [cells.Pin(name, "input") for name in inputs] + [cells.Pin("Y", "output")]
    return cells.Cell("logic_1", pins, {"Y": cells.Expression(function)})


@pytest.mark.parametrize(
    "function, senses",
    [
        ("!A", {"A": "negative_unate", "B": None}),
        ("A", {"A": "positive_unate", "B": None}),
        ("A & B", {"A": "positive_unate", "B": "positive_unate"}),
        ("!(A | B)", {"A": "negative_unate", "B": "negative_unate"}),
        ("A & !B", {"A": "positive_unate", "B": "negative_unate"}),
        ("A ^ B", {"A": "non_unate", "B": "non_unate"}),
        ("A & B | !A & C", {"A": "non_unate", "B": "positive_unate", "C": "positive_unate"}),
        ("A | !A", {"A": None, "B": None}),
    ],
)
def test_sense_of_each_input(function, senses):
    cell = logic_cell(function, sorted(set(senses) | {"A", "B", "C"}))
    assert {pin: cell.sense("Y", pin) for pin in senses} == senses
    assert [(arc.pin, arc.sense) for arc in cell.arcs("Y")] == [(pin, sense) for pin, sense in senses.items() if sense]


def test_follower_has_no_sense():
    cell = cells.read_cell(ROOT, "dly_nand2_1")
    assert [cell.sense("Y", pin) for pin in ("A", "EN", "EN_TOP")] == ["negative_unate", "negative_unate", None]


def test_binate_arc():
    arc = pin_cell("xor2_1").arcs("Y")[0]
    assert (arc.pin, arc.sense, arc.sides) == ("A", "non_unate", [{"B": 0}, {"B": 1}])
    with pytest.raises(cells.ViewError, match="A to Y is non_unate"):
        arc.input_edge("rise")


def test_measuring_step_refuses_a_binate_input():
    with pytest.raises(measure.CharacterisationError, match="Y is binate in A .*measures unate inputs only"):
        measure.plan([pin_cell("xor2_1")], [TT], {"xor2_1": IDEAL})


@pytest.mark.parametrize(
    "case, message",
    [
        ("unknown_key.toml", "unknown keys slew"),
        ("follows_output.toml", "A_TOP follows Y, which is not another input"),
        ("follows_follower.toml", "A_SIDE follows a pin that follows another"),
        ("unknown_pin.toml", "names B, which are not inputs"),
        ("follower_in_function.toml", "names the follower EN_TOP"),
        ("garbled_function.toml", "ends too early"),
        ("function_not_text.toml", "the function of Y is not text"),
        ("function_array.toml", "must be one table"),
        ("unreadable.toml", "unreadable.toml: "),
        ("pin_table.toml", "each pin must be a \\[\\[pin\\]\\] table"),
        ("absent.toml", "no pin description"),
        ("flipflop_no_next_state.toml", "must give exactly clocked_on and next_state"),
        ("flipflop_extra_key.toml", "must give exactly clocked_on and next_state"),
        ("flipflop_not_table.toml", "must give exactly clocked_on and next_state"),
        ("flipflop_clock_output.toml", "flipflop clocked_on is Q, which is not an input"),
        ("state_without_flipflop.toml", "names IQ, which are not inputs"),
    ],
)
def test_bad_pin_description(case, message):
    with pytest.raises(cells.ViewError, match=message):
        cells.read_pins(CASES / case)


def test_sampler_pins_hold_a_flipflop():
    pins, functions = cells.read_pins(ROOT / "cells" / "tdc_samp_dff_1" / "tdc_samp_dff_1.toml")
    assert [pin.name for pin in pins if pin.direction == "input"] == ["CLK", "D"]
    assert functions["Q"].names() == {"IQ"}
    assert cells.sequential(ROOT / "cells" / "tdc_samp_dff_1" / "tdc_samp_dff_1.toml")
    assert not cells.sequential(ROOT / "cells" / "inv_1" / "inv_1.toml")


def test_modelled_names_leave_out_the_flipflop():
    names = cells.modelled_names(ROOT)
    assert "tdc_samp_dff_1" in cells.library_names(ROOT)
    assert "tdc_samp_dff_1" not in names
    assert names == [name for name in cells.library_names(ROOT) if name != "tdc_samp_dff_1"]


@pytest.mark.parametrize("case, message", [("absent.toml", "no pin description"), ("unreadable.toml", "unreadable.toml: ")])
def test_sequential_of_a_bad_pin_description(case, message):
    with pytest.raises(cells.ViewError, match=message):
        cells.sequential(CASES / case)


def test_library_names():
    assert cells.library_names(ROOT)[:4] == ["inv_1", "tap", "dly_nand2_1", "dly_inv_4"]


@pytest.mark.parametrize(
    "text, message",
    [(None, "no configuration"), ("[library\n", "signoff/beadline.toml"), ("[library]\ncells = 'inv_1'\n", "must be a list")],
)
def test_bad_library_list(tmp_path, text, message):
    if text is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "beadline.toml").write_text(text)
    with pytest.raises(cells.ViewError, match=message):
        cells.library_names(tmp_path)


def test_netlist_of_another_cell():
    with pytest.raises(cells.ViewError, match="has no subcircuit dly_nand2_1"):
        cells.read_cell(ROOT, "dly_nand2_1", IDEAL)
    with pytest.raises(cells.ViewError, match="no netlist"):
        cells.read_cell(ROOT, "inv_1", CASES / "absent.spice")


@pytest.mark.parametrize("name, drive", [("inv_1", 1), ("inv_12", 12), ("inv_0", None), ("inv", None)])
def test_drive_from_the_name(name, drive):
    cell = cells.Cell(name, [], {})
    if drive is None:
        with pytest.raises(cells.ViewError, match="no drive strength"):
            cell.drive
    else:
        assert cell.drive == drive


def test_loads_need_a_drive():
    assert tables.loads_pf(1)[-1] == pytest.approx(0.18)
    assert tables.loads_pf(4)[-1] == pytest.approx(0.72)
    with pytest.raises(tables.TableError):
        tables.loads_pf(0)


# slowest side state

def candidate(state, delay, transition, energy):
    return state, {"delay_ns": delay, "transition_ns": transition, "energy_pj": energy}


FIRST = candidate({"EN": 1}, [[1.0, 3.0], [5.0, 2.0]], [[10.0, 30.0], [50.0, 20.0]], [[100.0, 300.0], [500.0, 200.0]])
SECOND = candidate({"EN": 0}, [[2.0, 1.0], [5.0, 4.0]], [[21.0, 11.0], [51.0, 41.0]], [[201.0, 101.0], [501.0, 401.0]])


def test_slowest_in_both_orders():
    # the point 1 0 is a tie, which goes to the state listed first
    merged, chosen = tables.slowest([FIRST, SECOND])
    assert chosen == [[1, 0], [0, 1]]
    assert merged == {
        "delay_ns": [[2.0, 3.0], [5.0, 4.0]],
        "transition_ns": [[21.0, 30.0], [50.0, 41.0]],
        "energy_pj": [[201.0, 300.0], [500.0, 401.0]],
    }

    merged, chosen = tables.slowest([SECOND, FIRST])
    assert chosen == [[0, 1], [0, 0]]
    assert merged == {
        "delay_ns": [[2.0, 3.0], [5.0, 4.0]],
        "transition_ns": [[21.0, 30.0], [51.0, 41.0]],
        "energy_pj": [[201.0, 300.0], [501.0, 401.0]],
    }


def test_slowest_of_one():
    merged, chosen = tables.slowest([FIRST])
    assert chosen == [[0, 0], [0, 0]]
    assert merged == FIRST[1]


def short(rows):
    return rows[:1]


@pytest.mark.parametrize(
    "second",
    [
        candidate({"EN": 0}, short(SECOND[1]["delay_ns"]), SECOND[1]["transition_ns"], SECOND[1]["energy_pj"]),
        candidate({"EN": 0}, SECOND[1]["delay_ns"], [[21.0, 11.0], [51.0]], SECOND[1]["energy_pj"]),
        candidate({"EN": 0}, SECOND[1]["delay_ns"], SECOND[1]["transition_ns"], [[201.0, math.nan], [501.0, 401.0]]),
        candidate({"EN": 0}, [[2.0, 1.0], [5.0, math.inf]], SECOND[1]["transition_ns"], SECOND[1]["energy_pj"]),
        candidate({"EN": 0}, SECOND[1]["delay_ns"], SECOND[1]["transition_ns"], [[201.0, "101"], [501.0, 401.0]]),
        ({"EN": 0}, {"delay_ns": SECOND[1]["delay_ns"], "transition_ns": SECOND[1]["transition_ns"]}),
    ],
)
def test_slowest_refuses_a_bad_table(second):
    with pytest.raises(tables.TableError):
        tables.slowest([FIRST, second])
    with pytest.raises(tables.TableError):
        tables.slowest([second, FIRST])


def test_slowest_of_nothing():
    with pytest.raises(tables.TableError, match="no side state"):
        tables.slowest([])
    with pytest.raises(tables.TableError):
        tables.slowest([candidate({"EN": 1}, [], [], [])])
    with pytest.raises(tables.TableError):
        tables.slowest([candidate({"EN": 1}, [[]], [[]], [[]])])


# point and state lines of a log

POINTS = ["point 0 0 1e-10 2e-10", "point 0 1 3e-10 4e-10", "point 1 0 5e-10 6e-10", "  point 1 1 7e-10 8e-10"]


def test_point_lines():
    log = "\n".join(["Circuit: table", "pointer 9 9", *POINTS, "ngspice-42 done"])
    assert measure.read_points(log, 2, 2, 2) == {
        (0, 0): [1e-10, 2e-10],
        (0, 1): [3e-10, 4e-10],
        (1, 0): [5e-10, 6e-10],
        (1, 1): [7e-10, 8e-10],
    }


@pytest.mark.parametrize(
    "line, message",
    [
        ("point 0 1 3e-10", "cannot read the line"),
        ("point 0 1 3e-10 4e-10 5e-10", "cannot read the line"),
        ("point 0 1", "cannot read the line"),
        ("point 0 1 3.0.1e-10 4e-10", "cannot parse the value '3.0.1e-10'"),
        ("point 0 1 nan 4e-10", "is nan"),
        ("point x 1 3e-10 4e-10", "cannot read the line"),
        ("point 0.5 1 3e-10 4e-10", "cannot read the line"),
        ("point 2 1 3e-10 4e-10", "outside the table"),
        ("point 0 -1 3e-10 4e-10", "outside the table"),
        ("point 0 0 3e-10 4e-10", "given twice"),
        ("", "no result for 1 points, the first \\(0, 1\\)"),
    ],
)
def test_bad_point_line(line, message):
    log = "\n".join([POINTS[0], line, *POINTS[2:]])
    with pytest.raises((measure.CharacterisationError, ngspice.SimulationError), match=message):
        measure.read_points(log, 2, 2, 2)


def test_state_lines():
    log = "state 0 -1e-12 -2e-12\nstate 1 -3e-10 -4e-12\n"
    assert measure.read_states(log, 2, 2) == {0: [-1e-12, -2e-12], 1: [-3e-10, -4e-12]}


@pytest.mark.parametrize(
    "log, message",
    [
        ("state 0 -1e-12 -2e-12\n", "1 of 2 input states have no result"),
        ("state 0 -1e-12 -2e-12\nstate 1 -3e-10\n", "cannot read the line"),
        ("state 0 -1e-12 -2e-12\nstate one -3e-10 -4e-12\n", "cannot read the line"),
        ("state 0 -1e-12 -2e-12\nstate 1 -3e-10 -4e-1-2\n", "cannot parse the value"),
        ("state 0 -1e-12 -2e-12\nstate 2 -3e-10 -4e-12\n", "unexpected or given twice"),
        ("state 0 -1e-12 -2e-12\nstate 0 -3e-10 -4e-12\n", "unexpected or given twice"),
    ],
)
def test_bad_state_line(log, message):
    with pytest.raises((measure.CharacterisationError, ngspice.SimulationError), match=message):
        measure.read_states(log, 2, 2)


# figures of one point

# leakage of each supply at the operating points before and after the edge
LEAKAGE = {"VPWR": (-1e-6, -2e-6), "VPB": (0.0, 0.0)}


def point(final=0.0, transition=2e-11, charges=(-1e-13, -1e-14)):
    # delay, transition, distance from the rail, window from 20 ps to 1.02 ns, then each supply and input A
    return [5e-11, transition, final, 2e-11, 1.02e-9, *charges, 3.6e-15]


def test_point_figures():
    delay, transition, energy, charges = measure.table_figures(point(), ["VPWR", "VPB"], ["A"], VDD, 0.01, "rise", 0.06, LEAKAGE)
    assert delay == pytest.approx(0.05)
    assert transition == pytest.approx(0.02)
    assert charges == {"A": 3.6e-15}
    # 0.1 pC and 0.01 pC drawn at 1.8 V, less 1.5 uA of leakage over 1 ns and half of 10 fF at 1.8 V
    assert energy == pytest.approx(0.18 + 0.018 - 0.0027 - 0.0162, rel=1e-9)


@pytest.mark.parametrize("final, settled", [(0.0179, True), (-0.0179, True), (0.0181, False), (-0.0181, False)])
def test_settling_limit(final, settled):
    # 1% of 1.8 V
    if settled:
        measure.table_figures(point(final=final), ["VPWR", "VPB"], ["A"], VDD, 0.01, "fall", 0.06, LEAKAGE)
    else:
        with pytest.raises(measure.CharacterisationError, match="has not settled"):
            measure.table_figures(point(final=final), ["VPWR", "VPB"], ["A"], VDD, 0.01, "fall", 0.06, LEAKAGE)


@pytest.mark.parametrize("transition", [0.0, -1e-12])
def test_transition_must_be_positive(transition):
    with pytest.raises(measure.CharacterisationError, match="not positive"):
        measure.table_figures(point(transition=transition), ["VPWR", "VPB"], ["A"], VDD, 0.01, "rise", 0.06, LEAKAGE)
    measure.table_figures(point(transition=1e-15), ["VPWR", "VPB"], ["A"], VDD, 0.01, "rise", 0.06, LEAKAGE)


@pytest.mark.parametrize("delay, allowed", [(-4.9e-11, True), (-5.1e-11, False)])
def test_delay_cannot_precede_the_ramp(delay, allowed):
    # a 0.06 ns slew is a 0.1 ns ramp, whose 50% crossing is 50 ps after it starts
    values = point()
    values[0] = delay
    if allowed:
        measure.table_figures(values, ["VPWR", "VPB"], ["A"], VDD, 0.01, "rise", 0.06, LEAKAGE)
    else:
        with pytest.raises(measure.CharacterisationError, match="before the input's ramp"):
            measure.table_figures(values, ["VPWR", "VPB"], ["A"], VDD, 0.01, "rise", 0.06, LEAKAGE)


# measuring step on an ideal inverter

def ramp_crossing(level, ramp, tau):
    """Time from the start of a 0-100% ramp of length ramp until the ramp, filtered by tau, reaches level.

    During the ramp y(t) = (t - tau (1 - exp(-t / tau))) / ramp, and after it
    1 - y(t) = tau / ramp (1 - exp(-ramp / tau)) exp(-(t - ramp) / tau)."""
    remaining = tau / ramp * (1 - math.exp(-ramp / tau))
    if 1 - remaining < level:
        return ramp + tau * math.log(remaining / (1 - level))
    low, high = 0.0, ramp
    for _ in range(100):
        middle = 0.5 * (low + high)
        if (middle - tau * (1 - math.exp(-middle / tau))) / ramp < level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def closed_form(slew, load, edge):
    """50% delay and 20-80% transition, in ns, of the stand-in at one slew (ns) and load (pF)."""
    ramp = slew / (measure.SLEW_HIGH - measure.SLEW_LOW)
    tau = PULL_OHMS[edge] * load * 1e-3
    delay = ramp_crossing(0.5, ramp, tau) - 0.5 * ramp
    return delay, ramp_crossing(0.8, ramp, tau) - ramp_crossing(0.2, ramp, tau)


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    cell = cells.read_cell(ROOT, "inv_1", IDEAL)
    (arc,) = cell.arcs("Y")
    work = tmp_path_factory.mktemp("ideal")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice, "library_line", no_models)
        results = {edge: measure.run_unit(measure.Unit(cell, TT, IDEAL, "table", arc, edge), work) for edge in PULL_OHMS}
        results["static"] = measure.run_unit(measure.Unit(cell, TT, IDEAL, "static"), work)
        carried = measure.Unit(cell, TT, IDEAL, "table", arc, "fall", leakage=True)
        results["carried"] = measure.run_unit(carried, work / "carried")
    return results


def test_closed_form():
    # a ramp much shorter than tau is a step; a much longer one is followed at tau
    assert closed_form(1e-6, 1.0, "fall") == pytest.approx((3.0 * math.log(2), 3.0 * math.log(4)), rel=1e-4)
    delay, transition = closed_form(60.0, 1e-3, "rise")
    assert delay == pytest.approx(0.006, rel=1e-3)
    assert transition == pytest.approx(60.0, rel=1e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ideal_inverter_delay_and_transition(ideal, edge):
    figures = ideal[edge]["tables"]
    for row, slew in enumerate(tables.slews_ns()):
        for column, load in enumerate(tables.loads_pf(1)):
            delay, transition = closed_form(slew, load, edge)
            assert figures["delay_ns"][row][column] == pytest.approx(delay, rel=0.01), (edge, row, column)
            assert figures["transition_ns"][row][column] == pytest.approx(transition, rel=0.01), (edge, row, column)


@pytest.mark.parametrize("edge, sign", [("rise", 1), ("fall", -1)])
def test_ideal_inverter_energy(ideal, edge, sign):
    # the stand-in draws exactly the load's charge from VPWR on a rising output, and nothing on a falling one;
    # its 1 uA of leakage would add up to 5 fJ in the longest windows
    for row, values in enumerate(ideal[edge]["tables"]["energy_pj"]):
        for column, load in enumerate(tables.loads_pf(1)):
            assert values[column] == pytest.approx(sign * 0.5 * load * VDD**2, rel=0.01), (edge, row, column)


def test_ideal_inverter_capacitance_and_leakage(ideal):
    for edge in PULL_OHMS:
        assert ideal[edge]["capacitance_pf"] == {"A": pytest.approx(STAND_IN_INPUT_PF, rel=0.01)}
    assert ideal["static"]["leakage"] == [
        {"state": {"A": 0}, "nw": pytest.approx(STAND_IN_LEAKAGE_NW, rel=1e-3)},
        {"state": {"A": 1}, "nw": pytest.approx(STAND_IN_LEAKAGE_NW, rel=1e-3)},
    ]


def test_leakage_carried_by_a_table(ideal):
    # the sources must be set back after the operating points, so the table is the one measured alone
    assert ideal["carried"]["leakage"] == ideal["static"]["leakage"]
    assert ideal["carried"]["tables"] == ideal["fall"]["tables"]
    assert ideal["carried"]["points"] == ideal["fall"]["points"] + 2


def test_plan_puts_leakage_on_the_first_table():
    buffer = pin_cell("buf_1")
    tie = cells.Cell("tie_1", [cells.Pin("Y", "output"), cells.Pin("VPWR", "power"), cells.Pin("VGND", "ground")],
                     {"Y": cells.Expression("1")})
    filler = cells.Cell("fill_1", [cells.Pin("VPWR", "power"), cells.Pin("VGND", "ground")], {})
    units = measure.plan([buffer, tie, filler], [TT], {"buf_1": IDEAL, "tie_1": IDEAL, "fill_1": IDEAL})
    assert [(unit.cell.name, unit.kind, unit.leakage) for unit in units] == [
        ("buf_1", "table", True),
        ("buf_1", "table", False),
        ("tie_1", "static", False),
    ]


def test_input_edge_in_the_deck(no_kit_models):
    inverter = cells.read_cell(ROOT, "inv_1", IDEAL)
    deck, supplies, switching = measure.table_deck(inverter, IDEAL, TT, inverter.arcs("Y")[0], "rise", {})
    assert (supplies, switching) == (["VPWR", "VPB"], ["A"])
    assert "vpin_A A 0 pulse(1.8 0 " in deck
    assert "trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1" in deck

    buffer = pin_cell("buf_1", ["A", "Y", "VPWR", "VGND"])
    deck, _, _ = measure.table_deck(buffer, IDEAL, TT, buffer.arcs("Y")[0], "rise", {})
    assert "vpin_A A 0 pulse(0 1.8 " in deck
    assert "trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 rise=1" in deck


def test_side_state_and_follower_in_the_deck(no_kit_models):
    cell = cells.read_cell(ROOT, "dly_nand2_1")
    cell.ports = ["A", "EN", "EN_TOP", "Y", "VPWR", "VGND", "VPB", "VNB"]
    arcs = {arc.pin: arc for arc in cell.arcs("Y")}
    deck, _, switching = measure.table_deck(cell, IDEAL, TT, arcs["A"], "fall", {"EN": 1})
    assert switching == ["A"]
    assert "vpin_EN EN 0 1.8\n" in deck and "vpin_EN_TOP EN_TOP 0 1.8\n" in deck
    deck, _, switching = measure.table_deck(cell, IDEAL, TT, arcs["EN"], "fall", {"A": 1})
    assert switching == ["EN", "EN_TOP"]
    assert "vpin_EN_TOP EN_TOP 0 pulse(0 1.8 " in deck
    assert "alter @vpin_EN_TOP[pulse]" in deck


# measuring step failures

def run_measure(tmp_path, netlist, *options):
    extracted, out = tmp_path / "extracted", tmp_path / "char"
    extracted.mkdir()
    out.mkdir()
    if netlist is not None:
        shutil.copy(CASES / netlist, extracted / "inv_1.spice")
    (out / "inv_1_tt_025C_1v80.json").write_text("{}\n")
    arguments = ["inv_1", "--corner", "tt_025C_1v80", "--extracted", str(extracted), "--out", str(out), "--jobs", "3"]
    code = measure.main(arguments + list(options))
    return code, sorted(path.name for path in out.glob("*.json*"))


def test_measuring_step_on_the_stand_in(tmp_path, no_kit_models):
    code, written = run_measure(tmp_path, "inv_1_ideal.spice")
    assert (code, written) == (0, ["inv_1_tt_025C_1v80.json"])
    record = json.loads((tmp_path / "char" / "inv_1_tt_025C_1v80.json").read_text())
    assert (record["cell"], record["corner"]["name"], record["runs"], record["points"]) == ("inv_1", TT.name, 2, 100)
    assert [(arc["pin"], arc["output_edge"], arc["sense"]) for arc in record["arcs"]] == [
        ("A", "rise", "negative_unate"),
        ("A", "fall", "negative_unate"),
    ]
    assert record["capacitance_pf"]["A"] == {"rise": pytest.approx(0.002, rel=0.01), "fall": pytest.approx(0.002, rel=0.01)}


@pytest.mark.parametrize(
    "netlist, message",
    [
        (None, "no netlist"),
        ("inv_1_unknown_model.spice", "ngspice exited with 1"),
        ("inv_1_resistor_without_value.spice", "is not a valid resistor instance line"),
        ("inv_1_stuck.spice", "inv_1: the function Y = !A gives 1 at A=0, but Y settles at 0 V (arc A to Y, output rise, after"),
        ("inv_1_slow.spice", "measurement delay never triggered"),
    ],
)
def test_measuring_step_fails(tmp_path, capsys, no_kit_models, netlist, message):
    code, written = run_measure(tmp_path, netlist)
    assert (code, written) == (1, [])
    assert message in capsys.readouterr().err


def test_one_corner_leaves_the_other(tmp_path, no_kit_models):
    other = tmp_path / "char" / "inv_1_ss_100C_1v60.json"
    other.parent.mkdir()
    other.write_text("{}\n")
    shutil.copy(CASES / "inv_1_ideal.spice", tmp_path / "inv_1.spice")
    arguments = ["inv_1", "--corner", "tt_025C_1v80", "--extracted", str(tmp_path), "--out", str(other.parent)]
    assert measure.main(arguments) == 0
    assert sorted(path.name for path in other.parent.glob("*.json")) == ["inv_1_ss_100C_1v60.json", "inv_1_tt_025C_1v80.json"]


@pytest.mark.parametrize(
    "options, message",
    [
        (["--corner", "nokit"], "unknown corner nokit"),
        (["--limits", str(CASES / "limits_no_vdd.toml")], "a corner has no vdd"),
        (["--limits", str(CASES / "absent.toml")], "no limits file"),
        (["--jobs", "0"], "--jobs must be at least 1"),
    ],
)
def test_measuring_step_arguments(tmp_path, capsys, no_kit_models, options, message):
    code, written = run_measure(tmp_path, "inv_1_ideal.spice", *options)
    assert (code, written) == (1, [])
    assert message in capsys.readouterr().err


