#!/usr/bin/env python3
"""Clock to Q, pin capacitance and energy of the sampler flip-flop beside the kit's dfxtp_1, on extracted netlists."""

import argparse
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice
from stage_mc import CORNERS, NAND_PORTS, INV_PORTS, BenchError, Cell, Corner, hop_capacitance

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

SAMPLER = "tdc_samp_dff_1"
KIT_SAMPLER = "sky130_fd_sc_hd__dfxtp_1"
CELLS = (SAMPLER, KIT_SAMPLER)
WRITTEN_BY = {
    SAMPLER: "signoff extract signoff/beadline.toml tdc_samp_dff_1",
    KIT_SAMPLER: "signoff extract benches/kit/kit.toml sky130_fd_sc_hd__dfxtp_1",
}
SAMPLER_PORTS = ("CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB")
TAP_INV = "dly_inv_4"
TAP_NAND = "dly_nand2_1"


# bench conditions
CLOCK_SLEW = 60e-12
CLOCK_RAMP = CLOCK_SLEW / 0.6
SOURCE_RAMP = 40e-12
LOAD = 5e-15
# ngspice takes no longer step than this, which kept clock to Q within 0.2 ps and the slews within 0.3 ps of
# a 1 ps run; 20 ps steps moved a slew by 3 ps
TIME_STEP = 5e-12

# function and clock to Q
FUNCTION_PERIOD = 4e-9
FUNCTION_FIRST_EDGE = 1e-9
FUNCTION_VALUES = (0, 1, 0)
FUNCTION_STOP = 12.5e-9
SETTLE = 1e-9
HOLD_SHARE = 0.10

# CLK pin charge
CLOCK_PIN_EDGES = ((1e-9, 1), (3e-9, 0), (5e-9, 1), (7e-9, 0))
CHARGE_WINDOW = 0.95e-9

# energy per cycle
ENERGY_PERIOD = 4e-9
ENERGY_FIRST_EDGE = 1e-9
ENERGY_EDGES = 3
ENERGY_WARM_UP = 1
ENERGY_STOP = 11.6e-9
ENERGY_CASES = ("d_low", "d_high", "d_toggling")

# D pin charge and lumped load
DATA_CLOCK_EDGES = ((0.2e-9, 1), (1.2e-9, 0))
DATA_EDGES = ((2e-9, 1), (3e-9, 0))
DATA_STOP = 4e-9
LUMPED_STEPS = 12
LUMPED_UNITS = 2 ** LUMPED_STEPS
LUMPED_MAX = 20e-15
LUMPED_UNIT = LUMPED_MAX / LUMPED_UNITS
AGREEMENT = 0.20

EDGES = ("rise", "fall")


# netlists

def read_cell(path, name, ports, hint=None):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}" + (f" ({hint} writes it)" if hint else ""))
    cell = Cell(path, ports)
    if cell.name.lower() != name.lower():
        raise BenchError(f"{path} defines {cell.name}, not {name}")
    return cell


@dataclass
class Fixture:
    sampler: Cell
    nand: Cell
    inv: Cell
    hop: float


def fixture(name, netlist, extracted):
    extracted = Path(extracted)
    path = Path(netlist) if netlist else extracted / f"{name}.spice"
    sampler = read_cell(path, name, SAMPLER_PORTS, None if netlist else WRITTEN_BY[name])
    nand = read_cell(extracted / f"{TAP_NAND}.spice", TAP_NAND, NAND_PORTS, "make extract")
    inv = read_cell(extracted / f"{TAP_INV}.spice", TAP_INV, INV_PORTS, "make extract")
    return Fixture(sampler, nand, inv, hop_capacitance()[0])


# waveforms

