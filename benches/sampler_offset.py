#!/usr/bin/env python3
"""Decision offset of the sampler flip-flop over mismatch: the D-to-CLK time at which Q flips, found for each sampler
of a deck by its own bisection, against a sensitivity estimate."""

import argparse
import json
import math
import multiprocessing
import os
import shutil
import statistics
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice
import ngspice_shared
import stage_mc
from stage_mc import INV_PORTS, NAND_PORTS, SAMPLER_PORTS, TT, BenchError, Cell

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SAMPLER = "tdc_samp_dff_1"
TAP_NAND = "dly_nand2_1"
TAP_INV = "dly_inv_4"
CLOCK_INV = "dly_inv_4"
MISMATCH = stage_mc.MISMATCH

# STOP is taken to reach every sampler with a 60 ps slew (20% to 80%) at tt, and a dly_inv_4 loaded to about that
# drives each CLK
CLOCK_SLEW = 60e-12
CLOCK_SLEW_TOLERANCE = 0.10
CLOCK_LOAD = 18e-15
SOURCE_RAMP = 40e-12
Q_LOAD = 2e-15

# one test a sampler: Q starts at the old value of D, held there through the operating point on the input of the
# inverter that drives Q, and D rises (or falls) into the CLK edge at TEST_CLOCK. Q is read READ_AFTER past that
# edge, beyond the drawn cell's clock to Q of 350 and 456 ps. A first CLK pulse that loaded the old value instead
# left the rising offsets 2 to 4 ps off, because the slave had not settled by the test edge.
TESTS = ("rise", "fall")
TEST_CLOCK = 0.35e-9
READ_AFTER = 600e-12
STOP_TIME = TEST_CLOCK + READ_AFTER + 100e-12
CLOCK_WINDOW = (TEST_CLOCK - 100e-12, TEST_CLOCK + 250e-12)
DATA_WINDOW = (20e-12, TEST_CLOCK + 400e-12)
# 10 ps moved the offsets of twelve samplers by 0.4 ps or less from a run at 2 ps, against spreads of 5 to 18 ps
TIME_STEP = 10e-12

# the lead of the D source's edge over the CLK source's edge stays in this range, so that D starts after time zero
LEAD_RANGE = (-300e-12, TEST_CLOCK - SOURCE_RAMP)

# searches
RESOLUTION = 0.1e-12
NOMINAL_BRACKET = (0.0, 200e-12)
MISMATCH_HALF_WIDTH = 12.8e-12
SENSITIVITY_HALF_WIDTH = 6.4e-12
STEP_LIMIT = 24
METASTABLE_SHARE = 0.10

# counts
SAMPLERS_PER_DECK = 2
DEFAULT_SAMPLES = 74
DEFAULT_DEVICE_SAMPLES = 500
DEFAULT_SEED = 1
# offset sigma of the library's sampler at tt, from the run that chose its sizing (5.34 and 9.91 ps) with 5% above
SIGMA_LIMIT = {"rise": 5.6e-12, "fall": 10.4e-12}
AGREEMENT = stage_mc.AGREEMENT
DECIDED_AT = stage_mc.DECIDED_AT


# search

