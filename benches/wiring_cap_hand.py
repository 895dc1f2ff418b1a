#!/usr/bin/env python3
"""First-order wiring capacitance of labelled nets in a SKY130 GDS, from Magic's values."""

import argparse
import os
import sys

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
}

LABELS = {
    (66, 5): "poly",
    (66, 16): "poly",
    (67, 5): "li1",
    (67, 16): "li1",
    (68, 5): "met1",
    (68, 16): "met1",
}

# bottom to top; active is diffusion and tap, with the gates still in it
STACK = ["active", "poly", "li1", "met1"]

# Magic's type lists and planes for each layer
MAGIC_AREA = {
    "poly": ("*poly", "active"),
    "li1": ("allli", "locali"),
    "met1": ("allm1", "metal1"),
}
MAGIC_BELOW = {
    "active": ("allactivenonfet", "active"),
    "poly": ("allpolynonres", "active"),
    "li1": ("allli", "locali"),
}
OVERLAPS = [
    ("li1", "poly"),
    ("li1", "active"),
    ("met1", "li1"),
    ("met1", "poly"),
    ("met1", "active"),
]

LEFT_OUT = (
    "left out: sidewall coupling to neighbouring wires on the same layer, fringe from edges "
    "to other layers and its shielding by neighbours, layers above met1, and the net's "
    "own diffusion, which the device models carry"
)


class HandError(Exception):
    pass