def waveform(name, node, initial, edges, ramp, vdd):
    """A straight-ramp source; each edge is (time of its 50% point, new level 0 or 1)."""
    points = [(0.0, initial * vdd)]
    level = initial
    for moment, wanted in edges:
        if wanted == level:
            continue
        start, stop = moment - ramp / 2, moment + ramp / 2
        if start <= points[-1][0]:
            raise BenchError(f"edges of {name} overlap at {moment:.4g} s")
        points += [(start, level * vdd), (stop, wanted * vdd)]
        level = wanted
    text = " ".join(f"{moment:.6g} {volts:.6g}" for moment, volts in points)
    return f"V{name} {node} 0 pwl({text})"


def clock_edges(first, period, count):
    edges = []
    for index in range(count):
        rise = first + index * period
        edges += [(rise, 1), (rise + period / 2, 0)]
    return edges


def function_data_edges():
    """D against FUNCTION_VALUES: away from the stored value while CLK is high, back and on to the next value
    while CLK is low."""
    edges = []
    for index, value in enumerate(FUNCTION_VALUES):
        rise = FUNCTION_FIRST_EDGE + index * FUNCTION_PERIOD
        edges += [(rise + FUNCTION_PERIOD * 3 / 8, 1 - value), (rise + FUNCTION_PERIOD * 5 / 8, value)]
        if index + 1 < len(FUNCTION_VALUES):
            edges.append((rise + FUNCTION_PERIOD * 3 / 4, FUNCTION_VALUES[index + 1]))
    return edges


def hold_windows(values, first, period, stop):
    """(edge, level Q must hold, start, stop) from SETTLE after each rising edge to the next."""
    rises = [first + index * period for index in range(len(values))]
    ends = rises[1:] + [stop]
    return [(index, value, rise + SETTLE, end) for index, (value, rise, end) in enumerate(zip(values, rises, ends))]


def function_windows():
    return hold_windows(FUNCTION_VALUES, FUNCTION_FIRST_EDGE, FUNCTION_PERIOD, FUNCTION_STOP)


def energy_values(case):
    if case == "d_low":
        return [0] * ENERGY_EDGES
    if case == "d_high":
        return [1] * ENERGY_EDGES
    return [index % 2 for index in range(ENERGY_EDGES)]


def energy_rises():
    return [ENERGY_FIRST_EDGE + index * ENERGY_PERIOD for index in range(ENERGY_EDGES)]


def energy_data_edges(values):
    return [(rise - ENERGY_PERIOD / 4, value) for rise, value in zip(energy_rises(), values)]


def energy_window():
    """Whole cycles, each from the quiet middle of CLK low ahead of its D edge, its rising and its falling edge."""
    start = energy_rises()[ENERGY_WARM_UP] - ENERGY_PERIOD * 3 / 8
    return start, start + (ENERGY_EDGES - ENERGY_WARM_UP) * ENERGY_PERIOD


def measured_cycles():
    start, stop = energy_window()
    return round((stop - start) / ENERGY_PERIOD)


def energy_windows(values):
    return hold_windows(values, ENERGY_FIRST_EDGE, ENERGY_PERIOD, ENERGY_STOP)


def charged_edges(values):
    start, stop = energy_window()
    rises = energy_rises()
    return sum(1 for index in range(1, len(values))
               if start < rises[index] < stop and values[index] and not values[index - 1])


# decks

def head(title, fixture_, corner, cells):
    lines = [
        f"sampler {title} {fixture_.sampler.name} {corner.name}",
        f"* tap: {TAP_NAND} into {TAP_INV}, loaded by the next slice and one row hop ({fixture_.hop * 1e15:.4g} fF)",
        ngspice.library_line(corner.section, [cell.path for cell in cells]),
    ]
    lines += [f".include {cell.path.resolve()}" for cell in cells]
    lines += [f".temp {corner.temperature:g}", f"Vpwr vpwr 0 {corner.vdd:g}", f"Ven en 0 {corner.vdd:g}"]
    return lines


def rails(supply):
    return {"VPWR": supply, "VGND": "0", "VPB": supply, "VNB": "0"}