class Search:
    """Bisection for the lead at which a test turns from failing (small lead) to passing (large lead). Both ends of the
    bracket are tried first; while they agree, the bracket doubles away from them and keeps the end that it knew."""

    def __init__(self, low, high, resolution=RESOLUTION, limits=LEAD_RANGE, step_limit=STEP_LIMIT):
        if not low < high:
            raise BenchError(f"a bracket from {low:g} to {high:g} s is empty")
        if low < limits[0] or high > limits[1]:
            raise BenchError(f"a bracket from {low:g} to {high:g} s leaves the leads from {limits[0]:g} to "
                             f"{limits[1]:g} s")
        self.low, self.high = low, high
        self.low_passed = self.high_passed = None
        self.resolution = resolution
        self.limits = limits
        self.step_limit = step_limit
        self.steps = 0

    @property
    def done(self):
        return (self.low_passed is False and self.high_passed is True
                and self.high - self.low <= self.resolution * (1 + 1e-9))

    def point(self):
        if self.done:
            return None
        if self.steps >= self.step_limit:
            raise BenchError(f"the search is undecided after {self.steps} steps, between leads of "
                             f"{self.low * 1e12:.3f} and {self.high * 1e12:.3f} ps")
        if self.low_passed is None:
            return self.low
        if self.high_passed is None:
            return self.high
        return (self.low + self.high) / 2

    def record(self, lead, passed):
        if lead != self.point():
            raise BenchError(f"a result at a lead of {lead:g} s does not belong to the search from {self.low:g} to "
                             f"{self.high:g} s")
        self.steps += 1
        if self.low_passed is None:
            self.low_passed = passed
        elif self.high_passed is None:
            self.high_passed = passed
        elif passed:
            self.high = lead
            return
        else:
            self.low = lead
            return
        if self.low_passed is not None and self.high_passed is not None:
            self.widen()

    def widen(self):
        if self.low_passed and not self.high_passed:
            raise BenchError(f"the test passed at a lead of {self.low * 1e12:.3f} ps and failed at "
                             f"{self.high * 1e12:.3f} ps, so it does not turn once")
        if self.low_passed != self.high_passed:
            return
        width = self.high - self.low
        if self.low_passed:
            self.high, self.low = self.low, self.low - 2 * width
            self.low_passed = None
        else:
            self.low, self.high = self.high, self.high + 2 * width
            self.high_passed = None
        if self.low < self.limits[0] or self.high > self.limits[1]:
            raise BenchError(f"the bracket grew past the leads from {self.limits[0] * 1e12:.0f} to "
                             f"{self.limits[1] * 1e12:.0f} ps")

    @property
    def result(self):
        if not self.done:
            raise BenchError("the search has not ended")
        return (self.low + self.high) / 2


def run_searches(searches, simulate):
    """Advance every search together; simulate(points) says, for each search still going, whether its test passed at
    its point."""
    while True:
        points = {key: search.point() for key, search in searches.items() if not search.done}
        if not points:
            return {key: search.result for key, search in searches.items()}
        passed = simulate(points)
        for key, lead in points.items():
            if key not in passed:
                raise BenchError(f"the transient gave no verdict for {key}")
            searches[key].record(lead, passed[key])


# waveforms

def crossing(time, values, level, rising, start, stop):
    """The one time in (start, stop) at which values cross level in the given sense, by linear interpolation."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            moment = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
            if start < moment < stop:
                found.append(moment)
    if len(found) != 1:
        sense = "rising" if rising else "falling"
        raise BenchError(f"{len(found)} {sense} crossings of {level:.3g} V from {start:.4g} to {stop:.4g} s, not one")
    return found[0]


def value_at(time, values, moment):
    if not time or not time[0] <= moment <= time[-1]:
        raise BenchError(f"no value at {moment:.4g} s, outside the transient")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = (moment - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + (values[index] - values[index - 1]) * share
    return values[-1]


def pwl_points(points):
    return " ".join(f"{moment:.9g} {volts:.6g}" for moment, volts in points)


def clock_points(vdd):
    """The CLK inverter's input, which falls as CLK rises."""
    half = SOURCE_RAMP / 2
    return [(0.0, vdd), (TEST_CLOCK - half, vdd), (TEST_CLOCK + half, 0.0)]


def data_points(test, lead, vdd):
    """The tap's source, one edge whose middle leads TEST_CLOCK by lead."""
    if not LEAD_RANGE[0] <= lead <= LEAD_RANGE[1]:
        raise BenchError(f"a lead of {lead * 1e12:.3f} ps is outside {LEAD_RANGE[0] * 1e12:.0f} to "
                         f"{LEAD_RANGE[1] * 1e12:.0f} ps")
    start, stop = (0.0, vdd) if test == "rise" else (vdd, 0.0)
    middle = TEST_CLOCK - lead
    return [(0.0, start), (middle - SOURCE_RAMP / 2, start), (middle + SOURCE_RAMP / 2, stop)]


