#!/usr/bin/env python3
"""Measuring step: delay, slew and energy tables, pin capacitance and leakage of each cell, from ngspice."""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))

import ngspice
from cells import SIGNAL_DIRECTIONS, ViewError, modelled_names, read_cell, read_pins
from tables import TableError, loads_pf, slews_ns, slowest

LIMITS = ROOT / "signoff" / "beadline.limits.toml"
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_LEVEL = 0.5

# the input edge starts here, after the operating point
EDGE_START_NS = 0.02

# a deliberately slow guess of the output's 20-80% time (20 ps plus 20 kohm per unit of drive into the
# load) sets the window and the largest step; the run fails if the output has not settled by the end
INTRINSIC_NS = 0.02
OHMS_PER_DRIVE = 20e3
SETTLE_WINDOWS = 10
STEPS_PER_EDGE = 50
SMALLEST_STEP_NS = 0.0005
SETTLED_SHARE = 0.01

# ngspice puts gmin across every junction, and its default of 1e-12 S would add VDD^2 gmin to the leakage of
# each reverse-biased drain; 1e-18 S is far below the off conductance of the smallest device (about 6e-14 S)
GMIN_S = 1e-18

# an output that the function drives must be within this share of the supply of its rail at an operating point
LOGIC_SHARE = 0.1


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    try:
        document = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    corners = []
    for entry in document.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise CharacterisationError(f"{path}: a corner has no {missing.args[0]}") from None
    if not corners:
        raise CharacterisationError(f"{path} names no corner")
    return corners


def number(value):
    return f"{value:.6g}"


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# decks

def header(title, cell, netlist, corner):
    lines = [
        f"* {title}",
        ngspice.library_line(corner.process, [netlist]),
        f".include {Path(netlist).resolve()}",
        f".temp {number(corner.temp)}",
        f".option gmin={GMIN_S:g}",
    ]
    for pin in cell.supplies:
        level = corner.vdd if pin.direction == "power" else 0.0
        lines.append(f"vsup_{pin.name} {pin.name} 0 {number(level)}")
    return lines


def instance(cell):
    return f"xdut {' '.join(cell.ports)} {cell.name}"


def power_pins(cell):
    return [pin.name for pin in cell.supplies if pin.direction == "power"]


