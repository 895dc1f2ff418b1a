#!/usr/bin/env python3
"""Wiring capacitance that the routed block puts on each measured tap and on the NAND output of each measured
slice, from the block's capacitance-only extraction less what the cells' own netlists hold on the net's pins."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))

import hops  # noqa: E402

# the pins on every tap and on every NAND output, with the capacitance-only netlist of each cell
TAP_PINS = [
    ("dly_inv_4", "Y", "dly_inv_4_c"),
    ("dly_nand2_1", "A", "dly_nand2_1"),
    ("tdc_samp_dff_1", "D", "tdc_samp_dff_1_c"),
]
OUTPUT_PINS = [
    ("dly_nand2_1", "Y", "dly_nand2_1"),
    ("dly_inv_4", "A", "dly_inv_4_c"),
]

HAND_LIMIT = 1.5

EXTRACTION = ("make block-extract, BLOCK_DIR=build/block magic -dnull -noconsole "
              "-rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc block/extract.tcl")
COMMAND = "make tap-wiring (python3 block/tap_wiring.py)"

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class WiringError(Exception):
    pass


def read_text(path, what):
    try:
        return hops.read_text(path, what)
    except hops.HopError as error:
        raise WiringError(str(error)) from None


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# SPICE netlists

def farads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"{where}: cannot read the capacitance {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_lines(path, what):
    """Joins continuation lines and drops comments, keeping the number of each line's first row."""
    lines = []
    for number, row in enumerate(read_text(path, what).splitlines(), start=1):
        row = re.split(r"\s\$", row, maxsplit=1)[0].strip()
        if not row or row.startswith("*"):
            continue
        if row.startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + row[1:].strip())
            continue
        lines.append((number, row))
    return lines