def read_test(time, vectors, label, test, vdd):
    """The D and CLK crossings, Q at READ_AFTER past CLK, whether Q took the new value, and whether it stood further
    than METASTABLE_SHARE of the supply from both rails."""
    half = vdd / 2
    missing = [name for name in (f"v(clk{label})", f"v(tap{label})", f"v(q{label})") if name not in vectors]
    if missing:
        raise BenchError(f"the transient holds no {', '.join(missing)}")
    clock = crossing(time, vectors[f"v(clk{label})"], half, True, *CLOCK_WINDOW)
    data = crossing(time, vectors[f"v(tap{label})"], half, test == "rise", *DATA_WINDOW)
    volts = value_at(time, vectors[f"v(q{label})"], clock + READ_AFTER)
    return {
        "clock": clock,
        "data": data,
        "q": volts,
        "taken": volts > half if test == "rise" else volts < half,
        "metastable": METASTABLE_SHARE * vdd < volts < (1 - METASTABLE_SHARE) * vdd,
    }


def slew(time, values, vdd):
    low = crossing(time, values, 0.2 * vdd, True, *CLOCK_WINDOW)
    high = crossing(time, values, 0.8 * vdd, True, *CLOCK_WINDOW)
    return high - low


# decks

def connected(cell, net):
    """Every piece of a net in an extracted cell, through its resistors."""
    pieces, queue = {net.lower()}, [net.lower()]
    resistors = []
    for text in cell.body:
        fields = text.split()
        if fields[0][0].lower() == "r" and len(fields) >= 3:
            resistors.append((fields[1].lower(), fields[2].lower()))
    while queue:
        current = queue.pop()
        for one, other in resistors:
            for near, far in ((one, other), (other, one)):
                if near == current and far not in pieces:
                    pieces.add(far)
                    queue.append(far)
    return pieces


def q_driver(cell):
    """The gate pieces of the inverter that drives Q, where the operating point holds the slave's state."""
    port = next((port for port in cell.ports if port.upper() == "Q"), None)
    if port is None:
        raise BenchError(f"{cell.path}: {cell.name} has no port Q")
    output = connected(cell, port)
    gates = sorted({device.gate for device in cell.devices
                    if device.nodes[0].lower() in output or device.nodes[2].lower() in output})
    if not gates:
        raise BenchError(f"{cell.path}: no device of {cell.name} drives Q")
    if any(connected(cell, gate) != connected(cell, gates[0]) for gate in gates[1:]):
        raise BenchError(f"{cell.path}: Q of {cell.name} is driven from {', '.join(gates)}, not from one net")
    return gates


@dataclass
class Bench:
    sampler: Cell
    nand: Cell
    inv: Cell
    clock_inv: Cell
    wiring: stage_mc.BlockWiring
    corner: stage_mc.Corner = TT

    def __post_init__(self):
        self.q_driver = q_driver(self.sampler)


@dataclass(frozen=True)
class Instance:
    """One sampler of a deck, its test, and the device whose gate it shifts by the given volts, if any."""
    label: str
    test: str
    shift: tuple = None


def rails(supply="vpwr"):
    return {"VPWR": supply, "VGND": "0", "VPB": supply, "VNB": "0"}


def sensitivity_devices(sampler):
    """The devices whose threshold shift can move the offset; a device with its drain on its source carries no
    current and is left out."""
    return [(number, device) for number, device in enumerate(sampler.devices)
            if device.nodes[0].lower() != device.nodes[2].lower()]


def shifted_copy(cell, number):
    """The sampler as shifted_NUMBER, whose device number takes its gate through a source of shift volts. Only that
    device carries a source, because a source on every gate made some transients fail near the decision point."""
    device = cell.devices[number]
    lines = [f".subckt shifted_{number} {' '.join(cell.ports)} shift=0"]
    for index, text in enumerate(cell.body):
        if index != device.index:
            lines.append(text)
            continue
        fields = text.split()
        positional = [position for position, field in enumerate(fields) if "=" not in field]
        fields[positional[2]] = "shifted_gate"
        lines += [" ".join(fields), f"Vshift shifted_gate {device.gate} {{shift}}"]
    lines.append(f".ends shifted_{number}")
    return "\n".join(lines)


