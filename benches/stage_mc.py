#!/usr/bin/env python3
"""Device mismatch Monte Carlo of one delay stage (dly_nand2_1 into dly_inv_4) as loaded in the line, against a sensitivity estimate."""

import argparse
import itertools
import json
import math
import os
import queue
import random
import re
import shutil
import statistics
import sys
import threading
import time
import tomllib
from concurrent.futures import FIRST_EXCEPTION, Future, wait
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice
from wiring_cap import NetlistError, statements
from wiring_cap_hand import HandError, read_tech

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


TT = Corner("tt", "tt", 1.80, 25)
SS = Corner("ss", "ss", 1.60, 100)
CORNERS = (TT, SS)
VDD = TT.vdd
TEMPERATURE = TT.temperature
NOMINAL = TT.section
MISMATCH = "tt_mm"

NAND_PORTS = ("A", "EN", "EN_TOP", "Y", "VPWR", "VGND", "VPB", "VNB")
INV_PORTS = ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
SAMPLER_PORTS = ("CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB")

MAGIC_TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

# one row hop of met1 at its minimum width (met1.1)
HOP_LENGTH_UM = 5.44
HOP_WIDTH_UM = 0.14

# input edges of the driver slice, and the run length
START_RISE = 100e-12
START_FALL = 1100e-12
START_RAMP = 40e-12
STOP_TIME = 2200e-12
# ngspice takes no longer step than this; against 1 ps it moved no delay of 20 samples by more than 0.013 ps and
# took half the time
TIME_STEP = 2e-12

DELAYS = ("rise", "fall")

# driver, device under test and next slice: input, NAND output and tap of each
SLICES = (("start", "n0", "tap0"), ("tap0", "n1", "tap1"), ("tap1", "n2", "tap2"))
SLICE_NAMES = ("driver", "dut", "next")
DUT_SLICE = 1
SLEWS = ("a_rise", "a_fall", "y_rise", "y_fall")

# single devices: drain at VDD/2, Vgs swept, threshold taken at the current of the nominal device at |Vgs| = VDD/2
DEVICE_BIAS = VDD / 2
DEVICE_SWEEP_STEP = 0.002
DEVICES_PER_PARSE = 100
DEVICE_PARSES_PER_RUN = 5

EXTRACTED = ROOT / "build" / "extracted"
LIBRARY_SIZING = f"base:{EXTRACTED / 'dly_nand2_1.spice'}:{EXTRACTED / 'dly_inv_4.spice'}"
LIBRARY_SAMPLER = EXTRACTED / "tdc_samp_dff_1.spice"
LIBRARY_SAMPLER_C = EXTRACTED / "tdc_samp_dff_1_c.spice"
TAP_WIRING = ROOT / "benches" / "tap_wiring.toml"

# tap loads: the sampler as signed off (wire resistance included), its capacitance-only twin, or a capacitor equal
# to the sampler's D capacitance measured on the tap of the device under test
LOADS = ("sampler", "sampler_c", "capacitor")
STAND_INS = ("sampler_c", "capacitor")
# auto takes the capacitor where its nominal stage delay is within PAIR_LIMIT of the full sampler's at tt and ss, and
# the twin elsewhere
CHOICES = LOADS + ("auto",)
DEFAULT_LOAD = "auto"
PAIRED = 10
PAIR_LIMIT = 0.005

DEFAULT_SAMPLES = 200
DEFAULT_DEVICE_SAMPLES = 500
DEFAULT_SEED = 1
AGREEMENT = 0.25
DECIDED_AT = 3.0

FET_MODEL = re.compile(r"^sky130_fd_pr__(?P<kind>[np])fet_\w+$", re.IGNORECASE)
SIZE_KEYS = ("w", "l", "nf", "m", "mult")


class BenchError(Exception):
    pass


# netlists

class Device:
    def __init__(self, cell, index, name, nodes, model, parameters):
        self.cell = cell
        self.index = index
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters
        self.kind = FET_MODEL.match(model).group("kind")

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def size(self):
        values = {key: self.parameters[key] for key in SIZE_KEYS if key in self.parameters}
        return (self.model.lower(),) + tuple(sorted(values.items()))

    @property
    def label(self):
        return f"{self.cell.name} {self.name}"


