#!/usr/bin/env python3
"""Routed length of each hop of the delay line, from the dly_inv_4 Y of one row to the
dly_nand2_1 A of the next, measured along the wiring of the routed DEF."""

import argparse
import heapq
import os
import re
import sys
from collections import defaultdict
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DRIVER = ("dly_inv_4", "Y")
SINK = ("dly_nand2_1", "A")

ORIENT_NAMES = {
    "N": "R0", "S": "R180", "W": "R90", "E": "R270",
    "FN": "MY", "FS": "MX", "FW": "MX90", "FE": "MY90",
}

# one hop length if the spread is at most this many hundredths of a micron
TOLERANCE_HUNDREDTHS = 1

WIRING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
NET_OPTIONS = {
    "USE", "SOURCE", "WEIGHT", "PROPERTY", "NONDEFAULTRULE", "PATTERN", "ESTCAP", "SHIELDNET", "XTALK",
    "FIXEDBUMP", "FREQUENCY", "ORIGINAL",
}
COMPONENT_OPTIONS = {"EEQMASTER", "SOURCE", "MASKSHIFT", "HALO", "ROUTEHALO", "WEIGHT", "REGION", "PROPERTY"}
DEF_SECTIONS = {
    "VIAS", "COMPONENTS", "NETS", "PINS", "SPECIALNETS", "BLOCKAGES", "REGIONS", "GROUPS", "FILLS",
    "NONDEFAULTRULES", "PINPROPERTIES", "SCANCHAINS", "STYLES", "SLOTS", "PROPERTYDEFINITIONS",
}

TOKEN = re.compile(r'"[^"]*"|[^\s"]+')