def deck(bench, section, instances, title):
    """Each sampler on its own tap (dly_nand2_1 into dly_inv_4, loaded by the next slice and the block's wiring) and
    its own CLK inverter; a sampler with a shift takes it on one device's gate."""
    vdd = bench.corner.vdd
    cells = [bench.sampler, bench.nand, bench.inv, bench.clock_inv]
    lines = [
        f"sampler_offset {title} {bench.sampler.name} {section}",
        f"* wiring {bench.wiring.tap * 1e15:.4g} fF on every tap and {bench.wiring.nand_output * 1e15:.4g} fF on "
        f"every NAND output, from {bench.wiring.block}",
        ngspice.library_line(section, [cell.path for cell in cells]),
    ]
    included = []
    for cell in cells:
        if cell.path.resolve() not in included:
            included.append(cell.path.resolve())
            lines.append(f".include {cell.path.resolve()}")
    for number in sorted({instance.shift[0] for instance in instances if instance.shift is not None}):
        lines.append(shifted_copy(bench.sampler, number))
    lines += [
        f".temp {bench.corner.temperature:g}",
        ".options klu",
        f"Vpwr vpwr 0 {vdd:g}",
        f"Ven en 0 {vdd:g}",
        f"Vclock_source clock_source 0 pwl({pwl_points(clock_points(vdd))})",
    ]
    nets = rails()
    for instance in instances:
        label = instance.label
        lines += [
            f"Vd{label} source{label} 0 pwl({pwl_points(data_points(instance.test, 0.0, vdd))})",
            bench.nand.instance(f"nand{label}", dict(nets, A=f"source{label}", EN="en", EN_TOP="en",
                                                     Y=f"mid{label}")),
            bench.inv.instance(f"inv{label}", dict(nets, A=f"mid{label}", Y=f"tap{label}")),
            bench.nand.instance(f"next_nand{label}", dict(nets, A=f"tap{label}", EN="en", EN_TOP="en",
                                                          Y=f"next_mid{label}")),
            bench.inv.instance(f"next_inv{label}", dict(nets, A=f"next_mid{label}", Y=f"next_tap{label}")),
            f"Cmid{label} mid{label} 0 {bench.wiring.nand_output:.6g}",
            f"Cnext_mid{label} next_mid{label} 0 {bench.wiring.nand_output:.6g}",
            f"Ctap{label} tap{label} 0 {bench.wiring.tap:.6g}",
            bench.clock_inv.instance(f"clock_inv{label}", dict(nets, A="clock_source", Y=f"clk{label}")),
            f"Cclk{label} clk{label} 0 {CLOCK_LOAD:.6g}",
        ]
        sampler_nets = dict(nets, CLK=f"clk{label}", D=f"tap{label}", Q=f"q{label}")
        if instance.shift is None:
            lines.append(bench.sampler.instance(f"dut{label}", sampler_nets))
        else:
            number, volts = instance.shift
            lines.append(f"{bench.sampler.instance(f'dut{label}', sampler_nets, f'shifted_{number}')} "
                         f"shift={volts:.6g}")
        held = vdd if instance.test == "rise" else 0.0
        lines.append(f"Cq{label} q{label} 0 {Q_LOAD:.6g}")
        lines += [f".ic v(xdut{label}.{net})={held:g}" for net in bench.q_driver]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def saved(instances):
    return [f"v({kind}{instance.label})" for instance in instances for kind in ("tap", "clk", "q")]


# runs; each runs in a process of its own, because the shared library holds one circuit a process

SESSION = None


def session_in(folder):
    """The process's one ngspice session, started on first use."""
    global SESSION
    if SESSION is None:
        SESSION = ngspice_shared.Session(folder)
    return SESSION


