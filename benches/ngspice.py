"""Batch ngspice runs in their own folders, and 50% delay and 20-80% slew from their meas lines."""

import hashlib
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

KIT_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

# a trimmed section keeps every file of the kit's section but the transistor models, of which it keeps those that
# the deck names
FET_MODELS = "models_fet.spice"
KIT_DEVICE = re.compile(r"\bsky130_fd_pr__\w+", re.IGNORECASE)

# the kit's own ngspice settings, and one thread for each run
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

EDGES = ("rise", "fall")

# ngspice exits 0 after most of these, so the log is searched as well
ERROR_LINES = re.compile(
    r"\berror\b|fatal|too many args|no such (vector|variable|command)|could not find|"
    r"unable to find|unknown (subckt|model|device|parameter|command)|not parsed|"
    r"singular matrix|timestep too small|simulation\(s\) aborted|cannot|can't|not a valid|ignored",
    re.IGNORECASE,
)

# the kit's li1 resistor model sets tref, which ngspice's resistor model does not know; it only moves the
# reference temperature of that resistor's coefficients, so the warning is let through
KNOWN_LINES = {"unrecognized parameter (tref) - ignored"}

MEAS_FAILED = re.compile(r"^\s*meas\s+\w+\s+(?P<name>\w+)\s.*failed!?\s*$", re.IGNORECASE)
MEAS_RESULT = re.compile(
    r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)"
    r"(?:\s+targ=\s*(?P<target>\S+)\s+trig=\s*(?P<trigger>\S+)|\s+from=\s*(?P<start>\S+)\s+to=\s*(?P<stop>\S+)"
    r"|\s+at=\s*(?P<at>\S+))?\s*$"
)
SAMPLE_MARK = re.compile(r"^sample\s+(?P<label>\S+)\s*$")


class SimulationError(Exception):
    pass


def kit_file(relative):
    """A file of the kit under PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / relative
    if not path.is_file():
        raise SimulationError(f"no kit file {path}")
    return path


def kit_library():
    return kit_file(KIT_LIBRARY)


def library_line(section, netlists=None, devices=()):
    """The .lib line of the kit's combined library for one section, which must exist; with netlists, of a copy that
    holds only the transistors they name, which loads in a second where the whole library takes about nine."""
    if netlists is not None:
        return trimmed_library(section, netlists, devices)
    path = kit_library()
    wanted = section.lower()
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".lib" and fields[1].lower() == wanted:
                return f".lib {path} {section}"
    raise SimulationError(f"{path} has no section {section}")


def section_lines(path, section):
    lines, inside = [], False
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".lib", section]:
                inside = True
                continue
            if inside and fields[:1] == [".endl"]:
                return lines
            if inside:
                lines.append(line.rstrip("\n"))
    raise SimulationError(f"{path} has no section {section}")


def fet_subcircuits(path):
    """Each subcircuit of the kit's transistor models by name, with its lines."""
    found, current = {}, None
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] and fields[0].lower() == ".subckt":
                current = fields[1].lower()
                found[current] = []
            if current is not None:
                found[current].append(line.rstrip("\n"))
            if fields[:1] and fields[0].lower() == ".ends":
                current = None
    return found


def devices_named(paths):
    names = set()
    for path in paths:
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise SimulationError(f"cannot read {path}: {error.strerror}") from None
        names.update(name.lower() for name in KIT_DEVICE.findall(text))
    return names


def trimmed_library(section, netlists, devices=()):
    """A copy of one section of the kit's combined library that holds, of the transistor models, only those the
    netlists or devices name; it is written once under the system's temporary folder, outside the project."""
    library = kit_library()
    lines = section_lines(library, section.lower())
    models = fet_subcircuits(library.parent / "continuous" / FET_MODELS)
    named = devices_named(netlists) | {device.lower() for device in devices}
    wanted = sorted(named & set(models))
    if not wanted:
        raise SimulationError(f"none of {', '.join(map(str, netlists)) or 'the devices'} names a transistor of the kit")

    # the subcircuits that a kept one instantiates come along
    kept, queue = [], list(wanted)
    while queue:
        name = queue.pop()
        if name in kept:
            continue
        kept.append(name)
        queue += [other for other in devices_named_in(models[name]) if other in models and other not in kept]

    text = []
    for line in lines:
        fields = line.split()
        if fields[:1] != [".include"]:
            text.append(line)
            continue
        included = library.parent / fields[1]
        text.append(".include fets.spice" if included.name == FET_MODELS else f".include {included}")
    fets = "\n".join(line for name in sorted(kept) for line in models[name]) + "\n"
    body = f".lib {section}\n" + "\n".join(text) + f"\n.endl {section}\n"

    stat = library.stat()
    key = hashlib.sha256(f"{library} {stat.st_mtime_ns} {stat.st_size}\n{body}{fets}".encode()).hexdigest()[:16]
    folder = Path(tempfile.gettempdir()) / f"beadline-models-{os.getuid()}" / key
    target = folder / "sky130.lib.spice"
    if not target.is_file():
        folder.mkdir(parents=True, exist_ok=True)
        for name, content in (("fets.spice", fets), ("sky130.lib.spice", body)):
            partial = folder / f"{name}.{os.getpid()}.part"
            partial.write_text(content)
            os.replace(partial, folder / name)
    return f".lib {target} {section}"