def read_tech(path):
    """Area, perimeter and overlap values of the default extract style, with their lines."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise HandError(f"cannot read {path}: {error.strerror}") from None

    found = {}
    section = False
    styles = 0
    active = True
    microns = False
    for number, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if not section:
            section = fields == ["extract"]
            continue
        if fields == ["end"]:
            break
        if fields[0] == "style":
            styles += 1
            active = True
            continue
        if styles != 1:
            continue

        # Magic applies the lines after a variants line to those variants only; "()" is the default
        if fields[0] == "variants":
            variants = "".join(fields[1:]).split(",")
            active = "*" in variants or "()" in variants
            continue
        if not active:
            continue
        if fields[:2] == ["units", "microns"]:
            microns = True
        if fields[0] in ("defaultareacap", "defaultperimeter") and len(fields) == 4:
            key = (fields[0], fields[1], fields[2])
        elif fields[0] == "defaultoverlap" and len(fields) == 6:
            key = (fields[0], fields[1], fields[2], fields[3], fields[4])
        else:
            continue
        if key in found:
            raise HandError(f"{path}:{number}: {' '.join(key)} is given twice in the default style")
        try:
            found[key] = (float(fields[-1]), number, " ".join(fields))
        except ValueError:
            raise HandError(f"{path}:{number}: cannot read the value of '{text}'") from None

    if not section:
        raise HandError(f"{path}: no extract section")
    if not microns:
        raise HandError(f"{path}: the default extract style is not in microns")

    values = {}
    wanted = []
    for layer, (types, plane) in MAGIC_AREA.items():
        wanted.append((("area", layer), ("defaultareacap", types, plane)))
        wanted.append((("perimeter", layer), ("defaultperimeter", types, plane)))
    for upper, lower in OVERLAPS:
        wanted.append(((upper, lower), ("defaultoverlap",) + MAGIC_AREA[upper] + MAGIC_BELOW[lower]))
    for name, key in wanted:
        if key not in found:
            raise HandError(f"{path}: no '{' '.join(key)}' line in the default extract style")
        values[name] = found[key]
    return values


def load_cell(path, cell_name):
    try:
        import klayout.db as db
    except ImportError:
        raise HandError("the klayout Python module is not installed for this interpreter") from None
    if not os.path.isfile(path):
        raise HandError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise HandError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise HandError(f"{path} has no cell {cell_name}")
    return db, layout, cell


def shapes(db, layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    regions["active"] = (regions["diff"] + regions["tap"]).merged()
    regions["source_drain"] = (regions["active"] - regions["poly"]).merged()
    return regions


def labels(db, layout, cell, net):
    seeds = []
    for (layer, datatype), conductor in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        walker = cell.begin_shapes_rec(index)
        while not walker.at_end():
            shape = walker.shape()
            if shape.is_text() and shape.text_string == net:
                point = walker.trans() * db.Point(shape.text.x, shape.text.y)
                seeds.append((conductor, point))
            walker.next()
    return seeds


def net_shapes(db, regions, seeds, net, dbu):
    """Shapes of the net on each conductor, joined through licon and mcon."""
    net_regions = {name: db.Region() for name in ("source_drain", "poly", "li1", "met1")}
    for conductor, point in seeds:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        hit = regions[conductor].interacting(probe)
        if hit.is_empty():
            raise HandError(f"label {net} at ({point.x * dbu:g}, {point.y * dbu:g}) is on no {conductor} shape")
        net_regions[conductor] += hit

    def size():
        return tuple((region.count(), region.area()) for region in net_regions.values())

    previous = None
    while size() != previous:
        previous = size()
        licons = (
            regions["licon"].overlapping(net_regions["li1"])
            + regions["licon"].overlapping(net_regions["poly"])
            + regions["licon"].overlapping(net_regions["source_drain"])
        )
        mcons = regions["mcon"].overlapping(net_regions["li1"]) + regions["mcon"].overlapping(net_regions["met1"])
        for name in ("source_drain", "poly", "li1"):
            net_regions[name] = (net_regions[name] + regions[name].overlapping(licons)).merged()
        for name in ("li1", "met1"):
            net_regions[name] = (net_regions[name] + regions[name].overlapping(mcons)).merged()

    net_regions["active"] = net_regions.pop("source_drain")
    return net_regions


def terms(regions, mine, values, dbu):
    """(description, size, unit, value per unit, source line) for each part of the estimate."""
    def area(region):
        return region.area() * dbu * dbu

    rows = []
    for upper in STACK[1:]:
        own = mine[upper].dup()
        others = regions[upper] - mine[upper]
        for lower in reversed(STACK[: STACK.index(upper)]):
            # poly over diffusion is a gate, which the device model carries
            if (upper, lower) in values:
                value, number, _ = values[(upper, lower)]
                above = own & (regions[lower] - mine[lower])
                below = others & mine[lower]
                rows.append((f"{upper} over another net's {lower}", area(above), "um2", value, number))
                rows.append((f"another net's {upper} over {lower}", area(below), "um2", value, number))
            own -= regions[lower]
            others -= regions[lower]

        value, number, _ = values[("area", upper)]
        rows.append((f"{upper} area to substrate", area(own), "um2", value, number))

        # a field poly edge where the poly enters a channel is not a wiring edge
        edges = mine[upper].edges()
        if upper == "poly":
            edges = (mine[upper] - regions["active"]).edges() - regions["active"].edges()
        value, number, _ = values[("perimeter", upper)]
        rows.append((f"{upper} edge to substrate", edges.length() * dbu, "um", value, number))
    return rows


def estimate(gds, cell_name, nets, tech):
    values = read_tech(tech)
    db, layout, cell = load_cell(gds, cell_name)
    regions = shapes(db, layout, cell)
    dbu = layout.dbu

    report = []
    for net in nets:
        seeds = labels(db, layout, cell, net)
        if not seeds:
            raise HandError(f"{gds}: no label {net} in {cell_name}")
        mine = net_shapes(db, regions, seeds, net, dbu)
        report.append((net, terms(regions, mine, values, dbu)))
    return values, report


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="+", metavar="net")
    parser.add_argument("--tech", help="Magic tech file (default: sky130A.tech under $PDK_ROOT)")
    arguments = parser.parse_args(argv[1:])

    tech = arguments.tech
    if tech is None:
        if not os.environ.get("PDK_ROOT"):
            print("wiring_cap_hand: PDK_ROOT is not set and no --tech was given", file=sys.stderr)
            return 1
        tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech")

    try:
        values, report = estimate(arguments.gds, arguments.cell, arguments.nets, tech)
    except HandError as error:
        print(f"wiring_cap_hand: {error}", file=sys.stderr)
        return 1

    print(f"values from {tech} (aF/um2 for areas, aF/um for edges)")
    for _, number, line in sorted(values.values(), key=lambda entry: entry[1]):
        print(f"  {number:6d}  {line}")
    for net, rows in report:
        print(f"{arguments.cell} {net}")
        total = 0.0
        for description, size, unit, value, number in rows:
            farads = size * value * 1e-18
            total += farads
            print(f"  {description:32s} {size:9.4f} {unit:3s} x {value:7.2f} (line {number})  {farads * 1e15:7.4f} fF")
        print(f"{net} {total * 1e15:.3f} fF")
    print(LEFT_OUT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