def tap_chain(fixture_, label, source, pin, load=None):
    """The slice's NAND and inverter from source; the tap carries the next slice and a hop, and feeds pin
    through a sense source."""
    tap, middle, following = f"tap{label}", f"mid{label}", f"next{label}"
    nets = rails("vpwr")
    lines = [
        fixture_.nand.instance(f"nand{label}", dict(nets, A=source, EN="en", EN_TOP="en", Y=middle)),
        fixture_.inv.instance(f"inv{label}", dict(nets, A=middle, Y=tap)),
        fixture_.nand.instance(f"next_nand{label}", dict(nets, A=tap, EN="en", EN_TOP="en", Y=following)),
        fixture_.inv.instance(f"next_inv{label}", dict(nets, A=following, Y=f"next_tap{label}")),
        f"Chop{label} {tap} 0 {fixture_.hop:.6g}",
        f"Vsense_d{label} {tap} {pin} 0",
    ]
    if load is not None:
        lines.append(f"Clumped{label} {pin} 0 {load:.6g}")
    return lines


def sampler_instance(fixture_, label, clock, data):
    """The sampler on its own supply source, VPWR and VPB together, with Q loaded."""
    supply = f"pwr{label}"
    return [
        f"Vsupply{label} vpwr {supply} 0",
        fixture_.sampler.instance(f"dut{label}", dict(rails(supply), CLK=clock, D=data, Q=f"q{label}")),
        f"Cload{label} q{label} 0 {LOAD:.6g}",
    ]


def clock_source(label, edges, vdd):
    return [
        waveform(f"clock{label}", f"clock_drive{label}", 0, edges, CLOCK_RAMP, vdd),
        f"Vsense_clk{label} clock_drive{label} clk{label} 0",
    ]


def from_time(statement, start):
    """A meas statement whose trigger and target count their edges from start."""
    return re.sub(r"\b(rise|fall)=1\b", lambda match: f"td={start:.6g} {match.group(0)}", statement)


def hold_measurements(windows, node, prefix):
    lines = []
    for index, _, start, stop in windows:
        lines.append(f"meas tran {prefix}high_{index} max v({node}) from={start:.6g} to={stop:.6g}")
        lines.append(f"meas tran {prefix}low_{index} min v({node}) from={start:.6g} to={stop:.6g}")
    return lines


def hold_names(windows, prefix):
    return [f"{prefix}{side}_{index}" for index, *_ in windows for side in ("high", "low")]


def charge_measurements(name, current, node, start):
    stop = start + CHARGE_WINDOW
    return [
        f"meas tran {name}_charge integ i({current}) from={start:.6g} to={stop:.6g}",
        f"meas tran {name}_before find v({node}) at={start:.6g}",
        f"meas tran {name}_after find v({node}) at={stop:.6g}",
    ]


def charge_names(name):
    return [f"{name}_{part}" for part in ("charge", "before", "after")]


def supply_measurement(label):
    start, stop = energy_window()
    return f"meas tran supply{label} integ i(vsupply{label}) from={start:.6g} to={stop:.6g}"


def tap_measurements(name, label, edge, start, vdd):
    """Delay of the tap inverter, whose input falls as the tap rises."""
    other = "fall" if edge == "rise" else "rise"
    return from_time(ngspice.delay(name, f"mid{label}", other, f"tap{label}", edge, vdd), start)


