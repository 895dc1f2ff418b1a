#!/usr/bin/env python3
"""Shape of the measured tables: monotone along the load axis, and no point off the surface of its neighbours."""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

from tables import POINTS, QUANTITIES, TableError, shape

BOUNDS = ROOT / "char" / "surface.toml"

# a point's bound is this many times the largest residual that the library's own tables show at that
# place, and never below the least bound
MARGIN = 1.5
LEAST_BOUND = 0.02

# residuals are taken relative to the point, but never to less than 1 ps or 1 fJ, so that a delay or an
# energy that passes through zero does not make every small difference look large
FLOOR = {"delay_ns": 0.001, "transition_ns": 0.001, "energy_pj": 0.001}
NEIGHBOURS = 3


def prediction(places, values, index):
    """The quadratic through the three nearest other points of a line, at the point index; None if too short."""
    others = sorted((other for other in range(len(places)) if other != index), key=lambda other: (abs(other - index), other))
    if len(others) < NEIGHBOURS:
        return None
    chosen = others[:NEIGHBOURS]
    total = 0.0
    for first in chosen:
        weight = 1.0
        for second in chosen:
            if second != first:
                weight *= (places[index] - places[second]) / (places[first] - places[second])
        total += weight * values[first]
    return total


def residual(slews, loads, table, quantity, row, column):
    """Distance of one point from the surface through its neighbours, relative to the point.

    The surface is followed along the load axis, along the slew axis and along the diagonal on which slew
    and load grow together, and the nearest of the three is taken: a wrong point is off in every direction,
    while the bend where the input ramp stops setting the delay runs along the diagonal."""
    lines = [
        ([(row, other) for other in range(len(loads))], lambda place: loads[place[1]]),
        ([(other, column) for other in range(len(slews))], lambda place: slews[place[0]]),
    ]
    offset = column - row
    lines.append(([(other, other + offset) for other in range(len(slews)) if 0 <= other + offset < len(loads)],
                  lambda place: loads[place[1]]))
    value = table[row][column]
    distances = []
    for places, axis in lines:
        guess = prediction([axis(place) for place in places], [table[a][b] for a, b in places], places.index((row, column)))
        if guess is not None:
            distances.append(abs(value - guess))
    return min(distances) / max(abs(value), FLOOR[quantity])


def residuals(slews, loads, table, quantity):
    return [[residual(slews, loads, table, quantity, row, column) for column in range(len(loads))] for row in range(len(slews))]


def check_monotone(table, quantity, name):
    """Delay and transition grow with load; each row of an energy table moves in the table's one direction."""
    if quantity == "energy_pj":
        sense = 1 if table[0][-1] > table[0][0] else -1
    else:
        sense = 1
    for row, values in enumerate(table):
        for column in range(1, len(values)):
            if (values[column] - values[column - 1]) * sense <= 0:
                direction = "grow" if sense > 0 else "fall"
                raise TableError(
                    f"{name}: point {row} {column} ({values[column]:.6g}) does not {direction} with load from "
                    f"point {row} {column - 1} ({values[column - 1]:.6g})"
                )


def check_table(slews, loads, table, quantity, bounds, name):
    """Refuse a table that is not monotone along the load axis or holds a point off its neighbours' surface.

    Where several points are past their bounds, the one furthest past is named, which is the wrong point
    itself rather than a neighbour that it pulls along."""
    shape(table, len(slews), len(loads), name)
    check_monotone(table, quantity, name)
    limits = bounds[quantity]
    worst = None
    for row in range(len(slews)):
        for column in range(len(loads)):
            found = residual(slews, loads, table, quantity, row, column)
            excess = found / limits[row][column]
            if excess > 1 and (worst is None or excess > worst[0]):
                worst = (excess, row, column, found)
    if worst is not None:
        _, row, column, found = worst
        raise TableError(
            f"{name}: point {row} {column} (slew {slews[row]:g} ns, load {loads[column]:g} pF) stands "
            f"{100 * found:.2f}% off the surface through its neighbours, beyond its bound of "
            f"{100 * limits[row][column]:.2f}%"
        )


def read_bounds(path=BOUNDS, rows=POINTS, columns=POINTS):
    """The bound at each place of each quantity's table, from the residuals measured on the library."""
    try:
        document = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"no table bounds {path}; run char/surface.py --measure") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    bounds = {}
    for quantity in QUANTITIES:
        measured = document.get("residual", {}).get(quantity)
        if measured is None:
            raise TableError(f"{path} has no residual {quantity}")
        shape(measured, rows, columns, f"{path}: residual {quantity}")
        if any(value < 0 for line in measured for value in line):
            raise TableError(f"{path}: residual {quantity} holds a negative value")
        bounds[quantity] = [[max(MARGIN * value, LEAST_BOUND) for value in line] for line in measured]
    return bounds


def measure(paths):
    """The largest residual at each place of each quantity's table over the records given."""
    largest = {}
    for path in paths:
        record = json.loads(Path(path).read_text())
        slews, loads = record["slews_ns"], record["loads_pf"]
        for arc in record["arcs"]:
            for quantity in QUANTITIES:
                found = residuals(slews, loads, arc[quantity], quantity)
                current = largest.setdefault(quantity, [[0.0] * len(loads) for _ in slews])
                for row, line in enumerate(found):
                    for column, value in enumerate(line):
                        current[row][column] = max(current[row][column], value)
    return largest


def bounds_text(largest, source):
    lines = [
        f"# generated by char/surface.py --measure from {source}",
        "# the largest residual at each place of the library's tables, rows by slew and columns by load",
        "",
        "[residual]",
    ]
    for quantity in QUANTITIES:
        rows = ",\n".join("    [" + ", ".join(f"{value:.5f}" for value in line) + "]" for line in largest[quantity])
        lines.append(f"{quantity} = [\n{rows},\n]")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--measure", action="store_true", help="measure the residuals of the library's tables")
    parser.add_argument("--tables", default=str(ROOT / "build" / "char"), help="folder of NAME_CORNER.json")
    parser.add_argument("--source", default="build/char/*.json", help="the run named in the generated file")
    parser.add_argument("--out", default=str(BOUNDS))
    arguments = parser.parse_args(argv)
    if not arguments.measure:
        parser.error("nothing to do without --measure")
    paths = sorted(Path(arguments.tables).glob("*.json"))
    if not paths:
        print(f"surface: no tables in {arguments.tables}", file=sys.stderr)
        return 1
    try:
        largest = measure(paths)
    except (KeyError, TypeError, IndexError, ValueError, TableError) as error:
        print(f"surface: cannot read the tables: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(bounds_text(largest, arguments.source))
    print(f"wrote {arguments.out} from {len(paths)} records")
    return 0


if __name__ == "__main__":
    sys.exit(main())