def search_deck(bench, section, instances, seeds, brackets, folder, title):
    """Every seed of one deck (None runs it without mismatch); for each seed and instance, the offset, the source lead
    at which it was found, Q at the last point and its step count. brackets maps each label to (low, high) leads."""
    session = session_in(folder)
    vdd = bench.corner.vdd
    results = {"transients": 0, "offsets": {}}
    try:
        session.load(deck(bench, section, instances, title), folder)
        session.command("save " + " ".join(saved(instances)))
        for seed in seeds:
            if seed is not None:
                session.command(f"setseed {seed}")
                session.command("mc_source")
                session.command("save " + " ".join(saved(instances)))
            searches = {instance.label: Search(*brackets[instance.label]) for instance in instances}
            last = {}

            def simulate(points):
                for instance in instances:
                    if instance.label in points:
                        lead = points[instance.label]
                        session.command(f"alter @vd{instance.label}[pwl] = [ "
                                        f"{pwl_points(data_points(instance.test, lead, vdd))} ]")
                time_, vectors = session.transient(TIME_STEP, STOP_TIME, saved(instances))
                results["transients"] += 1
                if "clock_slew" not in results:
                    results["clock_slew"] = slew(time_, vectors[f"v(clk{instances[0].label})"], vdd)
                verdicts = {}
                for instance in instances:
                    if instance.label in points:
                        found = read_test(time_, vectors, instance.label, instance.test, vdd)
                        found["lead"] = points[instance.label]
                        last[instance.label] = found
                        verdicts[instance.label] = found["taken"]
                return verdicts

            leads = run_searches(searches, simulate)
            for label, lead in leads.items():
                final = last[label]
                # the offset at the pins moves one for one with the source's lead
                results["offsets"][(seed, label)] = {
                    "offset": final["clock"] - final["data"] + lead - final["lead"],
                    "lead": lead,
                    "q": final["q"],
                    "metastable": final["metastable"],
                    "steps": searches[label].steps,
                }
    finally:
        session.write_log()
    return results


def nominal_run(bench, folder):
    instances = [Instance(test, test) for test in TESTS]
    brackets = {test: NOMINAL_BRACKET for test in TESTS}
    found = search_deck(bench, bench.corner.section, instances, [None], brackets, folder, "nominal")
    offsets = {test: found["offsets"][(None, test)] for test in TESTS}
    return {"clock_slew": found["clock_slew"], "offsets": offsets, "transients": found["transients"]}