def timing_deck(fixture_, corner):
    """Function and clock to Q, the CLK pin's charge and the energy, each on its own sampler."""
    vdd = corner.vdd
    lines = head("timing", fixture_, corner, [fixture_.sampler, fixture_.nand, fixture_.inv])
    measurements = []

    # function and clock to Q
    lines += clock_source("_function", clock_edges(FUNCTION_FIRST_EDGE, FUNCTION_PERIOD, len(FUNCTION_VALUES)), vdd)
    lines.append(waveform("data_function", "source_function", 0, function_data_edges(), SOURCE_RAMP, vdd))
    lines += tap_chain(fixture_, "_function", "source_function", "d_function")
    lines += sampler_instance(fixture_, "_function", "clk_function", "d_function")
    rise_edge = FUNCTION_VALUES.index(1)
    fall_edge = FUNCTION_VALUES.index(0, rise_edge)
    for edge, index in (("rise", rise_edge), ("fall", fall_edge)):
        start = FUNCTION_FIRST_EDGE + index * FUNCTION_PERIOD - CLOCK_RAMP
        measurements.append(
            from_time(ngspice.delay(f"clock_to_q_{edge}", "clk_function", "rise", "q_function", edge, vdd), start))
        measurements.append(from_time(ngspice.slew(f"q_slew_{edge}", "q_function", edge, vdd), start))
    measurements += hold_measurements(function_windows(), "q_function", "function_")

    # CLK pin with D low
    lines += clock_source("_pin", CLOCK_PIN_EDGES, vdd)
    lines += sampler_instance(fixture_, "_pin", "clk_pin", "0")
    for (moment, _), edge in zip(CLOCK_PIN_EDGES[2:], EDGES):
        measurements += charge_measurements(f"clk_{edge}", "vsense_clk_pin", "clk_pin", moment - CLOCK_RAMP / 2)

    # energy, with D still at a rail or toggling from a tap
    lines += clock_source("_energy", clock_edges(ENERGY_FIRST_EDGE, ENERGY_PERIOD, ENERGY_EDGES), vdd)
    for case in ENERGY_CASES:
        label = f"_{case}"
        values = energy_values(case)
        if case == "d_toggling":
            lines.append(waveform(f"data{label}", f"source{label}", values[0], energy_data_edges(values), SOURCE_RAMP,
                                  vdd))
            lines += tap_chain(fixture_, label, f"source{label}", f"d{label}")
            data = f"d{label}"
        else:
            data = "vpwr" if values[0] else "0"
        lines += sampler_instance(fixture_, label, "clk_energy", data)
        measurements.append(supply_measurement(label))
        measurements += hold_measurements(energy_windows(values), f"q{label}", f"{case}_")

    stop = max(FUNCTION_STOP, ENERGY_STOP, CLOCK_PIN_EDGES[-1][0] + CHARGE_WINDOW)
    return "\n".join(lines + [".control", f"tran {TIME_STEP:g} {stop:g}", *measurements, ".endc", ".end"]) + "\n"


def timing_names():
    names = [f"{kind}_{edge}" for kind in ("clock_to_q", "q_slew") for edge in EDGES]
    names += hold_names(function_windows(), "function_")
    names += [name for edge in EDGES for name in charge_names(f"clk_{edge}")]
    for case in ENERGY_CASES:
        names.append(f"supply_{case}")
        names += hold_names(energy_windows(energy_values(case)), f"{case}_")
    return names


