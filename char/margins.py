#!/usr/bin/env python3
"""How far the tables of one input of a cell lie from those of another, for the arc_table_copied fault."""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the tolerance of signoff's arcs check for a delay or a slew
ARCS_SHARE = 0.05
ARCS_FLOOR_NS = 0.002

NAMES = {
    ("delay_ns", "rise"): "cell_rise",
    ("delay_ns", "fall"): "cell_fall",
    ("transition_ns", "rise"): "rise_transition",
    ("transition_ns", "fall"): "fall_transition",
}


class MarginError(Exception):
    pass


def table_of(record, pin, output_edge, quantity):
    found = [arc for arc in record["arcs"] if arc["pin"] == pin and arc["output_edge"] == output_edge]
    if len(found) != 1:
        raise MarginError(f"{record['cell']} has {len(found)} {output_edge} arcs from {pin}")
    return found[0][quantity]


def margin(reference, other):
    """Least and greatest (other - reference) / reference, and the points that arcs would tell apart."""
    if not reference or len(reference) != len(other) or any(len(a) != len(b) for a, b in zip(reference, other)):
        raise MarginError("the two tables differ in shape")
    shares = []
    apart = 0
    for row_reference, row_other in zip(reference, other):
        for first, second in zip(row_reference, row_other):
            if not (math.isfinite(first) and math.isfinite(second)) or first == 0:
                raise MarginError(f"cannot compare {first} with {second}")
            shares.append((second - first) / abs(first))
            if abs(second - first) > max(ARCS_SHARE * abs(second), ARCS_FLOOR_NS):
                apart += 1
    return min(shares), max(shares), apart, len(shares)


def rows(records, reference_pin, other_pin):
    for record in records:
        for (quantity, edge), name in NAMES.items():
            least, greatest, apart, count = margin(
                table_of(record, reference_pin, edge, quantity), table_of(record, other_pin, edge, quantity)
            )
            yield record["corner"]["name"], name, least, greatest, apart, count


def format_row(fields, widths):
    return "  ".join(f"{field:<{width}}" for field, width in zip(fields, widths)).rstrip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("reference_pin")
    parser.add_argument("other_pin")
    parser.add_argument("--tables", default=str(ROOT / "build" / "char"))
    arguments = parser.parse_args(argv)

    records = []
    try:
        paths = sorted(Path(arguments.tables).glob(f"{arguments.cell}_*.json"))
        if not paths:
            raise MarginError(f"no tables of {arguments.cell} in {arguments.tables}")
        for path in paths:
            try:
                records.append(json.loads(path.read_text()))
            except json.JSONDecodeError as error:
                raise MarginError(f"{path}: {error}") from None
        lines = list(rows(records, arguments.reference_pin, arguments.other_pin))
    except (MarginError, KeyError, TypeError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    widths = (14, 17, 8, 9, 14)
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print(format_row(("corner", "table", "least", "greatest", "outside 5%"), widths))
    print(rule)
    for corner, name, least, greatest, apart, count in lines:
        print(format_row((corner, name, f"{least * 100:+.1f}%", f"{greatest * 100:+.1f}%", f"{apart} of {count}"), widths))
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main())