def mismatch_instances(count):
    """count samplers a deck, half on each test."""
    return [Instance(f"{test}{index}", test) for index in range(count // 2) for test in TESTS]


def mismatch_run(bench, seeds, count, nominal, folder):
    instances = mismatch_instances(count)
    brackets = {}
    for instance in instances:
        centre = nominal[instance.test]["lead"]
        brackets[instance.label] = (centre - MISMATCH_HALF_WIDTH, centre + MISMATCH_HALF_WIDTH)
    return search_deck(bench, MISMATCH, instances, seeds, brackets, folder, "mismatch")


def sensitivity_instances(number, shift):
    """The samplers of one device's run, one on each test, with the gate lowered by shift; a gate lowered by sigma
    stands for a threshold raised by sigma, in either polarity."""
    return [Instance(f"shift{number}{test}", test, (number, -shift)) for test in TESTS]


def sensitivity_run(bench, shifts, numbers, nominal, folder):
    """One deck after another in one process, each with one device shifted."""
    results = {"transients": 0, "offsets": {}}
    for number in numbers:
        instances = sensitivity_instances(number, shifts[number])
        brackets = {}
        for instance in instances:
            centre = nominal[instance.test]["lead"]
            brackets[instance.label] = (centre - SENSITIVITY_HALF_WIDTH, centre + SENSITIVITY_HALF_WIDTH)
        found = search_deck(bench, bench.corner.section, instances, [None], brackets, Path(folder) / str(number),
                            "sensitivity")
        results["transients"] += found["transients"]
        for (_, label), item in found["offsets"].items():
            results["offsets"][label] = item
    return results


def device_run(sizes, seeds, folder):
    return stage_mc.run_devices(sizes, seeds, folder)


def in_process(function, *arguments):
    """function run in a fresh process of its own, for a caller that holds no pool."""
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        return pool.submit(function, *arguments).result()


class Pool:
    """Runs in processes of their own, each started fresh so that every shared library is new."""

    def __init__(self, workers):
        context = multiprocessing.get_context("spawn")
        self.executor = ProcessPoolExecutor(max_workers=workers, mp_context=context, max_tasks_per_child=1)
        self.workers = workers

    def submit(self, function, *arguments):
        return self.executor.submit(function, *arguments)

    def gather(self, futures):
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future.done() and future.exception() is not None:
                self.close()
                raise future.exception()
        return [future.result() for future in futures]

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)


# figures

def describe(values):
    return dict(stage_mc.describe(values), least=min(values), greatest=max(values))


def extremes(offsets):
    """The least and greatest offset, each with its key."""
    if not offsets:
        raise BenchError("no offsets")
    least = min(offsets, key=lambda key: offsets[key])
    greatest = max(offsets, key=lambda key: offsets[key])
    return (least, offsets[least]), (greatest, offsets[greatest])


def sensitivity_figures(results, devices, nominal):
    """Each device's offset change for one sigma of threshold against the nominal offset, and their root sum of squares,
    for each test."""
    changes = []
    for number, device in devices:
        change = {test: results[f"shift{number}{test}"]["offset"] - nominal[test]["offset"] for test in TESTS}
        changes.append({"device": device.name, "gate": device.gate, "drain": device.nodes[0],
                        "model": device.model, "size": dict(device.size[1:]), "change": change})
    total = {test: math.sqrt(sum(item["change"][test] ** 2 for item in changes)) for test in TESTS}
    return changes, total


def compare(spread, total, count):
    """Ratio of the sensitivity estimate to the Monte Carlo sigma for each test; decided when the band holds DECIDED_AT
    standard errors of sigma."""
    relative_error = stage_mc.sigma_relative_error(count)
    ratios = {test: total[test] / spread[test]["sigma"] if spread[test]["sigma"] > 0 else math.inf for test in TESTS}
    decided = DECIDED_AT * relative_error <= AGREEMENT
    agreed = all(abs(ratio - 1) <= AGREEMENT for ratio in ratios.values())
    return ratios, relative_error, decided, agreed


def summarise(offsets, sensitivity, devices, nominal, clock_slew):
    by_test = {test: {key: item for key, item in offsets.items() if key[1].startswith(test)} for test in TESTS}
    spread, extreme, metastable = {}, {}, {}
    for test in TESTS:
        values = {key: item["offset"] for key, item in by_test[test].items()}
        spread[test] = describe(list(values.values()))
        (least_key, least), (greatest_key, greatest) = extremes(values)
        extreme[test] = {"least": {"seed": least_key[0], "sampler": least_key[1], "offset": least},
                         "greatest": {"seed": greatest_key[0], "sampler": greatest_key[1], "offset": greatest}}
        metastable[test] = sum(1 for item in by_test[test].values() if item["metastable"])
    changes, total = sensitivity_figures(sensitivity, devices, nominal)
    counts = {test: len(by_test[test]) for test in TESTS}
    ratios, relative_error, decided, agreed = compare(spread, total, min(counts.values()))
    return {
        "nominal": {test: nominal[test]["offset"] for test in TESTS},
        "clock_slew": clock_slew,
        "count": counts,
        "offset": spread,
        "extremes": extreme,
        "metastable": metastable,
        "code_width_sigma": {test: math.sqrt(2) * spread[test]["sigma"] for test in TESTS},
        "sensitivity": {"total": total, "ratio": ratios, "devices": changes},
        "sigma_relative_error": relative_error,
        "decided": decided,
        "agreed": agreed,
        "steps": {test: statistics.mean(item["steps"] for item in by_test[test].values()) for test in TESTS},
    }


def verdicts(summary, limits=None):
    messages = []
    for test, limit in (limits or {}).items():
        sigma = summary["offset"][test]["sigma"]
        if not sigma <= limit:
            messages.append(f"offset sigma on a {test} of D is {sigma * 1e12:.3f} ps, above the limit of "
                            f"{limit * 1e12:g} ps")
    slew_ = summary["clock_slew"]
    if abs(slew_ / CLOCK_SLEW - 1) > CLOCK_SLEW_TOLERANCE:
        messages.append(f"CLK slew {slew_ * 1e12:.1f} ps, more than {CLOCK_SLEW_TOLERANCE * 100:g}% from "
                        f"{CLOCK_SLEW * 1e12:g} ps")
    if not summary["decided"]:
        messages.append(f"{min(summary['count'].values())} offsets a test leave sigma "
                        f"{summary['sigma_relative_error'] * 100:.1f}% uncertain, too much to decide agreement within "
                        f"{AGREEMENT * 100:.0f}%")
    elif not summary["agreed"]:
        ratios = ", ".join(f"{test} {ratio:.3f}" for test, ratio in summary["sensitivity"]["ratio"].items())
        messages.append(f"sensitivity estimate and Monte Carlo sigma differ by more than {AGREEMENT * 100:.0f}% "
                        f"({ratios})")
    return messages


def table(name, summary):
    rows = [("nominal offset", "ps", lambda test: summary["nominal"][test] * 1e12),
            ("mean offset", "ps", lambda test: summary["offset"][test]["mean"] * 1e12),
            ("offset sigma", "ps", lambda test: summary["offset"][test]["sigma"] * 1e12),
            ("least offset", "ps", lambda test: summary["offset"][test]["least"] * 1e12),
            ("greatest offset", "ps", lambda test: summary["offset"][test]["greatest"] * 1e12),
            ("sensitivity estimate", "ps", lambda test: summary["sensitivity"]["total"][test] * 1e12),
            ("estimate / sigma", "", lambda test: summary["sensitivity"]["ratio"][test]),
            ("code width sigma", "ps", lambda test: summary["code_width_sigma"][test] * 1e12),
            ("offsets", "", lambda test: summary["count"][test]),
            ("metastable", "", lambda test: summary["metastable"][test]),
            ("steps a search", "", lambda test: summary["steps"][test])]
    heads = [f"{name}", "unit", "D rise", "D fall"]
    body = []
    for label, unit, value in rows:
        cells = []
        for test in TESTS:
            number = value(test)
            cells.append(f"{number:.3f}" if isinstance(number, float) else str(number))
        body.append([label, unit] + cells)
    widths = [max(len(row[column]) for row in [heads] + body) for column in range(len(heads))]
    lines = []
    for row in [heads] + body:
        lines.append("  ".join([row[0].ljust(widths[0]), row[1].ljust(widths[1])]
                               + [cell.rjust(width) for cell, width in zip(row[2:], widths[2:])]).rstrip())
    return "\n".join(lines)


# driver

def read_bench(netlist, extracted):
    # the runs change folder, so every path is made absolute
    extracted = Path(extracted).resolve()
    sampler = Cell(Path(netlist).resolve(), SAMPLER_PORTS)
    nand = Cell(extracted / f"{TAP_NAND}.spice", NAND_PORTS)
    inv = Cell(extracted / f"{TAP_INV}.spice", INV_PORTS)
    clock_inv = Cell(extracted / f"{CLOCK_INV}.spice", INV_PORTS)
    return Bench(sampler, nand, inv, clock_inv, stage_mc.read_wiring())


def study(bench, samples, per_deck, device_samples, seed, workers, work):
    runs = Path(work) / "runs"
    pool = Pool(workers)
    try:
        devices = sensitivity_devices(bench.sampler)
        sizes = []
        for _, device in devices:
            if device.size not in sizes:
                sizes.append(device.size)
        parses = max(2, math.ceil(device_samples / stage_mc.copies_per_parse(sizes)))
        device_seeds = stage_mc.sample_seeds(seed, "sampler device", parses)
        device_futures = [pool.submit(device_run, sizes, chunk, runs / f"device_mc_{part}")
                          for part, chunk in enumerate(stage_mc.split(device_seeds, 1))]
        nominal = pool.gather([pool.submit(nominal_run, bench, runs / "nominal")])[0]

        seeds = stage_mc.sample_seeds(seed, "sampler offset", samples)
        mismatch = [pool.submit(mismatch_run, bench, chunk, per_deck, nominal["offsets"], runs / f"mismatch_{part}")
                    for part, chunk in enumerate(stage_mc.split(seeds, 2 * workers))]
        sigmas = stage_mc.device_sigmas(sizes, device_seeds, pool.gather(device_futures))
        shifts = {number: sigmas[sizes.index(device.size)]["sigma"] for number, device in devices}
        numbers = [number for number, _ in devices]
        parts = stage_mc.split(numbers, 2 * workers)
        sensitivity = [pool.submit(sensitivity_run, bench, shifts, part, nominal["offsets"], runs / f"sensitivity_{index}")
                       for index, part in enumerate(parts)]
        offsets, sensitivity_offsets = {}, {}
        transients = nominal["transients"]
        for result in pool.gather(mismatch):
            offsets.update(result["offsets"])
            transients += result["transients"]
        for result in pool.gather(sensitivity):
            sensitivity_offsets.update(result["offsets"])
            transients += result["transients"]
    finally:
        pool.close()

    summary = summarise(offsets, sensitivity_offsets, devices, nominal["offsets"], nominal["clock_slew"])
    summary["netlist"] = str(bench.sampler.path)
    summary["transients"] = transients
    summary["device_sigmas"] = [{"model": size[0], "size": dict(size[1:]), **sigmas[index]}
                                for index, size in enumerate(sizes)]
    summary["each"] = [{"seed": key[0], "sampler": key[1], **item} for key, item in sorted(offsets.items())]
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(EXTRACTED / f"{SAMPLER}.spice"),
                        help="extracted netlist of the sampler (default: build/extracted/tdc_samp_dff_1.spice)")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the tap and CLK inverter netlists")
    parser.add_argument("--samples", type=int, default=DEFAULT_SAMPLES, help="mismatch samples (seeds)")
    parser.add_argument("--per-deck", type=int, default=SAMPLERS_PER_DECK,
                        help="samplers in a deck, half on each D edge")
    parser.add_argument("--device-samples", type=int, default=DEFAULT_DEVICE_SAMPLES,
                        help="Monte Carlo copies of each device size for its threshold sigma")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="base seed of every sample")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    parser.add_argument("--work", default=str(ROOT / "build" / "sampler_offset"), help="folder of the run folders")
    parser.add_argument("--no-limit", action="store_true",
                        help="report the offset sigma without holding it to the library sampler's limit, for another "
                             "cell or sizing")
    options = parser.parse_args(argv)

    started = time.monotonic()
    work = Path(options.work)
    output = work / "sampler_offset.json"
    text = work / "sampler_offset.txt"
    try:
        if options.samples < 1 or options.per_deck < 2 or options.per_deck % 2 or options.workers < 1:
            raise BenchError("--samples and --workers must be at least 1, --per-deck even and at least 2")
        bench = read_bench(options.netlist, options.extracted)
        for old in (output, text):
            if old.exists():
                old.unlink()
        shutil.rmtree(work / "runs", ignore_errors=True)
        summary = study(bench, options.samples, options.per_deck, options.device_samples, options.seed,
                        options.workers, work)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"sampler_offset: {error}", file=sys.stderr)
        return 1

    summary.update({"seed": options.seed, "samples": options.samples, "per_deck": options.per_deck,
                    "workers": options.workers, "seconds": time.monotonic() - started})
    report = "\n".join([
        table(bench.sampler.name, summary),
        f"{options.samples} samples of {options.per_deck} samplers from seed {options.seed}, CLK slew "
        f"{summary['clock_slew'] * 1e12:.1f} ps, Q read {READ_AFTER * 1e12:g} ps after CLK, "
        f"{summary['transients']} transients on {options.workers} workers, {summary['seconds']:.0f} s",
    ])
    print(report)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(summary, indent=2) + "\n")
    text.write_text(report + "\n")
    status = 0
    for message in verdicts(summary, None if options.no_limit else SIGMA_LIMIT):
        print(f"sampler_offset: {message}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