def devices_named_in(lines):
    return {name.lower() for line in lines[1:] for name in KIT_DEVICE.findall(line)}


def included_files(deck):
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc", ".lib") and len(fields) >= 2:
            yield fields[1].strip("'\"")


def check_included(deck, folder):
    """Every file that the deck includes, relative to folder, must exist."""
    for name in included_files(deck):
        path = Path(name) if os.path.isabs(name) else Path(folder) / name
        if not path.is_file():
            raise SimulationError(f"no netlist {name}")


def run(deck, folder, timeout=3600):
    """Run one deck in batch mode in its own folder and return its standard output."""
    folder = Path(folder)
    check_included(deck, folder)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)

    # HOME points at the run folder so that no .spiceinit of the user is read
    environment = dict(os.environ, HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran longer than {timeout} s in {folder}") from None

    (folder / "deck.log").write_text(result.stdout)
    (folder / "deck.err").write_text(result.stderr)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}: {last_lines(result)}")
    for stream in (result.stdout, result.stderr):
        for line in stream.splitlines():
            failed = MEAS_FAILED.match(line)
            if failed:
                raise SimulationError(f"measurement {failed.group('name')} never triggered in {folder}")
    for stream in (result.stdout, result.stderr):
        for line in stream.splitlines():
            if ERROR_LINES.search(line) and line.strip() not in KNOWN_LINES:
                raise SimulationError(f"ngspice reported '{line.strip()}' in {folder}")
    return result.stdout


def last_lines(result, count=5):
    lines = (result.stderr or result.stdout).strip().splitlines()
    return " | ".join(line.strip() for line in lines[-count:])


# meas statements

def level(fraction, vdd):
    return f"{fraction * vdd:.6g}"


def check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge}")


def delay(name, trigger, trigger_edge, target, target_edge, vdd):
    """50% to 50% delay from the first trigger_edge of trigger to the first target_edge of target."""
    check_edge(trigger_edge)
    check_edge(target_edge)
    half = level(0.5, vdd)
    return f"meas tran {name} trig v({trigger}) val={half} {trigger_edge}=1 targ v({target}) val={half} {target_edge}=1"


def slew(name, node, edge, vdd):
    """20% to 80% transition time of the first edge of node."""
    check_edge(edge)
    first, second = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    return (
        f"meas tran {name} trig v({node}) val={level(first, vdd)} {edge}=1 "
        f"targ v({node}) val={level(second, vdd)} {edge}=1"
    )


# results

def parse_value(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"cannot parse the value '{text}' of measurement {name}") from None
    if not math.isfinite(value):
        raise SimulationError(f"measurement {name} is {text}")
    return value


def read_block(lines, names, where):
    found = {}
    for line in lines:
        failed = MEAS_FAILED.match(line)
        if failed:
            raise SimulationError(f"measurement {failed.group('name')} never triggered{where}")
        first = line.split("=", 1)[0].strip().lower()
        if first not in names:
            continue
        match = MEAS_RESULT.match(line.strip())
        if match is None:
            raise SimulationError(f"cannot parse '{line.strip()}'{where}")
        if first in found:
            raise SimulationError(f"measurement {first} is given twice{where}")
        found[first] = parse_value(match.group("value"), first)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no result for {', '.join(missing)}{where}")
    return found


def measurements(log, names):
    """The values of the named meas statements in a log, in seconds."""
    names = [name.lower() for name in names]
    return read_block(log.splitlines(), names, "")


def samples(log, names, labels):
    """Each labelled block of meas results, opened by an 'echo sample LABEL' line of the deck."""
    names = [name.lower() for name in names]
    blocks = {}
    current = None
    for line in log.splitlines():
        mark = SAMPLE_MARK.match(line.strip())
        if mark:
            current = mark.group("label")
            if current in blocks:
                raise SimulationError(f"sample {current} appears twice")
            blocks[current] = []
            continue
        if current is not None:
            blocks[current].append(line)
        elif MEAS_RESULT.match(line.strip()) or MEAS_FAILED.match(line):
            raise SimulationError(f"measurement before the first sample: '{line.strip()}'")

    results = {}
    for label in map(str, labels):
        if label not in blocks:
            raise SimulationError(f"no results for sample {label}")
        results[label] = read_block(blocks.pop(label), names, f" in sample {label}")
    if blocks:
        raise SimulationError(f"unexpected samples {', '.join(sorted(blocks))}")
    return results