def read_netlist(path, what):
    """Capacitors by subcircuit (None for the top level) and the ports of each subcircuit."""
    capacitors = {None: []}
    ports = {}
    inside = None
    for number, line in spice_lines(path, what):
        where = f"{path}:{number}"
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise WiringError(f"{where}: .subckt inside .subckt {inside}")
            if len(fields) < 2:
                raise WiringError(f"{where}: .subckt with no name")
            inside = fields[1]
            capacitors[inside] = []
            ports[inside] = [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            if inside is None:
                raise WiringError(f"{where}: .ends outside a subcircuit")
            inside = None
        elif keyword[0] == "c":
            if len(fields) != 4:
                raise WiringError(f"{where}: cannot parse the capacitor {line!r}")
            capacitors[inside].append((fields[1], fields[2], farads(fields[3], where)))
    if inside is not None:
        raise WiringError(f"{path}: .subckt {inside} is never closed by .ends")
    return capacitors, ports


def net_capacitance(capacitors, net):
    """Every capacitor with the net at either end, to ground and coupling alike, in fF, and how many."""
    found = [value for first, second, value in capacitors if net in (first, second)]
    return sum(found) * 1e15, len(found)


# cells

def cell_pins(cells, wanted=TAP_PINS):
    pins = []
    for master, pin, subckt in wanted:
        path = Path(cells) / f"{subckt}.spice"
        capacitors, ports = read_netlist(path, "cell netlist")
        if subckt not in ports:
            raise WiringError(f"{path}: no .subckt {subckt}")
        if pin not in ports[subckt]:
            raise WiringError(f"{path}: .subckt {subckt} has no port {pin}")
        value, count = net_capacitance(capacitors[subckt], pin)
        if count == 0:
            raise WiringError(f"{path}: no capacitor on pin net {pin} of .subckt {subckt}")
        pins.append({"master": master, "pin": pin, "subckt": subckt, "netlist": path, "ff": value})
    return pins


# DEF

def read_design(def_path):
    try:
        return hops.read_def(def_path)
    except hops.HopError as error:
        raise WiringError(str(error)) from None


def check_taps(design, def_path, names, pins=TAP_PINS, kind="tap"):
    nets = {net.name: net for net in design.nets}
    wanted = sorted((master, pin) for master, pin, _ in pins)
    wanted_text = ", ".join(f"{master} {pin}" for master, pin in wanted)
    for name in names:
        net = nets.get(name)
        if net is None:
            raise WiringError(f"{def_path}: no {kind} net {name} in NETS")
        found = []
        for owner, pin in net.pins:
            if owner in ("PIN", "*"):
                found.append((owner, pin))
            elif owner not in design.components:
                raise WiringError(f"{def_path}:{net.line}: net {name} names component {owner}, "
                                  "which COMPONENTS lacks")
            else:
                found.append((design.components[owner][0], pin))
        if sorted(found) != wanted:
            found_text = ", ".join(f"{master} {pin}" for master, pin in found) or "nothing"
            raise WiringError(f"{def_path}:{net.line}: {kind} net {name} joins {found_text}, "
                              f"not exactly {wanted_text}")
    return nets


def layer_lengths(net, units):
    """Routed length per layer in um. A wire that goes on past a via would need the via's layers from
    the technology LEF, which OpenROAD never writes, so such a net is refused."""
    lengths = {}
    for layer, _, ops in net.paths:
        here = None
        via = None
        for kind, value, line in ops:
            if kind == "point":
                if via is not None:
                    raise WiringError(f"{net.path}:{line}: net {net.name} goes on past via {via}, "
                                      "which is not handled")
                if here is not None and value != here:
                    if here[0] != value[0] and here[1] != value[1]:
                        raise WiringError(f"{net.path}:{line}: net {net.name} has a diagonal wire "
                                          f"from {here} to {value}")
                    length = abs(value[0] - here[0]) + abs(value[1] - here[1])
                    lengths[layer] = lengths.get(layer, 0) + length
                here = value
            elif kind == "via":
                via = value[0]
    if not lengths:
        raise WiringError(f"{net.path}:{net.line}: net {net.name} has no routed wire")
    return {layer: length / units for layer, length in lengths.items()}


# sky130hd layer capacitance for OpenROAD

def read_setrc(path):
    capacitance = {}
    for number, line in enumerate(read_text(path, "setRC file").splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if fields[:1] != ["set_layer_rc"] or "-layer" not in fields or "-capacitance" not in fields:
            continue
        where = f"{path}:{number}"
        try:
            layer = fields[fields.index("-layer") + 1]
            value = float(fields[fields.index("-capacitance") + 1])
        except (IndexError, ValueError):
            raise WiringError(f"{where}: cannot parse {line.strip()!r}") from None
        # pF/um to fF/um
        capacitance[layer] = value * 1e3
    if not capacitance:
        raise WiringError(f"{path}: no set_layer_rc -layer ... -capacitance line")
    return capacitance


def hand_estimate(net, units, setrc_path):
    lengths = layer_lengths(net, units)
    per_length = read_setrc(setrc_path)
    missing = [layer for layer in lengths if layer not in per_length]
    if missing:
        raise WiringError(f"{setrc_path}: no capacitance for {', '.join(missing)}, "
                          f"which net {net.name} uses")
    used = {layer: per_length[layer] for layer in lengths}
    estimate = sum(lengths[layer] * used[layer] for layer in lengths)
    return lengths, used, estimate


# the measurement

def git_commit():
    """The commit and, with -dirty, uncommitted changes; neither query writes the index, so that parallel tests
    never leave a lock behind for a commit."""
    environment = dict(os.environ, GIT_OPTIONAL_LOCKS="0")
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                env=environment, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise WiringError(f"cannot run git: {error}") from None
    for result in (head, status):
        if result.returncode != 0:
            raise WiringError(f"git failed in {ROOT}: {result.stderr.strip()}")
    if not head.stdout.strip():
        raise WiringError(f"git names no commit in {ROOT}")
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def net_wiring(top, netlist_path, names, in_cells, kind):
    rows = []
    for name in names:
        total, count = net_capacitance(top, name)
        if count == 0:
            raise WiringError(f"{netlist_path}: no capacitor on {kind} net {name}")
        wiring = total - in_cells
        if wiring < 0:
            raise WiringError(f"{netlist_path}: {kind} net {name} holds {total:.4f} fF, less than the "
                              f"{in_cells:.4f} fF of the cells' pins, so its wiring would be negative")
        rows.append({"net": name, "total_ff": total, "wiring_ff": wiring})
    return {
        "rows": rows,
        "least": min(rows, key=lambda row: row["wiring_ff"]),
        "greatest": max(rows, key=lambda row: row["wiring_ff"]),
        "mean": sum(row["wiring_ff"] for row in rows) / len(rows),
    }


def measure(netlist_path, def_path, cells, setrc_path, taps, hand_net):
    names = [f"T[{index}]" for index in range(taps)]
    if hand_net not in names:
        raise WiringError(f"the hand net {hand_net} is not one of T[0] to T[{taps - 1}]")
    # Yosys names the net inside slice i after its generate block
    outputs = [f"slice_{index}__n" for index in range(taps)]

    design = read_design(def_path)
    nets = check_taps(design, def_path, names)
    check_taps(design, def_path, outputs, OUTPUT_PINS, "NAND output")
    pins = cell_pins(cells)
    in_cells = sum(pin["ff"] for pin in pins)
    output_pins = cell_pins(cells, OUTPUT_PINS)
    output_in_cells = sum(pin["ff"] for pin in output_pins)

    capacitors, _ = read_netlist(netlist_path, "block netlist")
    top = capacitors[None]
    if not top:
        raise WiringError(f"{netlist_path}: no capacitor outside a subcircuit")
    taps_found = net_wiring(top, netlist_path, names, in_cells, "tap")
    output = net_wiring(top, netlist_path, outputs, output_in_cells, "NAND output")
    output.update({"pins": output_pins, "in_cells": output_in_cells})

    extracted = next(row["wiring_ff"] for row in taps_found["rows"] if row["net"] == hand_net)
    lengths, per_length, estimate = hand_estimate(nets[hand_net], design.units, setrc_path)
    if extracted <= 0:
        raise WiringError(f"{netlist_path}: the wiring of {hand_net} is zero, so the hand estimate "
                          "has nothing to be compared with")
    ratio = estimate / extracted
    hand = {"net": hand_net, "lengths": lengths, "per_length": per_length, "estimate_ff": estimate,
            "extracted_ff": extracted, "ratio": ratio}
    if not 1 / HAND_LIMIT <= ratio <= HAND_LIMIT:
        raise WiringError(f"the hand estimate of {hand_net} is {estimate:.4f} fF against {extracted:.4f} fF "
                          f"extracted, a ratio of {ratio:.4f}, outside 1/{HAND_LIMIT} to {HAND_LIMIT}")

    return dict(taps_found, pins=pins, in_cells=in_cells, hand=hand, output=output)


# output

def number(value):
    return f"{value:.4f}"


def toml_string(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def pin_tables(name, pins):
    lines = []
    for pin in pins:
        lines += [
            "",
            f"[{name}.{pin['master']}]",
            f"netlist = {toml_string(shown(pin['netlist']))}",
            f"subckt = {toml_string(pin['subckt'])}",
            f"pin = {toml_string(pin['pin'])}",
            f"ff = {number(pin['ff'])}",
        ]
    return lines


def net_tables(name, rows):
    lines = []
    for row in rows:
        lines += [
            "",
            f"[[{name}]]",
            f"net = {toml_string(row['net'])}",
            f"total_ff = {number(row['total_ff'])}",
            f"wiring_ff = {number(row['wiring_ff'])}",
        ]
    return lines


def write_toml(result, commit, netlist_path, def_path):
    hand = result["hand"]
    lines = [
        f"# Generated by {COMMAND} from the routed block, do not edit.",
        "",
        f"commit = {toml_string(commit)}",
        f"def = {toml_string(shown(def_path))}",
        f"netlist = {toml_string(shown(netlist_path))}",
        f"extraction = {toml_string(EXTRACTION)}",
        "",
        f"mean_ff = {number(result['mean'])}",
        f"least_ff = {number(result['least']['wiring_ff'])}",
        f"greatest_ff = {number(result['greatest']['wiring_ff'])}",
        f"least_net = {toml_string(result['least']['net'])}",
        f"greatest_net = {toml_string(result['greatest']['net'])}",
        f"taps = {len(result['rows'])}",
        "",
        "# pin capacitance in the cells' own netlists, taken off every tap",
        "[cells]",
        f"total_ff = {number(result['in_cells'])}",
    ]
    lines += pin_tables("cells", result["pins"]) + net_tables("tap", result["rows"])
    lines += [
        "",
        "# routed length by layer times the sky130hd capacitance per length that OpenROAD uses",
        "[hand]",
        f"net = {toml_string(hand['net'])}",
        f"estimate_ff = {number(hand['estimate_ff'])}",
        f"extracted_ff = {number(hand['extracted_ff'])}",
        f"ratio = {number(hand['ratio'])}",
        "",
        "[hand.length_um]",
    ]
    lines += [f"{layer} = {number(length)}" for layer, length in sorted(hand["lengths"].items())]
    lines += ["", "[hand.capacitance_ff_per_um]"]
    lines += [f"{layer} = {value:.6f}" for layer, value in sorted(hand["per_length"].items())]

    output = result["output"]
    lines += [
        "",
        "# the NAND output inside each measured slice, from Y of dly_nand2_1 to A of dly_inv_4",
        "[nand_output]",
        f"mean_ff = {number(output['mean'])}",
        f"least_ff = {number(output['least']['wiring_ff'])}",
        f"greatest_ff = {number(output['greatest']['wiring_ff'])}",
        f"least_net = {toml_string(output['least']['net'])}",
        f"greatest_net = {toml_string(output['greatest']['net'])}",
        f"nets = {len(output['rows'])}",
        f"cells_ff = {number(output['in_cells'])}",
    ]
    lines += pin_tables("nand_output.cells", output["pins"]) + net_tables("nand_output.net", output["rows"])
    return "\n".join(lines) + "\n"


def report(result):
    lines = [f"{'net':<6} {'total fF':>9} {'wiring fF':>10}"]
    for row in result["rows"]:
        lines.append(f"{row['net']:<6} {row['total_ff']:>9.3f} {row['wiring_ff']:>10.3f}")
    pins = ", ".join(f"{pin['ff']:.3f} {pin['master']} {pin['pin']}" for pin in result["pins"])
    hand = result["hand"]
    layers = ", ".join(f"{length:.2f} um {layer}" for layer, length in sorted(hand["lengths"].items()))
    lines += [
        "",
        f"cells {result['in_cells']:.3f} fF ({pins})",
        f"wiring mean {result['mean']:.3f} fF, least {result['least']['wiring_ff']:.3f} fF "
        f"({result['least']['net']}), greatest {result['greatest']['wiring_ff']:.3f} fF "
        f"({result['greatest']['net']})",
        f"hand {hand['net']}: {layers}, {hand['estimate_ff']:.3f} fF against {hand['extracted_ff']:.3f} fF "
        f"extracted, ratio {hand['ratio']:.3f}",
        f"NAND output wiring mean {result['output']['mean']:.3f} fF, least "
        f"{result['output']['least']['wiring_ff']:.3f} fF ({result['output']['least']['net']}), greatest "
        f"{result['output']['greatest']['wiring_ff']:.3f} fF ({result['output']['greatest']['net']}), "
        f"cells {result['output']['in_cells']:.3f} fF",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/block/delay_line.c.spice", help="block netlist")
    parser.add_argument("--def", dest="def_path", default="build/block/delay_line.def", help="routed DEF")
    parser.add_argument("--cells", default="build/extracted", help="folder of the cells' extracted netlists")
    parser.add_argument("--setrc", help="setRC.tcl (default: the sky130hd one under FLOW_HOME)")
    parser.add_argument("--out", default="benches/tap_wiring.toml", help="file to write")
    parser.add_argument("--taps", type=int, default=16, help="measured taps, T[0] on")
    parser.add_argument("--hand-net", default="T[3]", help="tap net of the hand estimate")
    args = parser.parse_args(argv)

    try:
        if args.taps < 1:
            raise WiringError(f"--taps {args.taps} is not a number of taps")
        setrc = args.setrc
        if setrc is None:
            if not os.environ.get("FLOW_HOME"):
                raise WiringError("FLOW_HOME is not set, so there is no setRC.tcl (give --setrc)")
            setrc = str(Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "setRC.tcl")
        result = measure(args.netlist, args.def_path, args.cells, setrc, args.taps, args.hand_net)
        text = write_toml(result, git_commit(), args.netlist, args.def_path)
    except WiringError as error:
        print(f"tap_wiring.py: {error}", file=sys.stderr)
        return 1

    # written whole under another name first, so that a failed write leaves no half file
    out = Path(args.out)
    partial = out.with_name(out.name + ".partial")
    try:
        partial.write_text(text)
        partial.replace(out)
    except OSError as error:
        partial.unlink(missing_ok=True)
        print(f"tap_wiring.py: cannot write {out}: {error.strerror}", file=sys.stderr)
        return 1
    sys.stdout.write(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