def table_deck(cell, netlist, corner, arc, output_edge, side, leakage=False):
    """One table: every slew and load of one arc, one output edge and one side state.

    Operating points at the input vectors before and after the edge come first: they show that the output
    switches as the function says and give the leakage on either side of the edge. With leakage, the
    operating points of every legal input state come first as well, so that the cell's leakage costs no
    second load of the models. The sources are then set back."""
    vdd = corner.vdd
    input_edge = arc.input_edge(output_edge)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    switching = [arc.pin] + cell.followers(arc.pin)
    slews = slews_ns()
    loads = loads_pf(cell.drive)
    middle_load = loads[len(loads) // 2]

    lines = header(f"{cell.name} {arc.pin} to {arc.output}, output {output_edge}, {corner.name}", cell, netlist, corner)
    for pin in cell.inputs:
        if pin.name in switching:
            lines.append(f"vpin_{pin.name} {pin.name} 0 pulse({number(start)} {number(end)} {EDGE_START_NS}n 1n 1n 1 2)")
        else:
            leader = pin.follows or pin.name
            lines.append(f"vpin_{pin.name} {pin.name} 0 {number(vdd * side[leader])}")
    for output in cell.outputs:
        load = "1f" if output.name == arc.output else f"{number(middle_load)}p"
        lines.append(f"cload_{output.name} {output.name} 0 {load}")
    lines.append(instance(cell))

    half = number(DELAY_LEVEL * vdd)
    first, second = (SLEW_LOW, SLEW_HIGH) if output_edge == "rise" else (SLEW_HIGH, SLEW_LOW)
    rail = vdd if output_edge == "rise" else 0.0
    resistance = OHMS_PER_DRIVE / cell.drive
    supplies = power_pins(cell)
    echoed = ["$&i", "$&j", "$&delay", "$&transition", "$&final", "$&tstart", "$&tstop"]
    echoed += [f"$&q_{name}" for name in supplies]
    echoed += [f"$&q_{name}" for name in switching]

    lines.append(".control")
    if leakage:
        lines += leakage_lines(cell, corner)[0]
    vectors = edge_vectors(cell, arc, output_edge, side)
    for index, vector in enumerate(vectors):
        lines += operating_lines(cell, vector, corner, f"vector {index}", supplies)
    for pin in cell.inputs:
        lines.append(f"alter vpin_{pin.name} dc = {number(vdd * vectors[0][pin.name])}")
    lines += [
        f"compose slews values {' '.join(f'{value}n' for value in slews)}",
        f"compose loads values {' '.join(f'{value}p' for value in loads)}",
        "let i = 0",
        f"while i < {len(slews)}",
        "  let j = 0",
        f"  while j < {len(loads)}",
        "    let ramp = slews[i] / " + number(SLEW_HIGH - SLEW_LOW),
        "    let load = loads[j]",
        f"    let guess = {INTRINSIC_NS}n + {number(resistance)} * load",
        "    let scale = ramp / 10",
        "    if guess > scale",
        "      let scale = guess",
        "    end",
        f"    let tstart = {EDGE_START_NS}n",
        f"    let tstop = tstart + ramp + {SETTLE_WINDOWS} * guess",
        f"    let tmax = scale / {STEPS_PER_EDGE}",
        f"    if tmax < {SMALLEST_STEP_NS}n",
        f"      let tmax = {SMALLEST_STEP_NS}n",
        "    end",
        "    let tstep = tmax",
        f"    alter cload_{arc.output} c = load",
    ]
    for name in switching:
        lines.append(f"    alter @vpin_{name}[pulse] = [ {number(start)} {number(end)} {EDGE_START_NS}n $&ramp $&ramp 1 2 ]")
    lines += [
        "    tran $&tstep $&tstop 0 $&tmax",
        f"    meas tran delay trig v({arc.pin}) val={half} {input_edge}=1 targ v({arc.output}) val={half} {output_edge}=1",
        f"    meas tran transition trig v({arc.output}) val={number(first * vdd)} {output_edge}=1 "
        f"targ v({arc.output}) val={number(second * vdd)} {output_edge}=1",
        "    let last = length(time) - 1",
        f"    let final = v({arc.output})[last] - {number(rail)}",
    ]
    for name in supplies:
        lines.append(f"    meas tran q_{name} integ i(vsup_{name}) from=$&tstart to=$&tstop")
    for name in switching:
        lines.append(f"    meas tran q_{name} integ i(vpin_{name}) from=0 to=$&tstop")
    lines += [
        f"    echo point {' '.join(echoed)}",
        "    destroy all",
        "    let j = j + 1",
        "  end",
        "  let i = i + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", supplies, switching


def edge_vectors(cell, arc, output_edge, side):
    """The input state before and after the edge, followers at their leader's value."""
    input_edge = arc.input_edge(output_edge)
    vectors = []
    for value in ((0, 1) if input_edge == "rise" else (1, 0)):
        vector = {}
        for pin in cell.inputs:
            leader = pin.follows or pin.name
            vector[pin.name] = value if leader == arc.pin else side[leader]
        vectors.append(vector)
    return vectors


def operating_lines(cell, state, corner, label, supplies):
    """Control lines for one operating point, echoing the supply currents and then the outputs."""
    lines = [f"alter vpin_{pin.name} dc = {number(corner.vdd * state[pin.name])}" for pin in cell.inputs]
    lines.append("op")
    fields = []
    for name in supplies:
        lines.append(f"let p_{name} = vsup_{name.lower()}#branch")
        fields.append(f"$&p_{name}")
    for output in cell.outputs:
        lines.append(f"let o_{output.name} = v({output.name})")
        fields.append(f"$&o_{output.name}")
    lines += [f"echo {label} {' '.join(fields)}", "destroy all"]
    return lines


def leakage_lines(cell, corner):
    """Control lines for the supply current and the outputs in every legal input state."""
    states = list(cell.states())
    supplies = power_pins(cell)
    lines = []
    for index, state in enumerate(states):
        lines += operating_lines(cell, state, corner, f"state {index}", supplies)
    return lines, states, supplies


def static_deck(cell, netlist, corner):
    """Supply current in every legal input state, for a cell with no table to carry it."""
    lines = header(f"{cell.name} leakage, {corner.name}", cell, netlist, corner)
    for pin in cell.inputs:
        lines.append(f"vpin_{pin.name} {pin.name} 0 0")
    lines.append(instance(cell))
    control, states, supplies = leakage_lines(cell, corner)
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", states, supplies


# results

POINT = re.compile(r"^point(\s|$)")


def read_points(log, rows, columns, fields):
    """Every 'point i j ...' line of a table's log, each point exactly once."""
    found = {}
    for line in log.splitlines():
        text = line.strip()
        if not POINT.match(text):
            continue
        parts = text.split()
        if len(parts) != 3 + fields:
            raise CharacterisationError(f"cannot read the line '{text}': {len(parts) - 1} values, {2 + fields} wanted")
        try:
            row, column = float(parts[1]), float(parts[2])
        except ValueError:
            raise CharacterisationError(f"cannot read the line '{text}'") from None
        if not (row.is_integer() and column.is_integer()):
            raise CharacterisationError(f"cannot read the line '{text}'")
        row, column = int(row), int(column)
        if not (0 <= row < rows and 0 <= column < columns):
            raise CharacterisationError(f"point {row} {column} is outside the table")
        if (row, column) in found:
            raise CharacterisationError(f"point {row} {column} is given twice")
        found[(row, column)] = [ngspice.parse_value(value, f"point {row} {column}") for value in parts[3:]]
    missing = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in found]
    if missing:
        raise CharacterisationError(f"no result for {len(missing)} points, the first {missing[0]}")
    return found


def read_states(log, count, fields, kind="state"):
    """Every 'state k ...' (or 'vector k ...') line of a log, each operating point exactly once."""
    marker = re.compile(rf"^{kind}(\s|$)")
    found = {}
    for line in log.splitlines():
        text = line.strip()
        if not marker.match(text):
            continue
        parts = text.split()
        if len(parts) != 2 + fields:
            raise CharacterisationError(f"cannot read the line '{text}'")
        try:
            index = int(parts[1])
        except ValueError:
            raise CharacterisationError(f"cannot read the line '{text}'") from None
        if not 0 <= index < count or index in found:
            raise CharacterisationError(f"{kind} {index} is unexpected or given twice")
        found[index] = [ngspice.parse_value(value, f"{kind} {index}") for value in parts[2:]]
    if len(found) != count:
        raise CharacterisationError(f"{count - len(found)} of {count} input {kind}s have no result")
    return found


def logic_fault(cell, states, found, supplies, vdd, context):
    """The first output that is not at the rail its function gives, as a message; None if every one is."""
    for index, state in enumerate(states):
        levels = found[index][len(supplies):]
        for output, level in zip(cell.outputs, levels):
            function = cell.functions[output.name]
            wanted = cell.evaluate(function, state)
            if abs(level - vdd * wanted) > LOGIC_SHARE * vdd:
                vector = " ".join(f"{name}={value}" for name, value in state.items())
                return (
                    f"{cell.name}: the function {output.name} = {function.text} gives {wanted} at {vector}, "
                    f"but {output.name} settles at {level:.3g} V ({context(index)})"
                )
    return None


def table_figures(values, supplies, switching, vdd, load_pf, output_edge, slew_ns, leakage_amps):
    """Delay, transition and internal energy of one point, and the charge of each switching input.

    The internal energy is that drawn from the supplies over the window, less leakage and less half
    the load's C V^2, so that rise plus fall is what the cell itself dissipates, as the kit splits it.
    The leakage is the mean of each supply's current at the operating points before and after the edge;
    the current at the end of the window would carry the integration method's ringing."""
    delay, transition, final, start, stop = values[:5]
    if abs(final) > SETTLED_SHARE * vdd:
        raise CharacterisationError(
            f"the output is {final:.3g} V from its rail at the end of the window; it has not settled ({output_edge})"
        )
    # with a slow input into a strong stage the output can cross half the supply before the input does,
    # so a delay may be slightly negative, but never earlier than the start of the input's ramp
    earliest = -0.5 * slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    if delay < earliest:
        raise CharacterisationError(f"the delay {delay:.3g} s starts before the input's ramp ({earliest:.3g} s)")
    if transition <= 0:
        raise CharacterisationError(f"the transition {transition:.3g} s is not positive")

    energy = 0.0
    for position, name in enumerate(supplies):
        before, after = leakage_amps[name]
        leakage = 0.5 * (before + after) * (stop - start)
        energy += -vdd * (values[5 + position] - leakage)
    energy -= 0.5 * load_pf * 1e-12 * vdd * vdd
    charges = {name: values[5 + len(supplies) + index] for index, name in enumerate(switching)}
    return delay * 1e9, transition * 1e9, energy * 1e12, charges


@dataclass
class Unit:
    cell: object
    corner: Corner
    netlist: Path
    kind: str
    arc: object = None
    output_edge: str = None
    side_index: int = 0
    leakage: bool = False

    @property
    def label(self):
        if self.kind == "static":
            return f"{self.cell.name}_{self.corner.name}_leakage"
        side = f"_s{self.side_index}" if len(self.arc.sides) > 1 else ""
        return f"{self.cell.name}_{self.corner.name}_{self.arc.pin}_{self.arc.output}_{self.output_edge}{side}"


def run_unit(unit, work):
    started = time.monotonic()
    result = measure_unit(unit, work)
    result["seconds"] = round(time.monotonic() - started, 2)
    return result


def measure_unit(unit, work):
    folder = Path(work) / unit.label
    if folder.exists():
        shutil.rmtree(folder)
    cell, vdd = unit.cell, unit.corner.vdd
    if unit.kind == "static":
        deck, states, supplies = static_deck(cell, unit.netlist, unit.corner)
        log = simulate(deck, folder, [("state", states, lambda index: "leakage state")], cell, supplies, vdd)
        return {"leakage": leakage_figures(log, states, supplies, vdd, len(cell.outputs)), "runs": 1, "points": len(states)}

    side = unit.arc.sides[unit.side_index]
    deck, supplies, switching = table_deck(cell, unit.netlist, unit.corner, unit.arc, unit.output_edge, side, unit.leakage)
    vectors = edge_vectors(cell, unit.arc, unit.output_edge, side)
    arc = f"arc {unit.arc.pin} to {unit.arc.output}, output {unit.output_edge}"
    checks = [("vector", vectors, lambda index: f"{arc}, {('before', 'after')[index]} the edge")]
    states = list(cell.states())
    if unit.leakage:
        checks.append(("state", states, lambda index: "leakage state"))
    log = simulate(deck, folder, checks, cell, supplies, vdd)

    operating = read_states(log, len(vectors), len(supplies) + len(cell.outputs), "vector")
    leakage_amps = {name: (operating[0][index], operating[1][index]) for index, name in enumerate(supplies)}
    slews = slews_ns()
    loads = loads_pf(cell.drive)
    found = read_points(log, len(slews), len(loads), 5 + len(supplies) + len(switching))
    tables = {"delay_ns": [], "transition_ns": [], "energy_pj": []}
    charges = {}
    for row in range(len(slews)):
        for quantity in tables.values():
            quantity.append([])
        for column, load in enumerate(loads):
            try:
                delay, transition, energy, point_charges = table_figures(
                    found[(row, column)], supplies, switching, vdd, load, unit.output_edge, slews[row], leakage_amps
                )
            except CharacterisationError as error:
                raise CharacterisationError(f"{unit.label}, point {row} {column}: {error}") from None
            tables["delay_ns"][row].append(delay)
            tables["transition_ns"][row].append(transition)
            tables["energy_pj"][row].append(energy)
            charges[(row, column)] = point_charges
    middle = (len(slews) // 2, len(loads) // 2)
    capacitance = {name: abs(charge) / vdd * 1e12 for name, charge in charges[middle].items()}
    result = {"side": side, "tables": tables, "capacitance_pf": capacitance, "runs": 1, "points": len(slews) * len(loads)}
    if unit.leakage:
        result["leakage"] = leakage_figures(log, states, supplies, vdd, len(cell.outputs))
        result["points"] += len(states)
    return result


def simulate(deck, folder, checks, cell, supplies, vdd):
    """Run a deck and hold its operating points to the cell's function.

    A cell that does not switch as its function says usually fails a measurement first, so when the run
    fails its log is read as far as it goes and a wrong output is reported in place of the run's error."""
    try:
        log = ngspice.run(deck, folder)
    except ngspice.SimulationError:
        try:
            fault = first_fault((Path(folder) / "deck.log").read_text(), checks, cell, supplies, vdd)
        except (OSError, CharacterisationError, ngspice.SimulationError):
            fault = None
        if fault is not None:
            raise CharacterisationError(fault) from None
        raise
    fault = first_fault(log, checks, cell, supplies, vdd)
    if fault is not None:
        raise CharacterisationError(fault)
    return log


def first_fault(log, checks, cell, supplies, vdd):
    """The first output of the log's operating points that is not at its function's rail, or None."""
    fields = len(supplies) + len(cell.outputs)
    for kind, states, context in checks:
        fault = logic_fault(cell, states, read_states(log, len(states), fields, kind), supplies, vdd, context)
        if fault is not None:
            return fault
    return None


def leakage_figures(log, states, supplies, vdd, outputs):
    found = read_states(log, len(states), len(supplies) + outputs)
    return [{"state": state, "nw": -vdd * sum(found[index][: len(supplies)]) * 1e9} for index, state in enumerate(states)]


def plan(cells, corners, netlists):
    """Units of work: each table at each corner, the first of a cell's tables carrying its leakage."""
    units = []
    for corner in corners:
        for cell in cells:
            if not cell.inputs and not cell.outputs:
                continue
            tables = []
            for output in cell.outputs:
                for arc in cell.arcs(output.name):
                    if arc.sense == "non_unate":
                        raise CharacterisationError(
                            f"{cell.name}: {arc.output} is binate in {arc.pin} (it follows {arc.pin} in some side states and "
                            f"inverts it in others), and the measuring step measures unate inputs only"
                        )
                    for output_edge in ("rise", "fall"):
                        for side_index in range(len(arc.sides)):
                            tables.append(Unit(cell, corner, netlists[cell.name], "table", arc, output_edge, side_index))
            if tables:
                tables[0].leakage = True
            else:
                tables.append(Unit(cell, corner, netlists[cell.name], "static"))
            units += tables
    return units


def collect(cell, corner, netlist, units, results):
    """One cell at one corner, with the slowest side state at each point of each table."""
    slews = slews_ns()
    record = {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(Path(netlist).relative_to(ROOT)) if Path(netlist).is_relative_to(ROOT) else str(netlist),
        "netlist_sha256": file_hash(netlist),
        "slews_ns": slews,
        "loads_pf": loads_pf(cell.drive) if cell.outputs else [],
        "arcs": [],
        "capacitance_pf": {},
        "leakage": [],
        "runs": 0,
        "points": 0,
        "seconds": {},
    }
    rise_fall = {}
    for unit in units:
        result = results[unit.label]
        record["runs"] += result["runs"]
        record["points"] += result["points"]
        record["seconds"][unit.label] = result["seconds"]
        if "leakage" in result:
            record["leakage"] = result["leakage"]
        if unit.kind == "static":
            continue
        key = (unit.arc.pin, unit.arc.output, unit.output_edge)
        rise_fall.setdefault(key, (unit.arc, []))[1].append((result["side"], result["tables"], result["capacitance_pf"]))

    for (pin, output, output_edge), (arc, candidates) in rise_fall.items():
        merged, chosen = slowest([(side, tables) for side, tables, _ in candidates])
        record["arcs"].append(
            {
                "pin": pin,
                "output": output,
                "sense": arc.sense,
                "output_edge": output_edge,
                "sides": [side for side, _, _ in candidates],
                "chosen": chosen,
                **merged,
            }
        )
        # an input's rise capacitance is read where that input rises, in the first side state
        input_edge = arc.input_edge(output_edge)
        for name, value in candidates[0][2].items():
            record["capacitance_pf"].setdefault(name, {})[input_edge] = value

    for pin in cell.inputs:
        measured = record["capacitance_pf"].get(pin.name, {})
        if set(measured) != {"rise", "fall"}:
            raise CharacterisationError(f"{cell.name} at {corner.name}: no rise and fall capacitance for {pin.name}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to measure (default: every cell with inputs in the library)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits file)")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"), help="folder of the extracted netlists")
    parser.add_argument("--out", default=str(ROOT / "build" / "char"), help="folder for NAME_CORNER.json")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="parallel ngspice runs")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file with the corners")
    arguments = parser.parse_args(argv)

    try:
        names = arguments.cells or library_cells()
        out = Path(arguments.out)
        for name in names:
            stale = [out / f"{name}_{corner}.json" for corner in arguments.corner] if arguments.corner else out.glob(f"{name}_*.json")
            for path in stale:
                path.unlink(missing_ok=True)
        corners = read_corners(arguments.limits)
        if arguments.corner:
            unknown = set(arguments.corner) - {corner.name for corner in corners}
            if unknown:
                raise CharacterisationError(f"unknown corner {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in arguments.corner]
        netlists = {name: Path(arguments.extracted) / f"{name}.spice" for name in names}
        cells = [read_cell(ROOT, name, netlists[name]) for name in names]
        units = plan(cells, corners, netlists)
        if arguments.jobs < 1:
            raise CharacterisationError("--jobs must be at least 1")

        started = time.monotonic()
        work = out / "run"
        results = {}
        # after a failure the units not yet started are dropped and the running ones finish, and the first
        # failure in the plan's order is reported, so that the message does not depend on which run ended first
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {pool.submit(run_unit, unit, work): unit for unit in units}
            done, _ = wait(futures, return_when=FIRST_EXCEPTION)
            if any(future.exception() is not None for future in done):
                for future in futures:
                    future.cancel()
        failed = [future for future in futures if not future.cancelled() and future.exception() is not None]
        if failed:
            raise failed[0].exception()
        for future, unit in futures.items():
            results[unit.label] = future.result()
        elapsed = time.monotonic() - started

        records = []
        for corner in corners:
            for cell in cells:
                own = [unit for unit in units if unit.cell is cell and unit.corner == corner]
                if own:
                    records.append(collect(cell, corner, netlists[cell.name], own, results))
        out.mkdir(parents=True, exist_ok=True)
        for record in records:
            path = out / f"{record['cell']}_{record['corner']['name']}.json"
            temporary = path.with_suffix(".json.part")
            temporary.write_text(json.dumps(record, indent=1) + "\n")
            os.replace(temporary, path)
    except (CharacterisationError, ViewError, TableError, ngspice.SimulationError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    runs = sum(record["runs"] for record in records)
    points = sum(record["points"] for record in records)
    print(
        f"measured {len(records)} cell corners in {elapsed:.1f} s with {arguments.jobs} workers: "
        f"{runs} ngspice runs, {points} points"
    )
    return 0


def library_cells():
    """The signed-off cells that have signal pins."""
    names = []
    for name in modelled_names(ROOT):
        pins, _ = read_pins(ROOT / "cells" / name / f"{name}.toml")
        if any(pin.direction in SIGNAL_DIRECTIONS for pin in pins):
            names.append(name)
    return names


if __name__ == "__main__":
    sys.exit(main())