def data_deck(fixture_, corner):
    """The D pin's charge with CLK low, and the bisection for the capacitor that gives the same tap delay; a step keeps
    the upper half of an edge's interval where the capacitor's delay is short of the sampler's."""
    vdd = corner.vdd
    lines = head("data", fixture_, corner, [fixture_.sampler, fixture_.nand, fixture_.inv])
    lines += clock_source("", DATA_CLOCK_EDGES, vdd)
    lines.append(waveform("data", "source", 0, DATA_EDGES, SOURCE_RAMP, vdd))
    lines += tap_chain(fixture_, "", "source", "d")
    lines += sampler_instance(fixture_, "", "clk", "d")
    for edge in EDGES:
        lines += tap_chain(fixture_, f"_lumped_{edge}", "source", f"d_lumped_{edge}", LUMPED_UNIT)

    measurements = []
    for (moment, _), edge in zip(DATA_EDGES, EDGES):
        start = moment - SOURCE_RAMP / 2
        measurements += charge_measurements(f"d_{edge}", "vsense_d", "d", start)
        measurements.append(tap_measurements(f"tap_delay_{edge}", "", edge, start, vdd))
        measurements.append(from_time(ngspice.slew(f"d_slew_{edge}", "d", edge, vdd), start))
        measurements.append(tap_measurements(f"lumped_delay_{edge}", f"_lumped_{edge}", edge, start, vdd))

    # the bisection runs in one ngspice process, because loading the kit's models takes about 12 s a run
    control = [".control"]
    for edge in EDGES:
        control += [f"set lower_{edge} = 0", f"set upper_{edge} = {LUMPED_UNITS}"]
    for step in range(LUMPED_STEPS):
        control.append(f"echo sample {step}")
        for edge in EDGES:
            control += [
                f"let middle_{edge} = ($lower_{edge} + $upper_{edge}) / 2",
                f'set middle_{edge} = "$&middle_{edge}"',
                f"echo units_{edge} = $middle_{edge}",
                f"let farads_{edge} = middle_{edge} * {LUMPED_UNIT:.10g}",
                f"alter clumped_lumped_{edge} = $&farads_{edge}",
            ]
        control += [f"tran {TIME_STEP:g} {DATA_STOP:g}", *measurements]
        for edge in EDGES:
            control += [f"if lumped_delay_{edge} < tap_delay_{edge}", f"set lower_{edge} = $middle_{edge}", "else",
                        f"set upper_{edge} = $middle_{edge}", "end"]
        control.append("destroy all")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def data_names():
    names = [name for edge in EDGES for name in charge_names(f"d_{edge}")]
    return names + [f"{kind}_{edge}" for kind in ("tap_delay", "d_slew", "lumped_delay", "units") for edge in EDGES]


# figures

def pin_capacitance(charge, before, after, vdd):
    """Charge into the pin over one edge divided by the pin's swing."""
    swing = after - before
    if abs(swing) < 0.9 * vdd:
        raise BenchError(f"the pin swung {swing:.3g} V, not the supply of {vdd:g} V")
    capacitance = charge / swing
    if capacitance <= 0:
        raise BenchError(f"a charge of {charge:.3g} C over a swing of {swing:.3g} V is no capacitance")
    return capacitance


def cycle_energy(charge, vdd, cycles, charged, load):
    """Supply energy of one cycle, less the C V^2 that each charging of the load draws."""
    return (vdd * charge - charged * load * vdd * vdd) / cycles


def excursions(windows, found, vdd, prefix):
    """(edge, level, distance of Q from that rail) for each hold window."""
    result = []
    for index, value, _, _ in windows:
        high, low = found[f"{prefix}high_{index}"], found[f"{prefix}low_{index}"]
        result.append((index, value, high if value == 0 else vdd - low))
    return result


def check_function(name, windows, found, vdd, prefix):
    """The greatest distance of Q from the rail it must hold, which may be at most HOLD_SHARE of the supply."""
    index, value, distance = max(excursions(windows, found, vdd, prefix), key=lambda item: item[2])
    if distance > HOLD_SHARE * vdd:
        raise BenchError(
            f"{name}: Q must hold {value} after rising edge {index}, but comes {distance:.3g} V from that rail "
            f"(at most {HOLD_SHARE * vdd:.3g} V)")
    return {"edge": index, "level": value, "volts": distance}


def bisect(below, low, high, steps, edges=EDGES):
    """Each edge's point where below(step, points)[edge] turns false, halving [low, high] steps times."""
    bounds = {edge: [low, high] for edge in edges}
    for step in range(steps):
        points = {edge: (lower + upper) / 2 for edge, (lower, upper) in bounds.items()}
        answers = below(step, points)
        for edge in edges:
            bounds[edge][0 if answers[edge] else 1] = points[edge]
    for edge, (lower, upper) in bounds.items():
        if lower == low or upper == high:
            raise BenchError(f"the {edge} edge's point lies outside {low:g} to {high:g}")
    return {edge: (lower + upper) / 2 for edge, (lower, upper) in bounds.items()}


