"""Liberty text read into groups, and the structure that every corner of a library must share."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from cells import Expression, ViewError


class LibertyError(Exception):
    pass


# reader

TOKEN = re.compile(
    r"(?P<space>[ \t\r\n]+|\\\r?\n)"
    r"|(?P<comment>/\*.*?\*/)"
    r'|(?P<string>"[^"\\\n]*")'
    r"|(?P<word>[A-Za-z0-9_.+\-]+)"
    r"|(?P<mark>[(){}:;,])",
    re.S,
)


@dataclass
class Token:
    kind: str
    text: str
    line: int

    @property
    def value(self):
        return self.text[1:-1] if self.kind == "string" else self.text


def tokens(text, source):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position : position + 20].split("\n")[0]
            if text.startswith("/*", position):
                raise LibertyError(f"{source} line {line}: the comment is never closed")
            if text.startswith('"', position):
                raise LibertyError(f"{source} line {line}: cannot read the string {snippet}")
            raise LibertyError(f"{source} line {line}: cannot read '{snippet}'")
        if match.lastgroup not in ("space", "comment"):
            found.append(Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, argument=None):
        return [group for group in self.groups if group.kind == kind and (argument is None or argument in group.arguments)]

    def one(self, kind, argument=None):
        found = self.find(kind, argument)
        if len(found) != 1:
            what = f"{kind} {argument}" if argument is not None else kind
            raise LibertyError(f"{self.kind} {' '.join(self.arguments)} has {len(found)} groups {what}, not one")
        return found[0]


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        where = f"line {token.line}" if token else "at the end"
        raise LibertyError(f"{self.source} {where}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, *texts, kinds=()):
        token = self.peek()
        if token is None:
            wanted = " or ".join(f"'{text}'" for text in texts) or "more"
            self.fail(f"the text ends where {wanted} should follow")
        if texts and token.text not in texts or kinds and token.kind not in kinds:
            wanted = " or ".join([f"'{text}'" for text in texts] + [f"a {kind}" for kind in kinds])
            self.fail(f"'{token.text}' where {wanted} should be", token)
        self.position += 1
        return token

    def library(self):
        if self.peek() is None:
            self.fail("no library group")
        name = self.take(kinds=("word",))
        if name.text != "library":
            self.fail(f"'{name.text}' where the library group should begin", name)
        group = self.group_or_attribute(None, name)
        if not isinstance(group, Group):
            self.fail("library is not a group", name)
        if self.peek() is not None:
            self.fail("text after the library group")
        return group

    def body(self, group):
        while True:
            token = self.peek()
            if token is None:
                self.fail(f"the {group.kind} group from line {group.line} is never closed")
            if token.text == "}":
                self.position += 1
                return group
            self.group_or_attribute(group, self.take(kinds=("word",)))

    def group_or_attribute(self, parent, name):
        mark = self.take(":", "(")
        if mark.text == ":" and parent is None:
            self.fail("library is not a group", name)
        if mark.text == ":":
            value = self.take(kinds=("word", "string"))
            self.take(";")
            if name.text in parent.attributes:
                self.fail(f"{name.text} is given twice in {parent.kind} {' '.join(parent.arguments)}", name)
            parent.attributes[name.text] = value.value
            return None

        arguments = []
        while self.peek() is not None and self.peek().text != ")":
            if arguments:
                self.take(",")
            arguments.append(self.take(kinds=("word", "string")).value)
        self.take(")")
        if self.take("{", ";").text == ";":
            if parent is None:
                self.fail("library is not a group", name)
            parent.complex.setdefault(name.text, []).append(arguments)
            return None
        group = self.body(Group(name.text, arguments, name.line))
        if parent is not None:
            parent.groups.append(group)
        return group


def parse(text, source="Liberty"):
    return Parser(text, source).library()


def read(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"no Liberty file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    return parse(text, str(path))


# structure: cells, pins, functions and arcs, without the figures

COMBINATIONAL = "combinational"
FIGURE_GROUPS = {"leakage_power"}


def only_argument(group):
    if len(group.arguments) != 1:
        raise LibertyError(f"line {group.line}: {group.kind} has {len(group.arguments)} names, not one")
    return group.arguments[0]


def pin_structure(cell, group):
    name = only_argument(group)
    if group.kind == "pg_pin":
        if "pg_type" not in group.attributes:
            raise LibertyError(f"{cell} pg_pin {name} has no pg_type")
        return {"pg_type": group.attributes["pg_type"]}
    if "direction" not in group.attributes:
        raise LibertyError(f"{cell} pin {name} has no direction")

    facts = {"direction": group.attributes["direction"], "function": group.attributes.get("function"), "timing": {}}
    power = []
    for child in group.groups:
        if child.kind not in ("timing", "internal_power"):
            raise LibertyError(f"{cell} pin {name}: the {child.kind} group at line {child.line} is not read")
        related = child.attributes.get("related_pin")
        if child.kind == "internal_power":
            power.append(related if related is not None else "none")
            continue
        if related is None:
            raise LibertyError(f"{cell} pin {name}: the timing group at line {child.line} has no related_pin")
        arc = (child.attributes.get("timing_type", COMBINATIONAL), child.attributes.get("timing_sense"))
        facts["timing"].setdefault(related, []).append(arc)
    facts["timing"] = {related: tuple(sorted(arcs, key=str)) for related, arcs in facts["timing"].items()}
    facts["internal_power"] = tuple(sorted(power))
    return facts


def structure(library):
    """Each cell's pins with their direction or pg_type, and each output's function and arcs."""
    cells = {}
    for cell in library.find("cell"):
        name = only_argument(cell)
        if name in cells:
            raise LibertyError(f"cell {name} is given twice")
        pins = {}
        for group in cell.groups:
            if group.kind in ("pin", "pg_pin"):
                pin = only_argument(group)
                if pin in pins:
                    raise LibertyError(f"{name} pin {pin} is given twice")
                pins[pin] = pin_structure(name, group)
            elif group.kind not in FIGURE_GROUPS:
                raise LibertyError(f"{name}: the {group.kind} group at line {group.line} is not read")
        cells[name] = pins
    return cells


def shown(value):
    if value is None or value == ():
        return "none"
    if isinstance(value, tuple):
        return ", ".join(" ".join(part or "without sense" for part in item) if isinstance(item, tuple) else item for item in value)
    return value


def differences(first, second, first_name, second_name):
    """What differs in structure between two corners, one line for each cell, pin or fact."""
    found = []
    for cell in list(first) + [name for name in second if name not in first]:
        if cell not in second or cell not in first:
            present, absent = (first_name, second_name) if cell in first else (second_name, first_name)
            found.append(f"cell {cell} is at {present} and missing at {absent}")
            continue
        pins = list(first[cell]) + [name for name in second[cell] if name not in first[cell]]
        for pin in pins:
            if pin not in second[cell] or pin not in first[cell]:
                present, absent = (first_name, second_name) if pin in first[cell] else (second_name, first_name)
                found.append(f"{cell} pin {pin} is at {present} and missing at {absent}")
                continue
            ours, theirs = first[cell][pin], second[cell][pin]
            for key in dict.fromkeys([*ours, *theirs]):
                if key == "timing":
                    continue
                if ours.get(key) != theirs.get(key):
                    found.append(
                        f"{cell} pin {pin}: {key} is {shown(ours.get(key))} at {first_name} "
                        f"and {shown(theirs.get(key))} at {second_name}"
                    )
            timing, other = ours.get("timing", {}), theirs.get("timing", {})
            for related in dict.fromkeys([*timing, *other]):
                if timing.get(related) != other.get(related):
                    found.append(
                        f"{cell} pin {pin}: timing from {related} is {shown(timing.get(related))} at {first_name} "
                        f"and {shown(other.get(related))} at {second_name}"
                    )
    return found


def same_function(cell, output, text):
    try:
        expression = Expression(text)
        return all(cell.evaluate(expression, state) == cell.evaluate(cell.functions[output], state) for state in cell.states())
    except ViewError:
        return False


def sense_problems(found, cells, name):
    """Cells, signal pins, functions and arcs that differ from the pin descriptions, and senses that differ from the functions."""
    cells = {cell.name: cell for cell in cells}
    problems = [f"cell {cell} of the library is missing at {name}" for cell in cells if cell not in found]
    for cell_name, pins in found.items():
        cell = cells.get(cell_name)
        if cell is None:
            problems.append(f"cell {cell_name} at {name} is not a cell of the library")
            continue
        for pin in cell.inputs:
            if pins.get(pin.name, {}).get("direction") != "input":
                problems.append(f"{cell_name} has no input pin {pin.name} at {name}")
        for output in cell.outputs:
            facts = pins.get(output.name)
            if facts is None or facts.get("direction") != "output":
                problems.append(f"{cell_name} has no output pin {output.name} at {name}")
                continue
            function = cell.functions[output.name].text
            if facts["function"] is None or not same_function(cell, output.name, facts["function"]):
                problems.append(
                    f"{cell_name} pin {output.name}: the function at {name} is {shown(facts['function'])}, not {function}"
                )
            timed = set()
            for related, arcs in facts["timing"].items():
                for pin in related.split():
                    timed.add(pin)
                    wanted = cell.sense(output.name, pin)
                    for timing_type, sense in arcs:
                        if wanted is None:
                            problems.append(
                                f"{cell_name} pin {output.name} at {name} has timing from {pin}, on which {function} does not depend"
                            )
                        elif timing_type != COMBINATIONAL:
                            problems.append(
                                f"{cell_name} pin {output.name}: timing from {pin} at {name} is {timing_type}, "
                                f"and the cell is combinational"
                            )
                        elif sense != wanted:
                            problems.append(
                                f"{cell_name} pin {output.name}: timing from {pin} at {name} is {shown(sense)}, "
                                f"and {function} gives {wanted}"
                            )
            for pin in cell.independent:
                wanted = cell.sense(output.name, pin)
                if wanted is not None and pin not in timed:
                    problems.append(
                        f"{cell_name} pin {output.name} has no timing from {pin} at {name}, where {function} gives {wanted}"
                    )
        for pin, facts in pins.items():
            if facts.get("direction") == "output" and pin not in {output.name for output in cell.outputs}:
                problems.append(f"{cell_name} pin {pin} at {name} is an output that the pin description does not have")
    return problems


def agreement(libraries, cells):
    """Problems of one library's Liberty, by corner: senses against the functions, then each corner against the first."""
    structures = {}
    problems = []
    for name, library in libraries.items():
        structures[name] = structure(library)
        problems += sense_problems(structures[name], cells, name)
    names = list(structures)
    for other in names[1:]:
        problems += differences(structures[names[0]], structures[other], names[0], other)
    return problems
