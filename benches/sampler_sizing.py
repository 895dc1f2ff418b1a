#!/usr/bin/env python3
"""The sampler's sizings side by side: decision-offset spread, pin capacitances, clock to Q and width, and the code-width
spread of a slice for its area."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SITE_WIDTH_UM = 0.46
ROW_HEIGHT_UM = 5.44
SLICE_CELLS = ("tap", "dly_nand2_1", "dly_inv_4")
SITES = re.compile(r"^sites\s+(\d+)\s*$", re.MULTILINE)


class SizingError(Exception):
    pass


def read_json(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"no {what} {path}") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def sites(slice_path):
    path = Path(slice_path)
    try:
        found = SITES.findall(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"no slice {path}") from None
    if len(found) != 1:
        raise SizingError(f"{path}: {len(found)} sites lines, not one")
    return int(found[0])


def stage_sigma(figures):
    """The stage-delay sigma of the library's sizing in a stage bench run."""
    for sizing in figures.get("sizings", []):
        if sizing.get("sizing") == "base":
            return sizing["delay"]["stage"]["sigma"]
    raise SizingError("the stage bench run holds no base sizing")


def code_width_sigma(stage, offset):
    """A code width is a stage delay plus the difference of two neighbouring samplers' offsets."""
    return math.sqrt(stage ** 2 + 2 * offset ** 2)


def entry(name, slice_path, offset_path, sampler_path, stage, other_sites):
    offsets = read_json(offset_path, "offset bench figures")
    tt = read_json(sampler_path, "sampler bench figures")["cells"]["tdc_samp_dff_1"]["corners"]["tt"]
    cell_sites = sites(slice_path)
    slice_area = (cell_sites + other_sites) * SITE_WIDTH_UM * ROW_HEIGHT_UM
    sigma = offsets["offset"]["rise"]["sigma"]
    width = code_width_sigma(stage, sigma)
    return {
        "name": name,
        "sites": cell_sites,
        "offset_sigma": {test: offsets["offset"][test]["sigma"] for test in ("rise", "fall")},
        "offset_mean": {test: offsets["offset"][test]["mean"] for test in ("rise", "fall")},
        "count": offsets["count"],
        "d_capacitance": tt["d_capacitance"]["rise"],
        "clk_capacitance": tt["clk_capacitance"]["rise"],
        "clock_to_q": tt["clock_to_q"],
        "slice_area": slice_area,
        "code_width_sigma": width,
        "merit": width * math.sqrt(slice_area),
    }


def choose(entries):
    """The sizing whose code-width sigma times the square root of the slice's area is least."""
    if not entries:
        raise SizingError("no sizings")
    return min(entries, key=lambda item: item["merit"])


def table(entries, chosen):
    heads = ["sizing", "sites", "rise sigma ps", "fall sigma ps", "D fF", "CLK fF", "CLK-Q rise ps",
             "CLK-Q fall ps", "slice um2", "code sigma ps", "sigma*sqrt(A)"]
    rows = []
    for item in entries:
        rows.append([
            item["name"] + (" *" if item is chosen else ""), str(item["sites"]),
            f"{item['offset_sigma']['rise'] * 1e12:.2f}", f"{item['offset_sigma']['fall'] * 1e12:.2f}",
            f"{item['d_capacitance'] * 1e15:.3f}", f"{item['clk_capacitance'] * 1e15:.3f}",
            f"{item['clock_to_q']['rise'] * 1e12:.1f}", f"{item['clock_to_q']['fall'] * 1e12:.1f}",
            f"{item['slice_area']:.2f}", f"{item['code_width_sigma'] * 1e12:.2f}", f"{item['merit'] * 1e12:.1f}",
        ])
    widths = [max(len(row[column]) for row in [heads] + rows) for column in range(len(heads))]
    lines = ["  ".join([row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])])
             for row in [heads] + rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", action="append", required=True, metavar="NAME:SLICE:OFFSET.json:SAMPLER.json",
                        help="one sizing's slice, offset bench figures and sampler bench figures; repeat")
    parser.add_argument("--stage", default=str(ROOT / "build" / "stage_mc" / "stage_mc.json"),
                        help="stage bench figures (default: build/stage_mc/stage_mc.json)")
    parser.add_argument("--out", default=str(ROOT / "build" / "sampler_sizings" / "sizings.json"))
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        out.unlink(missing_ok=True)
        stage = stage_sigma(read_json(options.stage, "stage bench figures"))
        other_sites = sum(sites(ROOT / "cells" / name / f"{name}.slice") for name in SLICE_CELLS)
        entries = []
        for text in options.sizing:
            parts = text.split(":")
            if len(parts) != 4:
                raise SizingError(f"'{text}' is not NAME:SLICE:OFFSET.json:SAMPLER.json")
            entries.append(entry(*parts, stage, other_sites))
        chosen = choose(entries)
    except (SizingError, KeyError) as error:
        print(f"sampler_sizing: {error}", file=sys.stderr)
        return 1
    print(table(entries, chosen))
    print(f"stage sigma {stage * 1e12:.3f} ps from {options.stage}; a slice is the sampler with "
          f"{', '.join(SLICE_CELLS)} ({other_sites} sites); * marks the least code-width sigma times the square root "
          "of the slice's area")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"stage_sigma": stage, "sizings": entries, "chosen": chosen["name"]}, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