def agreement(charged, lumped):
    """Ratio of the lumped capacitor to the charge figure for each edge, the edge farthest from one, and whether
    that one is within AGREEMENT."""
    ratios = {edge: lumped[edge] / charged[edge] for edge in charged}
    farthest = max(ratios, key=lambda edge: abs(ratios[edge] - 1))
    return ratios, farthest, abs(ratios[farthest] - 1) <= AGREEMENT


# runs

def run_timing(fixture_, corner, folder):
    found = ngspice.measurements(ngspice.run(timing_deck(fixture_, corner), folder), timing_names())
    name = f"{fixture_.sampler.name} {corner.name}"
    figures = {
        "clock_to_q": {edge: found[f"clock_to_q_{edge}"] for edge in EDGES},
        "q_slew": {edge: found[f"q_slew_{edge}"] for edge in EDGES},
        "hold": check_function(name, function_windows(), found, corner.vdd, "function_"),
        "clk_capacitance": {
            edge: pin_capacitance(*(found[item] for item in charge_names(f"clk_{edge}")), corner.vdd) for edge in EDGES
        },
        "energy": {},
    }
    for case in ENERGY_CASES:
        values = energy_values(case)
        check_function(f"{name} {case.replace('_', ' ')}", energy_windows(values), found, corner.vdd, f"{case}_")
        figures["energy"][case] = cycle_energy(found[f"supply_{case}"], corner.vdd, measured_cycles(),
                                               charged_edges(values), LOAD)
    return figures


def run_data(fixture_, corner, folder):
    found = ngspice.samples(ngspice.run(data_deck(fixture_, corner), folder), data_names(), range(LUMPED_STEPS))

    def below(step, points):
        values = found[str(step)]
        for edge in EDGES:
            if values[f"units_{edge}"] != points[edge]:
                raise BenchError(f"step {step} of the bisection ran {values[f'units_{edge}']:g} units on the {edge} "
                                 f"edge, not {points[edge]:g}")
        return {edge: values[f"lumped_delay_{edge}"] < values[f"tap_delay_{edge}"] for edge in EDGES}

    try:
        units = bisect(below, 0, LUMPED_UNITS, LUMPED_STEPS)
    except BenchError as error:
        raise BenchError(f"{fixture_.sampler.name} {corner.name}: no capacitor from 0 to {LUMPED_MAX * 1e15:g} fF "
                         f"gives the sampler's tap delay ({error})") from None

    first = found["0"]
    charged = {edge: pin_capacitance(*(first[item] for item in charge_names(f"d_{edge}")), corner.vdd) for edge in EDGES}
    lumped = {edge: units[edge] * LUMPED_UNIT for edge in EDGES}
    ratios, farthest, agreed = agreement(charged, lumped)
    return {
        "d_capacitance": charged,
        "tap_delay": {edge: first[f"tap_delay_{edge}"] for edge in EDGES},
        "d_slew": {edge: first[f"d_slew_{edge}"] for edge in EDGES},
        "lumped": {"capacitance": lumped, "ratio": ratios, "farthest": farthest, "agreed": agreed},
    }


RUNS = (("timing", run_timing), ("data", run_data))


def timed(function, *arguments):
    started = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - started


def study(fixtures, corners, jobs, work):
    """Every run on jobs workers, one ngspice process each; the first failure stops what has not started."""
    runs = Path(work) / "runs"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = []
        for name, fixture_ in fixtures.items():
            for corner in corners:
                for kind, function in RUNS:
                    folder = runs / f"{name}_{corner.name}_{kind}"
                    pending.append(((name, corner.name, kind), pool.submit(timed, function, fixture_, corner, folder)))
        results = {}
        try:
            for key, future in pending:
                results[key] = future.result()
        except BaseException:
            for _, future in pending:
                future.cancel()
            raise
    return results