class HopError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise HopError(f"{path}: no such {what}") from None
    except OSError as error:
        raise HopError(f"{path}: cannot read the {what}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise HopError(f"{path}: the {what} is not UTF-8 text") from None


def split_line(line):
    fields = []
    for token in TOKEN.findall(line):
        if token.startswith("#"):
            break
        fields.append(token)
    return fields


def to_dbu(text, units, where):
    try:
        value = Decimal(text) * units
    except InvalidOperation:
        raise HopError(f"{where}: {text!r} is not a number") from None
    if value != value.to_integral_value():
        raise HopError(f"{where}: {text} um is off the grid of {units} units per micron")
    return int(value)


# orientation

def orient_point(orient, x, y):
    return {
        "N": (x, y), "S": (-x, -y), "W": (-y, x), "E": (y, -x),
        "FN": (-x, y), "FS": (x, -y), "FW": (y, x), "FE": (-y, -x),
    }[orient]


def orient_rect(orient, rect):
    x1, y1 = orient_point(orient, rect[0], rect[1])
    x2, y2 = orient_point(orient, rect[2], rect[3])
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def place_rect(rect, size, orient, location):
    """A macro rectangle moved to the component's place: DEF puts the lower left corner of the
    oriented bounding box at the location."""
    box = orient_rect(orient, (0, 0, size[0], size[1]))
    moved = orient_rect(orient, rect)
    dx = location[0] - box[0]
    dy = location[1] - box[1]
    return (moved[0] + dx, moved[1] + dy, moved[2] + dx, moved[3] + dy)


# DEF statements

class Cursor:
    def __init__(self, path, statement):
        self.path = path
        self.items = statement
        self.index = 0

    def more(self):
        return self.index < len(self.items)

    def peek(self):
        return self.items[self.index][0] if self.more() else None

    def line(self):
        if self.more():
            return self.items[self.index][1]
        return self.items[-1][1]

    def fail(self, message):
        raise HopError(f"{self.path}:{self.line()}: {message}")

    def take(self, what):
        if not self.more():
            self.fail(f"statement ends where {what} should be")
        token = self.items[self.index][0]
        self.index += 1
        return token

    def expect(self, literal):
        token = self.peek()
        if token != literal:
            self.fail(f"expected {literal!r}, found {token!r}" if token else f"expected {literal!r}")
        self.index += 1

    def integer(self, what):
        token = self.peek()
        try:
            value = int(token)
        except (TypeError, ValueError):
            self.fail(f"{what} {token!r} is not an integer")
        self.index += 1
        return value

    def point(self):
        self.expect("(")
        x = self.integer("x")
        y = self.integer("y")
        self.expect(")")
        return x, y

    def skip_option(self):
        while self.more() and self.peek() != "+":
            self.index += 1


def def_statements(path, text):
    items = []
    for number, line in enumerate(text.splitlines(), start=1):
        items.extend((token, number) for token in split_line(line))

    statement = []
    index = 0
    while index < len(items):
        token = items[index][0]
        if token == "END" and not statement:
            yield items[index:index + 2]
            index += 2
            continue
        if token == ";":
            yield statement
            statement = []
        else:
            statement.append(items[index])
        index += 1
    if statement:
        raise HopError(f"{path}:{statement[0][1]}: statement is never closed by ';'")


class Via:
    def __init__(self, name, where):
        self.name = name
        self.where = where
        self.shapes = defaultdict(list)
        self.layers = None
        self.unhandled = None


class Net:
    def __init__(self, name, path, line):
        self.name = name
        self.path = path
        self.line = line
        self.pins = []
        self.paths = []


def parse_via(cursor):
    cursor.expect("-")
    via = Via(cursor.take("via name"), f"{cursor.path}:{cursor.line()}")
    rule = {}
    while cursor.more():
        cursor.expect("+")
        key = cursor.take("via option")
        if key == "RECT":
            layer = cursor.take("layer")
            if cursor.peek() == "+":
                cursor.expect("+")
                cursor.expect("MASK")
                cursor.integer("mask")
            (x1, y1), (x2, y2) = cursor.point(), cursor.point()
            via.shapes[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif key == "POLYGON":
            via.unhandled = "a POLYGON"
            cursor.skip_option()
        elif key == "VIARULE":
            cursor.take("via rule")
        elif key == "LAYERS":
            rule[key] = [cursor.take("layer") for _ in range(3)]
        elif key in ("CUTSIZE", "CUTSPACING", "ROWCOL", "ORIGIN"):
            rule[key] = [cursor.integer(key) for _ in range(2)]
        elif key in ("ENCLOSURE", "OFFSET"):
            rule[key] = [cursor.integer(key) for _ in range(4)]
        elif key == "PATTERN":
            cursor.take("pattern")
        else:
            cursor.fail(f"cannot parse via option {key!r}")

    if "LAYERS" in rule:
        for needed in ("CUTSIZE", "CUTSPACING", "ENCLOSURE"):
            if needed not in rule:
                cursor.fail(f"generated via {via.name} has no {needed}")
        bottom, _, top = rule["LAYERS"]
        rows, columns = rule.get("ROWCOL", [1, 1])
        cut_x, cut_y = rule["CUTSIZE"]
        space_x, space_y = rule["CUTSPACING"]
        half_x = (columns * cut_x + (columns - 1) * space_x) / 2
        half_y = (rows * cut_y + (rows - 1) * space_y) / 2
        origin_x, origin_y = rule.get("ORIGIN", [0, 0])
        bottom_x, bottom_y, top_x, top_y = rule["ENCLOSURE"]
        shift = rule.get("OFFSET", [0, 0, 0, 0])
        for layer, enclose_x, enclose_y, dx, dy in (
            (bottom, bottom_x, bottom_y, shift[0], shift[1]),
            (top, top_x, top_y, shift[2], shift[3]),
        ):
            centre_x, centre_y = origin_x + dx, origin_y + dy
            via.shapes[layer].append((
                centre_x - half_x - enclose_x, centre_y - half_y - enclose_y,
                centre_x + half_x + enclose_x, centre_y + half_y + enclose_y,
            ))
        via.layers = (bottom, top)
    return via


def parse_component(cursor):
    cursor.expect("-")
    name = cursor.take("component name")
    master = cursor.take("master")
    place = None
    while cursor.more():
        cursor.expect("+")
        key = cursor.take("component option")
        if key in ("PLACED", "FIXED", "COVER"):
            location = cursor.point()
            orient = cursor.take("orientation")
            if orient not in ORIENT_NAMES:
                cursor.index -= 1
                cursor.fail(f"{orient!r} is not an orientation")
            place = (location, orient)
        elif key == "UNPLACED":
            place = None
        elif key in COMPONENT_OPTIONS:
            cursor.skip_option()
        else:
            cursor.fail(f"cannot parse component option {key!r}")
    return name, master, place


def parse_routing(cursor):
    paths = []
    while True:
        layer_line = cursor.line()
        layer = cursor.take("layer")
        if cursor.peek() == "TAPER":
            cursor.take("TAPER")
        elif cursor.peek() == "TAPERRULE":
            cursor.take("TAPERRULE")
            cursor.take("taper rule")
        if cursor.peek() == "STYLE":
            cursor.take("STYLE")
            cursor.integer("style")

        ops = []
        previous = None
        while cursor.more() and cursor.peek() not in ("NEW", "+"):
            token = cursor.peek()
            line = cursor.line()
            if token == "MASK":
                cursor.take("MASK")
                cursor.integer("mask")
            elif token == "(":
                cursor.take("(")
                values = []
                for axis in range(2):
                    if cursor.peek() == "*":
                        if previous is None:
                            cursor.fail("'*' with no earlier point to copy")
                        cursor.take("*")
                        values.append(previous[axis])
                    else:
                        values.append(cursor.integer("coordinate"))
                if cursor.peek() != ")":
                    cursor.integer("extension")
                cursor.expect(")")
                previous = tuple(values)
                ops.append(("point", previous, line))
            elif previous is None:
                cursor.fail(f"wiring on {layer} starts with {token!r}, not a point")
            elif token == "RECT":
                cursor.take("RECT")
                cursor.expect("(")
                offsets = [cursor.integer("patch offset") for _ in range(4)]
                cursor.expect(")")
                ops.append(("rect", tuple(offsets), line))
            elif token == "VIRTUAL":
                cursor.fail("VIRTUAL points are not handled")
            elif token in (")", "*") or token.lstrip("-").isdigit():
                cursor.fail(f"cannot parse {token!r} in the wiring")
            else:
                name = cursor.take("via")
                orient = "N"
                if cursor.peek() in ORIENT_NAMES:
                    orient = cursor.take("orientation")
                if cursor.peek() == "DO":
                    cursor.fail(f"via arrays (DO after {name}) are not handled")
                ops.append(("via", (name, orient), line))
        if not ops:
            cursor.fail(f"wiring on {layer} has no points")
        paths.append((layer, layer_line, ops))

        if cursor.peek() != "NEW":
            return paths
        cursor.take("NEW")


def parse_net(cursor):
    cursor.expect("-")
    net = Net(cursor.take("net name"), cursor.path, cursor.line())
    while cursor.peek() == "(":
        cursor.take("(")
        owner = cursor.take("component")
        pin = cursor.take("pin")
        if cursor.peek() == "+":
            cursor.take("+")
            cursor.expect("SYNTHESIZED")
        cursor.expect(")")
        net.pins.append((owner, pin))
    while cursor.more():
        cursor.expect("+")
        key = cursor.take("net option")
        if key in WIRING:
            net.paths.extend(parse_routing(cursor))
        elif key in NET_OPTIONS:
            cursor.skip_option()
        else:
            cursor.fail(f"cannot parse net option {key!r}")
    return net


class Design:
    def __init__(self, path):
        self.path = path
        self.units = None
        self.rows = []
        self.vias = {}
        self.components = {}
        self.nets = []


def read_def(path):
    design = Design(path)
    text = read_text(path, "DEF")
    section = None
    declared = None
    count = 0

    for statement in def_statements(path, text):
        if not statement:
            continue
        cursor = Cursor(path, statement)
        head = statement[0][0]
        line = statement[0][1]

        if section:
            if head == "END":
                closing = statement[1][0] if len(statement) > 1 else None
                if closing != section:
                    cursor.fail(f"END {closing} inside {section}")
                if declared is not None and count != declared:
                    cursor.fail(f"{section} declares {declared} items and holds {count}")
                section = None
            elif section in ("VIAS", "COMPONENTS", "NETS"):
                if head != "-":
                    cursor.fail(f"cannot parse {head!r} in {section}")
                count += 1
                if section == "VIAS":
                    via = parse_via(cursor)
                    design.vias[via.name] = via
                elif section == "COMPONENTS":
                    name, master, place = parse_component(cursor)
                    design.components[name] = (master, place, line)
                else:
                    design.nets.append(parse_net(cursor))
            continue

        if head == "END":
            if len(statement) > 1 and statement[1][0] == "DESIGN":
                break
            cursor.fail(f"END {statement[1][0] if len(statement) > 1 else ''} outside a section")
        elif head == "UNITS":
            cursor.take("UNITS")
            cursor.expect("DISTANCE")
            cursor.expect("MICRONS")
            design.units = cursor.integer("units")
        elif head == "ROW":
            cursor.take("ROW")
            name = cursor.take("row name")
            cursor.take("site")
            x = cursor.integer("row x")
            y = cursor.integer("row y")
            design.rows.append((y, x, name))
        elif head in DEF_SECTIONS:
            section = head
            count = 0
            declared = None
            if head in ("VIAS", "COMPONENTS", "NETS"):
                if design.units is None:
                    cursor.fail(f"{head} comes before UNITS DISTANCE MICRONS")
                cursor.take(head)
                declared = cursor.integer("item count")

    if section:
        raise HopError(f"{path}: section {section} is never closed")
    if design.units is None:
        raise HopError(f"{path}: no UNITS DISTANCE MICRONS")
    return design


# LEF

def lef_lines(path, what):
    for number, line in enumerate(read_text(path, what).splitlines(), start=1):
        fields = split_line(line.replace(";", " ; "))
        if fields:
            yield number, fields


def block_name(fields):
    return fields[1] if len(fields) > 1 else fields[0]


def read_tech(path, units):
    layer_types = {}
    vias = {}
    block = None
    current = None
    layer = None
    for number, fields in lef_lines(path, "technology LEF"):
        where = f"{path}:{number}"
        keyword = fields[0]
        if block is None:
            if keyword == "END" or ";" in fields:
                continue
            block = block_name(fields)
            if keyword == "LAYER":
                current = ("LAYER", block)
            elif keyword == "VIA":
                current = ("VIA", Via(block, where))
                vias[block] = current[1]
                layer = None
            else:
                current = None
            continue
        if fields == ["END", block]:
            block = None
            current = None
            continue
        if current is None:
            continue
        if current[0] == "LAYER" and keyword == "TYPE" and len(fields) >= 2:
            layer_types[current[1]] = fields[1]
        elif current[0] == "VIA":
            via = current[1]
            if keyword == "LAYER" and len(fields) >= 2:
                layer = fields[1]
            elif keyword == "RECT":
                values = [field for field in fields[1:] if field != ";"]
                if values[:1] == ["MASK"]:
                    values = values[2:]
                if len(values) != 4 or layer is None:
                    raise HopError(f"{where}: cannot parse RECT of via {via.name}")
                x1, y1, x2, y2 = (to_dbu(value, units, where) for value in values)
                via.shapes[layer].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            elif keyword in ("POLYGON", "VIARULE"):
                via.unhandled = f"a {keyword}"
    return layer_types, vias


class Macro:
    def __init__(self, name, path):
        self.name = name
        self.path = path
        self.size = None
        self.origin = (0, 0)
        self.pins = defaultdict(list)
        self.unhandled = {}


def read_macro(path, name, units):
    macro = Macro(name, path)
    found = False
    stack = []
    layer = None
    for number, fields in lef_lines(path, "cell LEF"):
        where = f"{path}:{number}"
        keyword = fields[0]
        if keyword == "END":
            if stack:
                stack.pop()
            continue
        if ";" not in fields:
            stack.append((keyword, block_name(fields)))
            if keyword == "MACRO" and fields[1:] == [name] and len(stack) == 1:
                found = True
            layer = None
            continue
        if not stack or stack[0] != ("MACRO", name):
            continue

        values = [field for field in fields[1:] if field != ";"]
        inside = [kind for kind, _ in stack]
        if inside == ["MACRO"] and keyword == "SIZE":
            if len(values) != 3 or values[1] != "BY":
                raise HopError(f"{where}: cannot parse SIZE")
            macro.size = (to_dbu(values[0], units, where), to_dbu(values[2], units, where))
        elif inside == ["MACRO"] and keyword == "ORIGIN":
            if len(values) != 2:
                raise HopError(f"{where}: cannot parse ORIGIN")
            macro.origin = tuple(to_dbu(value, units, where) for value in values)
        elif inside == ["MACRO", "PIN", "PORT"]:
            pin = stack[1][1]
            if keyword == "LAYER":
                layer = values[0] if values else None
            elif keyword == "RECT":
                if values[:1] == ["MASK"]:
                    values = values[2:]
                if len(values) != 4 or layer is None:
                    raise HopError(f"{where}: cannot parse RECT of pin {pin}")
                x1, y1, x2, y2 = (to_dbu(value, units, where) for value in values)
                macro.pins[pin].append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            elif keyword in ("POLYGON", "VIA"):
                macro.unhandled.setdefault(pin, f"{where}: {keyword} in pin {pin} is not handled")

    if not found:
        raise HopError(f"{path}: no MACRO {name}")
    if macro.size is None:
        raise HopError(f"{path}: MACRO {name} has no SIZE")
    return macro


# wiring graph

def on_segment(point, start, end):
    x, y = point
    return (min(start[0], end[0]) <= x <= max(start[0], end[0])
            and min(start[1], end[1]) <= y <= max(start[1], end[1]))


def inside(point, rect):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def overlaps(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def clip(start, end, rect):
    low = (max(min(start[0], end[0]), rect[0]), max(min(start[1], end[1]), rect[1]))
    high = (min(max(start[0], end[0]), rect[2]), min(max(start[1], end[1]), rect[3]))
    if low[0] > high[0] or low[1] > high[1]:
        return []
    return [low, high]


def crossing(first, second):
    (a, b), (c, d) = first, second
    if a[1] == b[1] and c[0] == d[0]:
        point = (c[0], a[1])
    elif a[0] == b[0] and c[1] == d[1]:
        point = (a[0], c[1])
    else:
        return None
    return point if on_segment(point, a, b) and on_segment(point, c, d) else None


class Wiring:
    def __init__(self, net, lookup):
        self.net = net
        self.segments = []
        self.links = []
        self.via_sites = []
        self.patches = []
        self.points = defaultdict(set)
        self.edges = defaultdict(list)
        self.total = 0

        for layer, _, ops in net.paths:
            here = None
            for kind, value, line in ops:
                if kind == "point":
                    if here is not None and value != here:
                        if here[0] != value[0] and here[1] != value[1]:
                            raise HopError(f"{line_of(net, line)}: diagonal wire from {here} to {value}")
                        self.segments.append((layer, here, value))
                        self.total += abs(value[0] - here[0]) + abs(value[1] - here[1])
                    here = value
                    self.points[layer].add(here)
                elif kind == "via":
                    name, orient = value
                    via = lookup(name, line_of(net, line))
                    if layer not in via.layers:
                        raise HopError(f"{line_of(net, line)}: via {name} joins {via.layers[0]} and "
                                       f"{via.layers[1]}, not {layer}")
                    other = via.layers[1] if layer == via.layers[0] else via.layers[0]
                    self.points[layer].add(here)
                    self.points[other].add(here)
                    self.links.append(((layer, here), (other, here)))
                    self.via_sites.append((via, orient, here))
                    layer = other
                else:
                    x1, y1, x2, y2 = value
                    rect = (here[0] + min(x1, x2), here[1] + min(y1, y2),
                            here[0] + max(x1, x2), here[1] + max(y1, y2))
                    self.points[layer].add(here)
                    self.patches.append((layer, rect, here))

    def build(self, shapes):
        """Joins the wiring into a graph. Every pin and patch rectangle splits the wires that
        cross it, so that a wire running over a pin can be entered where it meets the pin."""
        by_layer = defaultdict(list)
        for layer, start, end in self.segments:
            by_layer[layer].append((start, end))
        for layer, rect, _ in self.patches:
            shapes = shapes + [(layer, rect)]

        for layer, segments in by_layer.items():
            for index, first in enumerate(segments):
                for second in segments[index + 1:]:
                    point = crossing(first, second)
                    if point is not None:
                        self.points[layer].add(point)
        for layer, rect in shapes:
            for start, end in by_layer.get(layer, []):
                self.points[layer].update(clip(start, end, rect))

        for layer, segments in by_layer.items():
            for start, end in segments:
                along = sorted(point for point in self.points[layer] if on_segment(point, start, end))
                for a, b in zip(along, along[1:]):
                    self.join((layer, a), (layer, b), abs(b[0] - a[0]) + abs(b[1] - a[1]))
        for a, b in self.links:
            self.join(a, b, 0)
        for layer, rect, here in self.patches:
            for point in self.points[layer]:
                if inside(point, rect):
                    self.join((layer, here), (layer, point), 0)

    def join(self, a, b, length):
        self.edges[a].append((b, length))
        self.edges[b].append((a, length))

    def terminals(self, shapes):
        found = set()
        for layer, rect in shapes:
            found.update((layer, point) for point in self.points[layer] if inside(point, rect))
            for via, orient, here in self.via_sites:
                for pad in via.shapes.get(layer, []):
                    pad = orient_rect(orient, pad)
                    pad = (pad[0] + here[0], pad[1] + here[1], pad[2] + here[0], pad[3] + here[1])
                    if overlaps(pad, rect):
                        found.add((layer, here))
            for patch_layer, patch, here in self.patches:
                if patch_layer == layer and overlaps(patch, rect):
                    found.add((layer, here))
        return found

    def shortest(self, sources, targets):
        distance = {node: 0 for node in sources}
        queue = [(0, node) for node in sources]
        heapq.heapify(queue)
        while queue:
            length, node = heapq.heappop(queue)
            if length > distance[node]:
                continue
            if node in targets:
                return length
            for neighbour, step in self.edges[node]:
                if length + step < distance.get(neighbour, length + step + 1):
                    distance[neighbour] = length + step
                    heapq.heappush(queue, (length + step, neighbour))
        return None


def line_of(net, line):
    return f"{net.path}:{line}: net {net.name}"


# the measurement

class Hop:
    def __init__(self, net, driver_row, driver_orient, sink_row, sink_orient, length, total):
        self.net = net
        self.driver_row = driver_row
        self.driver_orient = driver_orient
        self.sink_row = sink_row
        self.sink_orient = sink_orient
        self.length = length
        self.total = total

    def pair(self):
        return f"{ORIENT_NAMES[self.driver_orient]} to {ORIENT_NAMES[self.sink_orient]}"


def measure(def_path, cells, tech_path):
    design = read_def(def_path)
    units = design.units
    row_index = {y: index for index, y in enumerate(sorted({row[0] for row in design.rows}))}
    macros = {}
    tech = None

    def component(name, net):
        if name not in design.components:
            raise HopError(f"{def_path}: net {net.name} names component {name}, which COMPONENTS lacks")
        return design.components[name]

    def placed(name, net):
        master, place, line = component(name, net)
        if place is None:
            raise HopError(f"{def_path}:{line}: {name} is not placed")
        (x, y), orient = place
        if y not in row_index:
            raise HopError(f"{def_path}:{line}: {name} at y {y} stands on no ROW")
        return master, (x, y), orient, row_index[y]

    def pin_shapes(name, pin, net):
        master, location, orient, _ = placed(name, net)
        if master not in macros:
            macros[master] = read_macro(cells / master / f"{master}.lef", master, units)
        macro = macros[master]
        if pin in macro.unhandled:
            raise HopError(macro.unhandled[pin])
        if not macro.pins.get(pin):
            raise HopError(f"{macro.path}: MACRO {master} has no shapes for pin {pin}")
        origin = macro.origin
        return [
            (layer, place_rect((rect[0] + origin[0], rect[1] + origin[1], rect[2] + origin[0], rect[3] + origin[1]),
                               macro.size, orient, location))
            for layer, rect in macro.pins[pin]
        ]

    def lookup(name, where):
        nonlocal tech
        via = design.vias.get(name)
        if via is None:
            if tech is None:
                if tech_path is None:
                    raise HopError(f"{where}: via {name} is not in VIAS, and with FLOW_HOME unset there "
                                   "is no technology LEF to look in (give --tech)")
                tech = read_tech(tech_path, units)
            via = tech[1].get(name)
            if via is None:
                raise HopError(f"{where}: via {name} is defined neither in {def_path} nor in {tech_path}")
        if via.unhandled:
            raise HopError(f"{via.where}: via {name} holds {via.unhandled}, which is not handled")
        if via.layers is None:
            if tech is None:
                if tech_path is None:
                    raise HopError(f"{where}: the layers of via {name} need the technology LEF (give --tech)")
                tech = read_tech(tech_path, units)
            routing = [layer for layer in via.shapes if tech[0].get(layer) == "ROUTING"]
            if len(routing) != 2:
                raise HopError(f"{via.where}: via {name} has {len(routing)} routing layers, not 2")
            via.layers = tuple(routing)
        return via

    hops = []
    for net in design.nets:
        ends = {DRIVER: [], SINK: []}
        for owner, pin in net.pins:
            if owner in ("PIN", "*"):
                continue
            master = component(owner, net)[0]
            if (master, pin) in ends:
                ends[(master, pin)].append(owner)
        if not ends[DRIVER] or not ends[SINK]:
            continue
        if len(ends[DRIVER]) > 1:
            raise HopError(f"{def_path}:{net.line}: net {net.name} has {len(ends[DRIVER])} {DRIVER[0]} drivers")

        driver = ends[DRIVER][0]
        _, _, driver_orient, driver_row = placed(driver, net)
        sinks = [sink for sink in ends[SINK] if placed(sink, net)[3] == driver_row + 1]
        if not sinks:
            raise HopError(f"{def_path}:{net.line}: net {net.name} joins {driver} in row {driver_row} "
                           f"to no {SINK[0]} {SINK[1]} in row {driver_row + 1}")
        if not net.paths:
            raise HopError(f"{def_path}:{net.line}: chain net {net.name} has no routing")

        wiring = Wiring(net, lookup)
        driver_shapes = pin_shapes(driver, DRIVER[1], net)
        sink_shapes = {sink: pin_shapes(sink, SINK[1], net) for sink in sinks}
        wiring.build(driver_shapes + [shape for shapes in sink_shapes.values() for shape in shapes])

        sources = wiring.terminals(driver_shapes)
        if not sources:
            raise HopError(f"{def_path}:{net.line}: the wiring of net {net.name} never reaches "
                           f"{driver} {DRIVER[1]}")
        for sink in sinks:
            targets = wiring.terminals(sink_shapes[sink])
            if not targets:
                raise HopError(f"{def_path}:{net.line}: the wiring of net {net.name} never reaches "
                               f"{sink} {SINK[1]}")
            length = wiring.shortest(sources, targets)
            if length is None:
                raise HopError(f"{def_path}:{net.line}: the wiring of net {net.name} is split, with no path "
                               f"from {driver} {DRIVER[1]} to {sink} {SINK[1]}")
            if 2 * length * 100 < units:
                raise HopError(f"{def_path}:{net.line}: net {net.name} measures {length} units from "
                               f"{driver} {DRIVER[1]} to {sink} {SINK[1]}, which rounds to zero")
            _, _, sink_orient, sink_row = placed(sink, net)
            hops.append(Hop(net.name, driver_row, driver_orient, sink_row, sink_orient, length, wiring.total))

    if not hops:
        raise HopError(f"{def_path}: no net joins a {DRIVER[0]} {DRIVER[1]} to a {SINK[0]} {SINK[1]} "
                       "in the next row")
    hops.sort(key=lambda hop: (hop.driver_row, hop.net))
    return units, hops


def microns(length, units, places=2):
    step = Decimal(1).scaleb(-places)
    return str((Decimal(length) / units).quantize(step, rounding=ROUND_HALF_UP))


def report(def_path, units, hops):
    lines = [f"hops in {def_path}", ""]
    width = max(len("net"), *(len(hop.net) for hop in hops))
    lines.append(f"{'net':<{width}}  {'from':<9} {'to':<9} {'hop um':>8} {'net um':>8}")
    for hop in hops:
        source = f"{hop.driver_row} {ORIENT_NAMES[hop.driver_orient]}"
        target = f"{hop.sink_row} {ORIENT_NAMES[hop.sink_orient]}"
        lines.append(f"{hop.net:<{width}}  {source:<9} {target:<9} "
                     f"{microns(hop.length, units):>8} {microns(hop.total, units):>8}")

    pairs = {}
    for hop in hops:
        pairs.setdefault(hop.pair(), []).append(hop.length)
    lines += ["", f"{'pair':<12} {'hops':>4} {'least um':>9} {'greatest um':>12}"]
    for pair, lengths in pairs.items():
        lines.append(f"{pair:<12} {len(lengths):>4} {microns(min(lengths), units):>9} "
                     f"{microns(max(lengths), units):>12}")
    lines.append("")

    if len(pairs) < 2:
        lines.append(f"undecided: every hop is {next(iter(pairs))}, so there is no other orientation "
                     "to compare")
        return lines, False

    least = min(hops, key=lambda hop: hop.length)
    greatest = max(hops, key=lambda hop: hop.length)
    spread = greatest.length - least.length
    both = "both orientations" if len(pairs) == 2 else f"all {len(pairs)} orientation pairs"
    if spread == 0:
        lines.append(f"one length in {both}: every hop is {microns(least.length, units)} um")
    elif spread * 100 <= TOLERANCE_HUNDREDTHS * units:
        lines.append(f"one length in {both}: the hops lie between {microns(least.length, units, 3)} um "
                     f"and {microns(greatest.length, units, 3)} um, within 0.01 um")
    else:
        lines.append(f"not one length in {both}: the hops differ by up to {microns(spread, units, 3)} um, "
                     f"from {microns(least.length, units, 3)} um ({least.net}, {least.pair()}) "
                     f"to {microns(greatest.length, units, 3)} um ({greatest.net}, {greatest.pair()})")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_path", default="build/block/delay_line.def", help="routed DEF")
    parser.add_argument("--out", help="also write the report to this file")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="folder of the cell LEFs (NAME/NAME.lef)")
    parser.add_argument("--tech", help="technology LEF for the vias (default: the sky130hd one under FLOW_HOME)")
    args = parser.parse_args(argv)

    tech = args.tech
    if tech is None and os.environ.get("FLOW_HOME"):
        tech = str(Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd.tlef")

    try:
        units, hops = measure(args.def_path, Path(args.cells), tech)
    except HopError as error:
        print(f"hops.py: {error}", file=sys.stderr)
        return 1

    lines, decided = report(args.def_path, units, hops)
    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    if args.out:
        try:
            Path(args.out).write_text(text)
        except OSError as error:
            print(f"hops.py: cannot write {args.out}: {error.strerror}", file=sys.stderr)
            return 1
    if not decided:
        print("hops.py: the orientations could not be compared", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