class Cell:
    def __init__(self, path, ports_wanted, optional=()):
        self.path = Path(path)
        if not self.path.is_file():
            raise BenchError(f"no netlist {self.path}")
        try:
            lines = [text for _, text in statements(self.path)]
        except NetlistError as error:
            raise BenchError(str(error)) from None

        heads = [index for index, text in enumerate(lines) if text.split()[0].lower() == ".subckt"]
        if len(heads) != 1:
            raise BenchError(f"{self.path}: expected one subcircuit, found {len(heads)}")
        head = heads[0]
        ends = [index for index in range(head + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"]
        if not ends:
            raise BenchError(f"{self.path}: subcircuit has no .ends")
        fields = lines[head].split()
        if len(fields) < 2:
            raise BenchError(f"{self.path}: subcircuit has no name")
        self.name = fields[1]
        self.ports = [field for field in fields[2:] if "=" not in field]
        self.body = lines[head + 1:ends[0]]

        found = sorted(port.upper() for port in self.ports)
        allowed = [sorted(ports_wanted)] + [sorted(set(ports_wanted) - {port}) for port in optional]
        if found not in allowed:
            without = "".join(f", {port} optional" for port in optional)
            raise BenchError(
                f"{self.path}: ports of {self.name} are {' '.join(self.ports)}, "
                f"expected {' '.join(ports_wanted)} in any order{without}")

        self.devices = []
        for index, text in enumerate(self.body):
            fields = text.split()
            if fields[0][0].lower() != "x":
                continue
            positional = [field for field in fields[1:] if "=" not in field]
            if not positional or not FET_MODEL.match(positional[-1]):
                continue
            if len(positional) != 5:
                raise BenchError(f"{self.path}: cannot parse '{text}': expected four nodes and a model")
            parameters = {}
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    parameters[key.lower()] = value
            self.devices.append(Device(self, index, fields[0], positional[:4], positional[-1], parameters))
        kinds = {device.kind for device in self.devices}
        if kinds != {"n", "p"}:
            raise BenchError(f"{self.path}: {self.name} holds no nfet and pfet pair of the kit")

    def instance(self, label, nets, name=None, extra=()):
        ordered = [nets[port.upper()] for port in self.ports]
        return f"X{label} {' '.join(ordered + list(extra))} {name or self.name}"

    def shifted_copy(self, name):
        """The subcircuit renamed, with a gate shift port for each device (V(gate) = V(net) + V(port))."""
        controls = [f"shift_{number}" for number in range(len(self.devices))]
        lines = [f".subckt {name} {' '.join(self.ports + controls)}"]
        by_index = {device.index: number for number, device in enumerate(self.devices)}
        for index, text in enumerate(self.body):
            if index not in by_index:
                lines.append(text)
                continue
            number = by_index[index]
            device = self.devices[number]
            fields = text.split()
            positional = [position for position, field in enumerate(fields) if "=" not in field]
            fields[positional[2]] = f"shifted_gate_{number}"
            lines.append(" ".join(fields))
            lines.append(f"Eshift_{number} shifted_gate_{number} {device.gate} shift_{number} 0 1")
        lines.append(f".ends {name}")
        return "\n".join(lines), controls


class Sizing:
    def __init__(self, name, nand_path, inv_path):
        if not re.fullmatch(r"\w[\w.-]*", name):
            raise BenchError(f"sizing name '{name}' must be a word")
        self.name = name
        # a NAND with EN on a plain pin has no EN_TOP
        self.nand = Cell(nand_path, NAND_PORTS, optional=("EN_TOP",))
        self.inv = Cell(inv_path, INV_PORTS)
        if self.nand.name.lower() == self.inv.name.lower():
            raise BenchError(f"sizing {name}: both netlists define {self.nand.name}")

    @property
    def devices(self):
        return self.nand.devices + self.inv.devices


def parse_sizing(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise BenchError(f"--sizing takes NAME:NAND.spice:INV.spice, not '{text}'")
    return Sizing(*parts)


# loads

def read_sampler(path, sizings):
    sampler = Cell(path, SAMPLER_PORTS)
    for sizing in sizings:
        if sampler.name.lower() in (sizing.nand.name.lower(), sizing.inv.name.lower()):
            raise BenchError(f"sampler {sampler.path} and sizing {sizing.name} both define {sampler.name}")
    return sampler


@dataclass(frozen=True)
class BlockWiring:
    """Mean wiring capacitance in farads that the routed block puts on a measured tap and on a NAND output."""
    tap: float
    nand_output: float
    block: str


def read_wiring(path=TAP_WIRING):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"no tap wiring file {path} (make tap-wiring writes it)") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None

    def capacitance(where, key):
        value = where.get(key) if isinstance(where, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}: {key} is {value!r}, not a capacitance in fF")
        return value * 1e-15

    commit = table.get("commit")
    if not isinstance(commit, str) or not commit:
        raise BenchError(f"{path}: no commit of the block run")
    if not isinstance(table.get("nand_output"), dict):
        raise BenchError(f"{path}: no nand_output table")
    return BlockWiring(capacitance(table, "mean_ff"), capacitance(table["nand_output"], "mean_ff"),
                       f"make block at {commit}")


class TapLoad:
    """What every tap carries besides the next slice: a sampler netlist or a capacitor, and the block's wiring."""

    def __init__(self, kind, wiring, sampler=None, capacitance=None):
        if kind not in LOADS:
            raise BenchError(f"tap load must be one of {', '.join(LOADS)}, not {kind}")
        if (sampler is None) == (kind != "capacitor"):
            raise BenchError(f"a {kind} load needs " + ("no netlist" if kind == "capacitor" else "a sampler netlist"))
        if kind == "capacitor" and not (capacitance and capacitance > 0):
            raise BenchError(f"a capacitor load needs a capacitance, not {capacitance!r}")
        self.kind = kind
        self.wiring = wiring
        self.sampler = sampler
        self.capacitance = capacitance

    def describe(self):
        if self.sampler is None:
            return f"{self.capacitance * 1e15:.4g} fF, the sampler's D capacitance at the tap"
        return f"{self.sampler.name} from {self.sampler.path.resolve()}: D on the tap, CLK at 0 V, Q open"


def hop_capacitance(path=None):
    """Capacitance in farads of one row hop on met1, from the default extract style of the kit's Magic tech file."""
    path = Path(path) if path else ngspice.kit_file(MAGIC_TECH)
    try:
        values = read_tech(str(path))
    except HandError as error:
        raise BenchError(str(error)) from None
    area = values[("area", "met1")][0]
    perimeter = values[("perimeter", "met1")][0]
    attofarads = area * HOP_LENGTH_UM * HOP_WIDTH_UM + perimeter * 2 * (HOP_LENGTH_UM + HOP_WIDTH_UM)
    return attofarads * 1e-18, area, perimeter


# decks

def start_source(vdd=VDD):
    points = [
        (0, 0),
        (START_RISE, 0),
        (START_RISE + START_RAMP, vdd),
        (START_FALL, vdd),
        (START_FALL + START_RAMP, 0),
    ]
    return "Vstart start 0 pwl(" + " ".join(f"{time_:.6g} {volts:g}" for time_, volts in points) + ")"


def line_netlist(sizing, load, section, slice_instances=None, corner=TT, sense=False):
    """The kit's models, the cells, the supplies and three loaded slices; slice_instances(index, nand_nets, inv_nets)
    may give a slice's instances in place of the plain cells. sense puts a current probe in front of the sampler on
    tap1."""
    lines = [
        f"* stage {sizing.name}: driver slice, device under test, next slice",
        f"* tap load: {load.describe()}",
        f"* wiring {load.wiring.tap * 1e15:.4g} fF on every tap and {load.wiring.nand_output * 1e15:.4g} fF on every "
        f"NAND output, the means of {load.wiring.block}",
        ngspice.library_line(section, [sizing.nand.path, sizing.inv.path] + ([load.sampler.path] if load.sampler else [])),
        f".include {sizing.nand.path.resolve()}",
        f".include {sizing.inv.path.resolve()}",
    ]
    if load.sampler is not None:
        lines.append(f".include {load.sampler.path.resolve()}")
    lines += [
        f".temp {corner.temperature:g}",
        # KLU, because the samplers' coupling capacitors make SPARSE take twice as long for the same delays
        ".options klu",
        f"Vpwr vpwr 0 {corner.vdd:g}",
        f"Ven en 0 {corner.vdd:g}",
        "Vclk clk 0 0",
        start_source(corner.vdd),
    ]
    rails = {"VPWR": "vpwr", "VGND": "0", "VPB": "vpwr", "VNB": "0"}
    for slice_, (source, middle, tap) in enumerate(SLICES):
        nand_nets = dict(rails, A=source, EN="en", EN_TOP="en", Y=middle)
        inv_nets = dict(rails, A=middle, Y=tap)
        if slice_instances is not None:
            lines.append(slice_instances(slice_, nand_nets, inv_nets))
        else:
            lines.append(sizing.nand.instance(f"nand{slice_}", nand_nets))
            lines.append(sizing.inv.instance(f"inv{slice_}", inv_nets))
        lines.append(f"Coutput{slice_} {middle} 0 {load.wiring.nand_output:.6g}")

    # the samplers follow every slice, so that the slices' devices draw the same mismatch values whatever the load
    for slice_, (_, _, tap) in enumerate(SLICES):
        data = tap
        if sense and slice_ == DUT_SLICE:
            data = f"sense_{tap}"
            lines.append(f"Vsense {tap} {data} 0")
        if load.sampler is not None:
            lines.append(load.sampler.instance(f"sampler{slice_}", dict(rails, CLK="clk", D=data, Q=f"q{slice_}")))
        else:
            lines.append(f"Csampler{slice_} {data} 0 {load.capacitance:.6g}")
        lines.append(f"Cwiring{slice_} {tap} 0 {load.wiring.tap:.6g}")
    return lines


def stage_measurements(corner=TT):
    return [
        ngspice.delay("rise", "tap0", "rise", "tap1", "rise", corner.vdd),
        ngspice.delay("fall", "tap0", "fall", "tap1", "fall", corner.vdd),
        ngspice.slew("a_rise", "tap0", "rise", corner.vdd),
        ngspice.slew("a_fall", "tap0", "fall", corner.vdd),
        ngspice.slew("y_rise", "tap1", "rise", corner.vdd),
        ngspice.slew("y_fall", "tap1", "fall", corner.vdd),
    ]


# each tap edge settles within its half of the run
CHARGE_WINDOWS = {"rise": (START_RISE, START_FALL), "fall": (START_FALL, STOP_TIME)}
CHARGE_NAMES = tuple(f"d_{part}_{edge}" for edge in DELAYS for part in ("charge", "before", "after"))


def charge_measurements():
    lines = []
    for edge, (start, stop) in CHARGE_WINDOWS.items():
        lines += [
            f"meas tran d_charge_{edge} integ i(vsense) from={start:.6g} to={stop:.6g}",
            f"meas tran d_before_{edge} find v(tap1) at={start:.6g}",
            f"meas tran d_after_{edge} find v(tap1) at={stop:.6g}",
        ]
    return lines


def transient(label, corner=TT, sense=False):
    return [
        "save v(tap0) v(tap1)" + (" vsense#branch" if sense else ""),
        f"echo sample {label}",
        f"tran {TIME_STEP:g} {STOP_TIME:g}",
        *stage_measurements(corner),
        *(charge_measurements() if sense else []),
        "destroy all",
    ]


def monte_carlo_deck(sizing, load, seeds):
    lines = line_netlist(sizing, load, MISMATCH)
    lines.append(".control")
    for seed in seeds:
        # mc_source parses the deck again, so each sample draws its own agauss values from its own seed
        lines += [f"setseed {seed}", "mc_source", *transient(seed)]
    lines += [".endc", ".end"]
    return "\n".join([f"stage_mc {sizing.name} mismatch samples"] + lines) + "\n"


def nominal_deck(sizing, load, corner=TT, sense=False):
    """One run without mismatch; sense measures the charge into the sampler on tap1 over each edge."""
    if sense and load.sampler is None:
        raise BenchError("the D charge is measured on a sampler, not on a capacitor")
    lines = line_netlist(sizing, load, corner.section, corner=corner, sense=sense)
    lines += [".control", *transient("nominal", corner, sense), ".endc", ".end"]
    return "\n".join([f"stage_mc {sizing.name} nominal {corner.name}"] + lines) + "\n"


def d_capacitance(found, vdd):
    """Charge into the sampler's D over each tap edge, over the tap's swing; the capacitor load is their mean."""
    each = {}
    for edge in DELAYS:
        swing = found[f"d_after_{edge}"] - found[f"d_before_{edge}"]
        if abs(swing) < 0.9 * vdd:
            raise BenchError(f"the tap swung {swing:.3g} V on its {edge} edge, not the supply of {vdd:g} V")
        each[edge] = found[f"d_charge_{edge}"] / swing
        if each[edge] <= 0:
            raise BenchError(f"a charge of {found[f'd_charge_{edge}']:.3g} C over a swing of {swing:.3g} V "
                             "is no capacitance")
    return each, statistics.mean(each.values())


def sensitivity_deck(sizing, load, shifts, numbers=None, nominal=True):
    """Nominal run, then each device of the three slices (or those in numbers) with its gate shifted by minus and
    plus one sigma; shifts follow sensitivity_devices."""
    nand_text, nand_controls = sizing.nand.shifted_copy("shifted_nand")
    inv_text, inv_controls = sizing.inv.shifted_copy("shifted_inv")
    sources = []

    def slice_instances(slice_, nand_nets, inv_nets):
        nand_sources = [f"s{slice_}_nand_{control}" for control in nand_controls]
        inv_sources = [f"s{slice_}_inv_{control}" for control in inv_controls]
        sources.extend(nand_sources + inv_sources)
        nand = sizing.nand.instance(f"nand{slice_}", nand_nets, "shifted_nand", nand_sources)
        inv = sizing.inv.instance(f"inv{slice_}", inv_nets, "shifted_inv", inv_sources)
        return "\n".join([nand, inv])

    lines = line_netlist(sizing, load, NOMINAL, slice_instances)
    if len(sources) != len(shifts):
        raise BenchError(f"sizing {sizing.name}: {len(shifts)} shifts for {len(sources)} devices")
    lines += [nand_text, inv_text]
    lines += [f"V{source} {source} 0 0" for source in sources]
    lines.append(".control")
    if nominal:
        lines += transient("nominal")
    for number, (source, shift) in enumerate(zip(sources, shifts)):
        if numbers is not None and number not in numbers:
            continue
        # a gate lowered by sigma stands for delvto raised by sigma, in either polarity
        for sign, label in ((-1, "plus"), (1, "minus")):
            lines.append(f"alter V{source} dc = {sign * shift:.6g}")
            lines += transient(f"{label}_{number}")
        lines.append(f"alter V{source} dc = 0")
    lines += [".endc", ".end"]
    return "\n".join([f"stage_mc {sizing.name} sensitivity"] + lines) + "\n"


def sensitivity_devices(sizing):
    """The NAND and inverter devices of each slice, slice by slice, as (slice name, device)."""
    # the samplers' devices vary in the Monte Carlo but are left out here. All 96 added 0.06% to the base stage
    # estimate (0.05% rise, 0.02% fall), far inside the 5% error of sigma at 200 samples, for 192 more transients.
    return [(name, device) for name in SLICE_NAMES for device in sizing.devices]


def device_line(name, size, gate, drain):
    model, *values = size
    parameters = " ".join(f"{key}={value}" for key, value in values)
    return [f"Vd{name} d{name} 0 {drain:g}", f"X{name} d{name} {gate} 0 0 {model} {parameters}"]


def copies_per_parse(sizes):
    return max(1, DEVICES_PER_PARSE // len(sizes))


def device_mc_deck(sizes, seeds):
    """Vgs at constant current of copies of each size; the current is the nominal one at |Vgs| = |Vds| = VDD/2."""
    copies = copies_per_parse(sizes)
    lines = ["stage_mc device thresholds", ngspice.library_line(MISMATCH, [], [size[0] for size in sizes]),
             f".temp {TEMPERATURE}",
             f"Vgn gn 0 {DEVICE_BIAS:g}", "Egp gp 0 gn 0 -1"]
    measures = []
    for number, size in enumerate(sizes):
        kind = FET_MODEL.match(size[0]).group("kind")
        sign = 1 if kind == "n" else -1
        for copy in range(copies):
            name = f"{number}_{copy}"
            lines += device_line(name, size, "gn" if kind == "n" else "gp", sign * DEVICE_BIAS)
            measures.append(f"meas dc vgs_{name} when i(vd{name})=$reference_{number}")

    # the reference op runs with the mismatch switched off, then each seed parses the deck again
    lines += [".control", "alterparam mismatch_factor=0", "mc_source", "op"]
    for number in range(len(sizes)):
        lines += [f'set reference_{number} = "$&i(vd{number}_0)"', f"echo reference {number} $reference_{number}"]
    lines += ["destroy all", "alterparam mismatch_factor=1"]
    for seed in seeds:
        lines += [f"setseed {seed}", "mc_source", f"echo sample {seed}",
                  f"dc vgn 0 {VDD:g} {DEVICE_SWEEP_STEP:g}", *measures, "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def parse_references(log, count):
    currents = []
    for number in range(count):
        match = re.search(rf"^reference {number} (\S+)\s*$", log, re.MULTILINE)
        if match is None:
            raise BenchError(f"no reference current of device size {number}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise BenchError(f"cannot parse '{match.group(0)}'") from None
        if not math.isfinite(value) or value == 0:
            raise BenchError(f"reference current of device size {number} is {match.group(1)}")
        currents.append(value)
    return currents


def sample_seeds(seed, purpose, count):
    """Distinct ngspice seeds for one run, so that two base seeds never share a sample."""
    generator = random.Random(f"{purpose} {seed}")
    seeds = []
    while len(seeds) < count:
        value = generator.randrange(1, 2**31 - 1)
        if value not in seeds:
            seeds.append(value)
    return seeds


def split(items, parts):
    return [items[index::parts] for index in range(parts) if items[index::parts]]


class Runner:
    """A fixed number of worker threads, each running one ngspice process at a time; lower priority numbers go first."""

    def __init__(self, work, workers):
        self.work = Path(work)
        self.workers = workers
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.closed = False
        self.failure = None
        self.threads = [threading.Thread(target=self.serve, daemon=True) for _ in range(workers)]
        for thread in self.threads:
            thread.start()

    def folder(self, name):
        return self.work / "runs" / name

    def serve(self):
        while True:
            _, _, task = self.queue.get()
            if task is None:
                return
            future, function, arguments = task
            if not future.set_running_or_notify_cancel():
                continue
            try:
                result = function(*arguments)
            except BaseException as error:
                # one failure ends the study, so nothing queued is started
                self.failure = self.failure or error
                self.cancel()
                future.set_exception(error)
            else:
                future.set_result(result)

    def submit(self, priority, function, *arguments, future=None):
        future = future or Future()
        if self.closed:
            future.cancel()
            return future
        self.queue.put((priority, next(self.order), (future, function, arguments)))
        return future

    def gather(self, futures):
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and not future.cancelled() and future.exception() is not None:
                self.cancel()
                raise self.failure or future.exception()
        if any(future.cancelled() for future in futures):
            raise self.failure or BenchError("a run was cancelled")
        return [future.result() for future in futures]

    def cancel(self):
        self.closed = True
        stops = []
        while True:
            try:
                item = self.queue.get_nowait()
            except queue.Empty:
                break
            if item[2] is None:
                stops.append(item)
            else:
                item[2][0].cancel()
        for item in stops:
            self.queue.put(item)

    def close(self):
        self.cancel()
        for _ in self.threads:
            self.queue.put((math.inf, next(self.order), None))
        for thread in self.threads:
            thread.join()


FIRST = 0
LATER = 1


def run_samples(deck, folder, labels):
    log = ngspice.run(deck, folder)
    return ngspice.samples(log, DELAYS + SLEWS, labels)


def monte_carlo_futures(runner, sizing, load, samples, seed):
    seeds = sample_seeds(seed, "stage", samples)
    futures = []
    for part, chunk in enumerate(split(seeds, runner.workers)):
        deck = monte_carlo_deck(sizing, load, chunk)
        futures.append(runner.submit(LATER, run_samples, deck, runner.folder(f"{sizing.name}_mc_{part}"), chunk))
    return seeds, futures


def merge(results):
    merged = {}
    for result in results:
        merged.update(result)
    return merged


def run_devices(sizes, seeds, folder):
    copies = copies_per_parse(sizes)
    names = tuple(f"vgs_{number}_{copy}" for number in range(len(sizes)) for copy in range(copies))
    log = ngspice.run(device_mc_deck(sizes, seeds), folder)
    return parse_references(log, len(sizes)), ngspice.samples(log, names, seeds)


def device_futures(runner, sizes, samples, seed):
    parses = max(2, math.ceil(samples / copies_per_parse(sizes)))
    seeds = sample_seeds(seed, "device", parses)
    runs = max(1, min(runner.workers, math.ceil(parses / DEVICE_PARSES_PER_RUN)))
    futures = []
    for part, chunk in enumerate(split(seeds, runs)):
        futures.append(runner.submit(FIRST, run_devices, sizes, chunk, runner.folder(f"device_mc_{part}")))
    return seeds, futures


def device_sigmas(sizes, seeds, results):
    """Sigma of the threshold of each size, as the spread of Vgs at constant current over its copies."""
    copies = copies_per_parse(sizes)
    currents = results[0][0]
    merged = merge(samples for _, samples in results)
    sigmas = []
    for number in range(len(sizes)):
        values = [merged[str(seed)][f"vgs_{number}_{copy}"] for seed in seeds for copy in range(copies)]
        sigmas.append({
            "count": len(values),
            "sigma": statistics.stdev(values),
            "mean_vgs": statistics.mean(values),
            "current": abs(currents[number]),
        })
    return sigmas


def sensitivity_labels(count):
    return ["nominal"] + [f"{sign}_{number}" for number in range(count) for sign in ("plus", "minus")]


def sensitivity_part(sizing, load, shifts, numbers, nominal, folder):
    labels = (["nominal"] if nominal else []) + [f"{sign}_{n}" for n in numbers for sign in ("plus", "minus")]
    return run_samples(sensitivity_deck(sizing, load, shifts, numbers, nominal), folder, labels)


def submit_sensitivity(runner, sizing, load, shifts, done):
    """The shifted runs of one sizing split among the workers; done gets the figures once every part is in."""
    parts = split(list(range(len(shifts))), runner.workers)
    futures = [
        runner.submit(FIRST, sensitivity_part, sizing, load, shifts, part, index == 0,
                      runner.folder(f"{sizing.name}_sensitivity_{index}"))
        for index, part in enumerate(parts)
    ]
    once = threading.Lock()

    def finish(_):
        if not all(future.done() for future in futures) or not once.acquire(blocking=False):
            return
        try:
            done.set_result(sensitivity_figures(merge(future.result() for future in futures), shifts))
        except BaseException as error:
            done.set_exception(error)

    for future in futures:
        future.add_done_callback(finish)


def sensitivity_figures(results, shifts):
    """Nominal delays, each device's delay change for one sigma, and their root sum of squares over every device and
    over the device under test alone."""
    nominal = results["nominal"]
    devices = []
    for number in range(len(shifts)):
        plus, minus = results[f"plus_{number}"], results[f"minus_{number}"]
        change = {key: (plus[key] - minus[key]) / 2 for key in DELAYS}
        change["stage"] = (change["rise"] + change["fall"]) / 2
        devices.append(change)
    per_slice = len(devices) // len(SLICE_NAMES)
    dut = devices[DUT_SLICE * per_slice:(DUT_SLICE + 1) * per_slice]

    def root_sum(changes):
        return {key: math.sqrt(sum(change[key] ** 2 for change in changes)) for key in ("rise", "fall", "stage")}

    return nominal, devices, root_sum(devices), root_sum(dut)


# figures

def describe(values):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
    return {"mean": mean, "sigma": sigma}


def sigma_relative_error(count):
    """The relative standard error of a sigma from count samples."""
    return 1 / math.sqrt(2 * (count - 1)) if count > 1 else math.inf


def compare(figures, total, count):
    """Ratio of the sensitivity estimate to the Monte Carlo sigma; decided when the band holds DECIDED_AT standard errors of sigma."""
    relative_error = sigma_relative_error(count)
    agreement = {}
    for key in ("rise", "fall", "stage"):
        sigma = figures[key]["sigma"]
        ratio = total[key] / sigma if sigma > 0 else math.inf
        agreement[key] = {"sensitivity": total[key], "ratio": ratio}
    decided = DECIDED_AT * relative_error <= AGREEMENT
    agreed = all(abs(item["ratio"] - 1) <= AGREEMENT for item in agreement.values())
    return agreement, relative_error, decided, agreed


def stand_in_verdict(summary):
    check = summary.get("stand_in_check")
    if check is None or check["passed"]:
        return None
    return (f"{summary['sizing']}: the stand-in load differs from the full sampler by "
            f"{check['nominal_difference'] * 100:+.3f}% in the nominal stage delay and "
            f"{check['mean_difference'] * 100:+.3f}% in the mean per-sample difference, "
            f"more than {check['limit'] * 100:g}%")


def verdict(summary):
    if not summary["decided"]:
        return (f"{summary['sizing']}: {summary['samples']} samples leave sigma "
                f"{summary['sigma_relative_error'] * 100:.1f}% uncertain, too much to decide "
                f"agreement within {AGREEMENT * 100:.0f}%")
    if not summary["agreed"]:
        ratios = ", ".join(f"{key} {item['ratio']:.3f}" for key, item in summary["sensitivity"].items())
        return (f"{summary['sizing']}: sensitivity estimate and Monte Carlo sigma differ "
                f"by more than {AGREEMENT * 100:.0f}% ({ratios})")
    return None


def summarise(sizing, seeds, samples, nominal, devices, total, dut_total, shifts, sigma_of_size, sizes):
    rise = [sample["rise"] for sample in samples]
    fall = [sample["fall"] for sample in samples]
    stage = [(r + f) / 2 for r, f in zip(rise, fall)]
    figures = {"rise": describe(rise), "fall": describe(fall), "stage": describe(stage)}
    count = len(samples)
    agreement, relative_error, decided, agreed = compare(figures, total, count)

    return {
        "sizing": sizing.name,
        "nand": str(sizing.nand.path),
        "inv": str(sizing.inv.path),
        "samples": count,
        "sigma_relative_error": relative_error,
        "delay": figures,
        "sigma_over_mean": figures["stage"]["sigma"] / figures["stage"]["mean"],
        "slew_mean": {key: statistics.mean(sample[key] for sample in samples) for key in SLEWS},
        "nominal": nominal,
        "sensitivity": agreement,
        "sensitivity_dut_only": {key: {"sensitivity": dut_total[key], "ratio": dut_total[key] / figures[key]["sigma"]}
                                 for key in ("rise", "fall", "stage")},
        "devices": [
            {
                "slice": slice_name,
                "device": device.label,
                "model": device.model,
                "size": dict(device.size[1:]),
                "sigma_vth": shifts[number],
                "sigma_vth_samples": sigma_of_size[sizes.index(device.size)]["count"],
                "delay_change": devices[number],
            }
            for number, (slice_name, device) in enumerate(sensitivity_devices(sizing))
        ],
        "decided": decided,
        "agreed": agreed,
        "each_sample": [
            {"seed": seed, "rise": sample["rise"], "fall": sample["fall"]} for seed, sample in zip(seeds, samples)
        ],
    }


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def table(summaries):
    heads = ["sizing", "N", "rise ps", "sigma", "fall ps", "sigma", "stage ps", "sigma", "sigma/mean",
             "sens rise", "ratio", "sens fall", "ratio", "sens stage", "ratio", "dut only"]
    rows = []
    for summary in summaries:
        delay = summary["delay"]
        sense = summary["sensitivity"]
        rows.append([
            summary["sizing"], str(summary["samples"]),
            picoseconds(delay["rise"]["mean"]), picoseconds(delay["rise"]["sigma"]),
            picoseconds(delay["fall"]["mean"]), picoseconds(delay["fall"]["sigma"]),
            picoseconds(delay["stage"]["mean"]), picoseconds(delay["stage"]["sigma"]),
            f"{summary['sigma_over_mean'] * 100:.2f}%",
            picoseconds(sense["rise"]["sensitivity"]), f"{sense['rise']['ratio']:.3f}",
            picoseconds(sense["fall"]["sensitivity"]), f"{sense['fall']['ratio']:.3f}",
            picoseconds(sense["stage"]["sensitivity"]), f"{sense['stage']['ratio']:.3f}",
            f"{summary['sensitivity_dut_only']['stage']['ratio']:.3f}",
        ])
    widths = [max(len(row[column]) for row in [heads] + rows) for column in range(len(heads))]
    lines = []
    for row in [heads] + rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells))
    return "\n".join(lines)


def device_table(summary):
    lines = [f"{summary['sizing']}: delay change for +1 sigma of delvto on each device"]
    for device in summary["devices"]:
        change = device["delay_change"]
        size = " ".join(f"{key}={value}" for key, value in device["size"].items())
        lines.append(
            f"  {device['slice']:<7} {device['device']:<24} {size:<18} sigma {device['sigma_vth'] * 1e3:6.2f} mV"
            f"  rise {change['rise'] * 1e12:+7.3f} ps  fall {change['fall'] * 1e12:+7.3f} ps")
    return "\n".join(lines)


# driver

def sizes_of(sizings):
    sizes = []
    for sizing in sizings:
        for device in sizing.devices:
            if device.size not in sizes:
                sizes.append(device.size)
    return sizes


def run_nominal(sizing, load, corner, sense, folder):
    names = DELAYS + SLEWS + (CHARGE_NAMES if sense else ())
    return ngspice.samples(ngspice.run(nominal_deck(sizing, load, corner, sense), folder), names, ["nominal"])["nominal"]


def stand_in_load(kind, full, twin, wiring, found=None):
    if kind == "sampler":
        return TapLoad(kind, wiring, full)
    if kind == "sampler_c":
        return TapLoad(kind, wiring, twin)
    each, mean = d_capacitance(found, TT.vdd)
    return TapLoad(kind, wiring, capacitance=mean)


def capacitor_fits(runner, sizing, wiring, full_nominals):
    """Nominal runs of the capacitor of each corner's D charge against the full sampler's; the relative difference
    of the stage delays at each corner, and whether every one is within PAIR_LIMIT."""
    futures = {}
    for corner in CORNERS:
        capacitance = d_capacitance(full_nominals[corner.name], corner.vdd)[1]
        load = TapLoad("capacitor", wiring, capacitance=capacitance)
        futures[corner.name] = runner.submit(FIRST, run_nominal, sizing, load, corner, False,
                                             runner.folder(f"{sizing.name}_capacitor_{corner.name}"))
    differences = {}
    for name, future in futures.items():
        found = runner.gather([future])[0]
        differences[name] = stage_of(found) / stage_of(full_nominals[name]) - 1
    return differences, fits_every_corner(differences)


def fits_every_corner(differences):
    """Whether a stand-in's relative differences from the full sampler, by corner, are within PAIR_LIMIT at every
    corner of CORNERS."""
    if set(differences) != {corner.name for corner in CORNERS}:
        raise BenchError(f"the stand-in was compared at {', '.join(differences) or 'no corner'}, "
                         f"not at every one of {', '.join(corner.name for corner in CORNERS)}")
    return all(abs(value) <= PAIR_LIMIT for value in differences.values())


def study(sizings, full, stand_in, samples, device_samples, seed, workers, work, wiring, twin=None, pair=PAIRED):
    """Monte Carlo and sensitivity estimate of each sizing with the stand-in load on its taps; unless the stand-in is
    the full sampler, the full sampler's nominal run and its first pair samples check it."""
    sizes = sizes_of(sizings)
    full_load = TapLoad("sampler", wiring, full)
    checked = stand_in != "sampler"

    runner = Runner(work, workers)
    try:
        device_seeds, devices_done = device_futures(runner, sizes, device_samples, seed)
        plans = {}
        for sizing in sizings:
            plan = plans[sizing.name] = {"seeds": sample_seeds(seed, "stage", samples)}
            if checked:
                plan["full_nominal"] = runner.submit(FIRST, run_nominal, sizing, full_load, TT, True,
                                                     runner.folder(f"{sizing.name}_full_nominal"))
            if stand_in == "auto":
                plan["full_ss"] = runner.submit(FIRST, run_nominal, sizing, full_load, SS, True,
                                                runner.folder(f"{sizing.name}_full_nominal_ss"))
                plan["pairs"] = [
                    runner.submit(FIRST, run_samples, monte_carlo_deck(sizing, full_load, chunk),
                                  runner.folder(f"{sizing.name}_full_mc_{part}"), chunk)
                    for part, chunk in enumerate(split(plan["seeds"][:pair], runner.workers))
                ]

        # the capacitor takes its value from the full sampler's nominal run, while the workers go on with the rest
        for sizing in sizings:
            plan = plans[sizing.name]
            kind = stand_in
            found = runner.gather([plan["full_nominal"]])[0] if stand_in in ("capacitor", "auto") else None
            if stand_in == "auto":
                nominals = {TT.name: found, SS.name: runner.gather([plan["full_ss"]])[0]}
                plan["capacitor_fit"], fits = capacitor_fits(runner, sizing, wiring, nominals)
                kind = "capacitor" if fits else "sampler_c"
            plan["load"] = stand_in_load(kind, full, twin, wiring, found)
            plan["mc"] = [
                runner.submit(LATER, run_samples, monte_carlo_deck(sizing, plan["load"], chunk),
                              runner.folder(f"{sizing.name}_mc_{part}"), chunk)
                for part, chunk in enumerate(split(plan["seeds"], runner.workers))
            ]

        sigmas = device_sigmas(sizes, device_seeds, runner.gather(devices_done))
        for sizing in sizings:
            plan = plans[sizing.name]
            plan["shifts"] = [sigmas[sizes.index(device.size)]["sigma"] for _, device in sensitivity_devices(sizing)]
            plan["sensitivity"] = Future()
            submit_sensitivity(runner, sizing, plan["load"], plan["shifts"], plan["sensitivity"])

        summaries = []
        for sizing in sizings:
            plan = plans[sizing.name]
            seeds = plan["seeds"]
            merged = merge(runner.gather(plan["mc"]))
            results = [merged[str(seed_)] for seed_ in seeds]
            nominal, devices, total, dut_total = runner.gather([plan["sensitivity"]])[0]
            summary = summarise(sizing, seeds, results, nominal, devices, total, dut_total, plan["shifts"], sigmas,
                                sizes)
            summary["load"] = load_figures(plan["load"])
            summary["capacitor_fit"] = plan.get("capacitor_fit")
            summary["stand_in_check"] = None
            if checked:
                full_nominal = runner.gather([plan["full_nominal"]])[0]
                paired = merge(runner.gather(plan["pairs"]))
                summary["stand_in_check"] = pair_check(nominal, full_nominal, merged, paired, seeds[:pair])
                summary["stand_in_check"]["d_capacitance"] = d_capacitance(full_nominal, TT.vdd)[0]
            summaries.append(summary)
    finally:
        runner.close()

    sizes_out = [{"model": size[0], "size": dict(size[1:]), **sigmas[number]} for number, size in enumerate(sizes)]
    loads = {"sampler": str(full.path), "stand_in": stand_in, "wiring": wiring.tap,
             "nand_output_wiring": wiring.nand_output}
    return {"loads": loads, "sizes": sizes_out, "sizings": summaries}


def load_figures(load):
    return {"kind": load.kind, "sampler": str(load.sampler.path) if load.sampler else None,
            "capacitance": load.capacitance, "wiring": load.wiring.tap, "nand_output_wiring": load.wiring.nand_output}


def stage_of(delays):
    return (delays["rise"] + delays["fall"]) / 2


def pair_check(nominal, full_nominal, samples, full_samples, seeds):
    """Stand-in against full sampler: the relative difference of the nominal stage delays and the mean relative
    difference over the paired samples, each within PAIR_LIMIT. The pairing is how far each sample's difference
    strays from the nominal one."""
    if not seeds:
        raise BenchError("the stand-in check has no paired samples")
    nominal_difference = stage_of(nominal) / stage_of(full_nominal) - 1
    each = [stage_of(samples[str(seed)]) / stage_of(full_samples[str(seed)]) - 1 for seed in seeds]
    mean_difference = statistics.mean(each)
    pairing = {}
    for key in DELAYS:
        offset = nominal[key] - full_nominal[key]
        pairing[key] = max(abs(samples[str(seed)][key] - full_samples[str(seed)][key] - offset) for seed in seeds)
    return {
        "seeds": list(seeds),
        "nominal": {key: nominal[key] for key in DELAYS},
        "full_nominal": {key: full_nominal[key] for key in DELAYS},
        "nominal_difference": nominal_difference,
        "mean_difference": mean_difference,
        "each_difference": each,
        "pairing": pairing,
        "limit": PAIR_LIMIT,
        "passed": abs(nominal_difference) <= PAIR_LIMIT and abs(mean_difference) <= PAIR_LIMIT,
    }


def check_lines(summaries):
    lines = []
    for summary in summaries:
        check = summary["stand_in_check"]
        if check is None:
            continue
        load = summary["load"]
        what = f"{load['capacitance'] * 1e15:.3f} fF" if load["kind"] == "capacitor" else load["kind"]
        fit = summary.get("capacitor_fit")
        if fit:
            differences = ", ".join(f"{value * 100:+.3f}% at {name}" for name, value in fit.items())
            lines.append(f"choice {summary['sizing']}: the capacitor's nominal stage delay differs from the full "
                         f"sampler's by {differences}, so the taps carry {what}")
        lines.append(
            f"stand-in {summary['sizing']}: {what} against the full sampler on {len(check['seeds'])} seeds, "
            f"nominal stage {stage_of(check['nominal']) * 1e12:.2f} against {stage_of(check['full_nominal']) * 1e12:.2f}"
            f" ps ({check['nominal_difference'] * 100:+.3f}%), mean per-sample difference "
            f"{check['mean_difference'] * 100:+.3f}%, pairs within {check['pairing']['rise'] * 1e12:.3f} ps (rise) "
            f"and {check['pairing']['fall'] * 1e12:.3f} ps (fall) of the nominal difference, limit "
            f"{check['limit'] * 100:g}%: {'pass' if check['passed'] else 'FAIL'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", action="append", metavar="NAME:NAND.spice:INV.spice",
                        help="extracted netlists of one sizing; repeat for each sizing (default: the library's "
                             "cells as base, from build/extracted/)")
    parser.add_argument("--sampler", default=str(LIBRARY_SAMPLER), metavar="SAMPLER.spice",
                        help="extracted netlist of the full sampler, which checks the stand-in "
                             "(default: build/extracted/tdc_samp_dff_1.spice)")
    parser.add_argument("--load", choices=CHOICES, default=DEFAULT_LOAD,
                        help="what the taps carry in the Monte Carlo; auto takes the capacitor where it is within "
                             f"{PAIR_LIMIT * 100:g}% of the full sampler at tt and ss, else the twin "
                             f"(default: {DEFAULT_LOAD})")
    parser.add_argument("--sampler-c", default=str(LIBRARY_SAMPLER_C), metavar="SAMPLER.spice",
                        help="capacitance-only netlist of the sampler for --load sampler_c "
                             "(default: build/extracted/tdc_samp_dff_1_c.spice)")
    parser.add_argument("--pair", type=int, default=PAIRED,
                        help=f"samples run with the full sampler too, to check the stand-in (default: {PAIRED})")
    parser.add_argument("--wiring", default=str(TAP_WIRING),
                        help="the routed block's tap wiring (default: benches/tap_wiring.toml)")
    parser.add_argument("--samples", type=int, default=DEFAULT_SAMPLES, help="Monte Carlo samples of each sizing")
    parser.add_argument("--device-samples", type=int, default=DEFAULT_DEVICE_SAMPLES,
                        help="Monte Carlo copies of each device size for its threshold sigma")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="base seed of every sample")
    # the cores this process may run on, which a CI runner or taskset may hold below the machine's count
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    parser.add_argument("--work", default=str(ROOT / "build" / "stage_mc"), help="folder of the run folders")
    parser.add_argument("--json", default=None, help="figures file (default WORK/stage_mc.json)")
    parser.add_argument("--devices", action="store_true", help="also print each device's delay change")
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if options.samples < 2 or options.device_samples < 2 or options.workers < 1:
            raise BenchError("--samples and --device-samples must be at least 2, --workers at least 1")
        if options.load != "sampler" and not 1 <= options.pair <= options.samples:
            raise BenchError(f"--pair must be 1 to --samples, for the stand-in check of --load {options.load}")
        sizings = [parse_sizing(text) for text in options.sizing or [LIBRARY_SIZING]]
        names = [sizing.name for sizing in sizings]
        if len(set(names)) != len(names):
            raise BenchError("two sizings share a name")
        sampler = read_sampler(options.sampler, sizings)
        twin = read_sampler(options.sampler_c, sizings) if options.load in ("sampler_c", "auto") else None
        wiring = read_wiring(options.wiring)
        work = Path(options.work)
        output = Path(options.json) if options.json else work / "stage_mc.json"
        if output.exists():
            output.unlink()
        shutil.rmtree(work / "runs", ignore_errors=True)
        figures = study(sizings, sampler, options.load, options.samples, options.device_samples, options.seed,
                        options.workers, work, wiring, twin, options.pair)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"stage_mc: {error}", file=sys.stderr)
        return 1

    elapsed = time.monotonic() - started
    summaries = figures["sizings"]
    print(table(summaries))
    for line in check_lines(summaries):
        print(line)
    if options.devices:
        for summary in summaries:
            print(device_table(summary))
    print(f"{options.samples} samples of each sizing from seed {options.seed}, "
          f"{options.device_samples} copies of each device size, tap load {options.load}, "
          f"{wiring.tap * 1e15:.3f} fF of wiring on every tap and {wiring.nand_output * 1e15:.3f} fF on every NAND "
          f"output from {wiring.block}, {options.workers} workers, {elapsed:.0f} s")

    figures.update({
        "seed": options.seed,
        "device_samples": options.device_samples,
        "workers": options.workers,
        "seconds": elapsed,
        "corner": {"models": MISMATCH, "vdd": VDD, "temperature": TEMPERATURE},
        "agreement": AGREEMENT,
        "block": wiring.block,
    })
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(figures, indent=2) + "\n")

    status = 0
    for summary in summaries:
        for message in (stand_in_verdict(summary), verdict(summary)):
            if message:
                print(f"stage_mc: {message}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