def summarise(fixtures, corners, results):
    summary = {}
    for name, fixture_ in fixtures.items():
        entry = {"netlist": str(fixture_.sampler.path), "corners": {}}
        for corner in corners:
            figures = {"seconds": {}}
            for kind, _ in RUNS:
                result, spent = results[(name, corner.name, kind)]
                figures.update(result)
                figures["seconds"][kind] = spent
            entry["corners"][corner.name] = figures
        summary[name] = entry
    return summary


# table

ROWS = (
    ("CLK to Q rise", "ps", ("clock_to_q", "rise"), 1e12),
    ("CLK to Q fall", "ps", ("clock_to_q", "fall"), 1e12),
    ("Q slew rise", "ps", ("q_slew", "rise"), 1e12),
    ("Q slew fall", "ps", ("q_slew", "fall"), 1e12),
    ("D capacitance rise", "fF", ("d_capacitance", "rise"), 1e15),
    ("D capacitance fall", "fF", ("d_capacitance", "fall"), 1e15),
    ("CLK capacitance rise", "fF", ("clk_capacitance", "rise"), 1e15),
    ("CLK capacitance fall", "fF", ("clk_capacitance", "fall"), 1e15),
    ("energy, D low", "fJ", ("energy", "d_low"), 1e15),
    ("energy, D high", "fJ", ("energy", "d_high"), 1e15),
    ("energy, D toggling", "fJ", ("energy", "d_toggling"), 1e15),
    ("D lumped rise", "fF", ("lumped", "capacitance", "rise"), 1e15),
    ("D lumped fall", "fF", ("lumped", "capacitance", "fall"), 1e15),
    ("lumped/charge rise", "", ("lumped", "ratio", "rise"), 1),
    ("lumped/charge fall", "", ("lumped", "ratio", "fall"), 1),
    ("tap delay rise", "ps", ("tap_delay", "rise"), 1e12),
    ("tap delay fall", "ps", ("tap_delay", "fall"), 1e12),
    ("D slew rise", "ps", ("d_slew", "rise"), 1e12),
    ("D slew fall", "ps", ("d_slew", "fall"), 1e12),
    ("Q off its rail, worst", "mV", ("hold", "volts"), 1e3),
)


def look_up(figures, path):
    value = figures
    for key in path:
        value = value[key]
    return value


def short_name(name):
    return name.replace("sky130_fd_sc_hd__", "")


def table(summary):
    columns = [(name, corner) for name, entry in summary.items() for corner in entry["corners"]]
    heads = [["figure", "unit"] + [short_name(name) for name, _ in columns], ["", ""] + [corner for _, corner in columns]]
    rows = []
    for label, unit, path, scale in ROWS:
        row = [label, unit]
        for name, corner in columns:
            value = look_up(summary[name]["corners"][corner], path) * scale
            row.append(f"{value:.3f}" if unit == "" else f"{value:.2f}")
        rows.append(row)
    widths = [max(len(row[column]) for row in heads + rows) for column in range(len(heads[0]))]
    lines = []
    for row in heads + rows:
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(row[2:], widths[2:])]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def conditions(corners, hop):
    corner_text = ", ".join(f"{corner.name} ({corner.vdd:.2f} V, {corner.temperature:g} C)" for corner in corners)
    return [
        f"corners: {corner_text}",
        f"CLK: straight ramp, {CLOCK_SLEW * 1e12:.0f} ps 20-80%",
        f"D: {TAP_INV} tap driven by {TAP_NAND} from a {SOURCE_RAMP * 1e12:.0f} ps ramp, loaded by the next "
        f"{TAP_NAND} A pin and one row hop of {hop * 1e15:.3f} fF",
        f"Q load: {LOAD * 1e15:g} fF",
        "D capacitance with CLK low and Q low, CLK capacitance with D low and Q low, both as charge over swing "
        f"over {CHARGE_WINDOW * 1e9:g} ns from the start of the edge",
        f"energy: from VPWR and VPB over {measured_cycles()} cycles of {ENERGY_PERIOD * 1e9:g} ns, less C V^2 of the "
        "load for each rise of Q, with D held at a rail or toggled from a tap once a cycle",
        f"lumped: capacitor on the tap for the same tap delay, {LUMPED_STEPS} bisection steps in 0 to "
        f"{LUMPED_MAX * 1e15:g} fF, agreement within {AGREEMENT * 100:.0f}%",
    ]


