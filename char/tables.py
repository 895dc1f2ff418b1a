"""Index grids of the delay tables, and the slowest side state at each point."""

import math

# input slews as the kit's tables (20% to 80%), and loads from 0.5 fF to 0.18 pF for each unit of drive
SLEW_FIRST_NS = 0.01
SLEW_LAST_NS = 1.5
LOAD_FIRST_PF = 0.0005
LOAD_LAST_PF_PER_DRIVE = 0.18
POINTS = 7

QUANTITIES = ("delay_ns", "transition_ns", "energy_pj")


class TableError(Exception):
    pass


def geometric(first, last, count):
    ratio = (last / first) ** (1.0 / (count - 1))
    return [round(first * ratio**index, 10) for index in range(count)]


def slews_ns():
    return geometric(SLEW_FIRST_NS, SLEW_LAST_NS, POINTS)


def loads_pf(drive):
    if drive < 1:
        raise TableError(f"drive {drive} is below 1")
    return geometric(LOAD_FIRST_PF, LOAD_LAST_PF_PER_DRIVE * drive, POINTS)


def shape(table, rows, columns, name):
    if len(table) != rows or any(len(row) != columns for row in table):
        raise TableError(f"{name} is not {rows} by {columns}")
    for row in table:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{name} holds {value!r}")


def slowest(candidates):
    """Point by point, the candidate with the longest delay; each candidate is (state, tables).

    The transition and energy come from the state that gave that delay, so each point is one waveform.
    Returns the merged tables and, for each point, the index of the candidate taken."""
    if not candidates:
        raise TableError("no side state to choose from")
    first = candidates[0][1]["delay_ns"]
    rows, columns = len(first), len(first[0]) if first else 0
    if rows == 0 or columns == 0:
        raise TableError(f"the delay table of side state {candidates[0][0]} is empty")
    for state, tables in candidates:
        for quantity in QUANTITIES:
            if quantity not in tables:
                raise TableError(f"side state {state} has no {quantity}")
            shape(tables[quantity], rows, columns, f"{quantity} of side state {state}")

    merged = {quantity: [[None] * columns for _ in range(rows)] for quantity in QUANTITIES}
    chosen = [[0] * columns for _ in range(rows)]
    for row in range(rows):
        for column in range(columns):
            best = max(range(len(candidates)), key=lambda index: (candidates[index][1]["delay_ns"][row][column], -index))
            chosen[row][column] = best
            for quantity in QUANTITIES:
                merged[quantity][row][column] = candidates[best][1][quantity][row][column]
    return merged, chosen