# driver

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help=f"netlist of {SAMPLER} (default: EXTRACTED/{SAMPLER}.spice)")
    parser.add_argument("--extracted", default=str(EXTRACTED),
                        help="folder of the extracted tap cells and the default netlists")
    parser.add_argument("--cell", action="append", choices=CELLS, help="cell to run (default: both)")
    parser.add_argument("--corner", action="append", choices=[corner.name for corner in CORNERS],
                        help="corner to run (default: both)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "sampler"), help="folder of the results and runs")
    options = parser.parse_args(argv)

    out = Path(options.out)
    output, text = out / "sampler.json", out / "sampler.txt"
    names = [name for name in CELLS if name in (options.cell or CELLS)]
    corners = [corner for corner in CORNERS if corner.name in (options.corner or [c.name for c in CORNERS])]
    started = time.monotonic()
    try:
        if options.jobs < 1:
            raise BenchError("--jobs must be at least 1")
        if options.netlist and SAMPLER not in names:
            raise BenchError(f"--netlist is the netlist of {SAMPLER}, which this run leaves out")
        for path in (output, text):
            path.unlink(missing_ok=True)
        shutil.rmtree(out / "runs", ignore_errors=True)
        fixtures = {
            name: fixture(name, options.netlist if name == SAMPLER else None, options.extracted) for name in names
        }
        results = study(fixtures, corners, options.jobs, out)
        summary = summarise(fixtures, corners, results)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1

    elapsed = time.monotonic() - started
    hop = next(iter(fixtures.values())).hop
    report = "\n".join([table(summary), ""] + conditions(corners, hop)) + "\n"
    print(report)
    for name, entry in summary.items():
        for corner, figures in entry["corners"].items():
            spent = ", ".join(f"{kind} {seconds:.1f} s" for kind, seconds in figures["seconds"].items())
            print(f"{name} {corner}: {spent}")
    print(f"{options.jobs} jobs, {elapsed:.1f} s")

    out.mkdir(parents=True, exist_ok=True)
    text.write_text(report)
    output.write_text(json.dumps({
        "cells": summary,
        "corners": {corner.name: {"section": corner.section, "vdd": corner.vdd, "temperature": corner.temperature}
                    for corner in corners},
        "conditions": {
            "clock_slew": CLOCK_SLEW,
            "source_ramp": SOURCE_RAMP,
            "load": LOAD,
            "hop": hop,
            "energy_period": ENERGY_PERIOD,
            "energy_cycles": measured_cycles(),
            "lumped_steps": LUMPED_STEPS,
            "lumped_max": LUMPED_MAX,
            "agreement": AGREEMENT,
            "hold_share": HOLD_SHARE,
        },
        "jobs": options.jobs,
        "seconds": elapsed,
    }, indent=2) + "\n")

    status = 0
    for name, entry in summary.items():
        for corner, figures in entry["corners"].items():
            lumped = figures["lumped"]
            if not lumped["agreed"]:
                edge = lumped["farthest"]
                print(f"sampler: {name} {corner}: the lumped D load differs from the charge figure by "
                      f"{(lumped['ratio'][edge] - 1) * 100:+.1f}% on the {edge} edge, more than "
                      f"{AGREEMENT * 100:.0f}%", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
