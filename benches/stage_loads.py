#!/usr/bin/env python3
"""Cost of one Monte Carlo sample and nominal stage delay at tt and ss with each tap load of the stage bench."""

import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice
import stage_mc
from stage_mc import CORNERS, LIBRARY_SAMPLER, LIBRARY_SAMPLER_C, LIBRARY_SIZING, PAIR_LIMIT, STAND_INS, TT
from stage_mc import BenchError, TapLoad

ROOT = Path(__file__).resolve().parents[1]

# one sample's cost is the difference between runs of one and of five samples, which share the model loading
TIMING_SEEDS = (1, 2, 3, 4, 5)


def timed_run(sizing, load, seeds, folder):
    deck = stage_mc.monte_carlo_deck(sizing, load, seeds)
    started = time.monotonic()
    stage_mc.run_samples(deck, folder, seeds)
    return time.monotonic() - started


def sample_cost(sizing, load, folder):
    """Seconds of one sample and of the rest of a run (mostly loading the kit's models), from two runs one after
    the other."""
    one = timed_run(sizing, load, TIMING_SEEDS[:1], folder / "one")
    every = timed_run(sizing, load, TIMING_SEEDS, folder / "every")
    sample = (every - one) / (len(TIMING_SEEDS) - 1)
    if sample <= 0:
        raise BenchError(f"{load.kind}: {len(TIMING_SEEDS)} samples took {every:.1f} s against {one:.1f} s for one")
    return {"sample": sample, "rest": one - sample}


def nominal_delays(sizing, loads, corner, workers, work):
    """The full sampler's nominal run with the D charge, then the capacitor of that charge and the twin."""
    found = stage_mc.run_nominal(sizing, loads["sampler"], corner, True, work / f"{corner.name}_sampler")
    each, capacitance = stage_mc.d_capacitance(found, corner.vdd)
    runs = {"sampler": loads["sampler"], "sampler_c": loads["sampler_c"],
            "capacitor": TapLoad("capacitor", loads["sampler"].wiring, capacitance=capacitance)}
    results = {"sampler": found}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {kind: pool.submit(stage_mc.run_nominal, sizing, load, corner, False, work / f"{corner.name}_{kind}")
                   for kind, load in runs.items() if kind != "sampler"}
        for kind, future in futures.items():
            results[kind] = future.result()
    return results, each, capacitance


def choose(figures):
    """The cheapest stand-in whose nominal stage delay is within PAIR_LIMIT of the full sampler's at every corner."""
    fitting = [kind for kind in STAND_INS if stage_mc.fits_every_corner(
        {corner: entry["difference"][kind] for corner, entry in figures["corners"].items()})]
    if not fitting:
        return None
    return min(fitting, key=lambda kind: figures["cost"][kind]["sample"])


def table(figures):
    lines = [f"{'load':<10} {'sample s':>9} {'rest s':>7}"
             + "".join(f" {corner + ' ps':>10} {'vs full':>8}" for corner in figures["corners"])]
    for kind in stage_mc.LOADS:
        cost = figures["cost"][kind]
        row = f"{kind:<10} {cost['sample']:9.2f} {cost['rest']:7.1f}"
        for corner, entry in figures["corners"].items():
            row += f" {entry['stage'][kind] * 1e12:10.3f} {entry['difference'][kind] * 100:+7.3f}%"
        lines.append(row)
    for corner, entry in figures["corners"].items():
        lines.append(f"capacitor at {corner}: {entry['capacitance'] * 1e15:.3f} fF, the sampler's D charge over swing "
                     f"({entry['d_capacitance']['rise'] * 1e15:.3f} fF rise, "
                     f"{entry['d_capacitance']['fall'] * 1e15:.3f} fF fall)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=LIBRARY_SIZING, metavar="NAME:NAND.spice:INV.spice",
                        help="the stage's netlists (default: the library's cells from build/extracted/)")
    parser.add_argument("--sampler", default=str(LIBRARY_SAMPLER), help="the full sampler")
    parser.add_argument("--sampler-c", default=str(LIBRARY_SAMPLER_C), help="its capacitance-only twin")
    parser.add_argument("--wiring", default=str(stage_mc.TAP_WIRING), help="the routed block's tap wiring")
    parser.add_argument("--workers", type=int, default=2, help="nominal runs at once; the timed runs go alone")
    parser.add_argument("--work", default=str(ROOT / "build" / "stage_loads"), help="folder of the results and runs")
    options = parser.parse_args(argv)

    work = Path(options.work)
    output = work / "stage_loads.json"
    try:
        if options.workers < 1:
            raise BenchError("--workers must be at least 1")
        output.unlink(missing_ok=True)
        shutil.rmtree(work / "runs", ignore_errors=True)
        sizing = stage_mc.parse_sizing(options.sizing)
        wiring = stage_mc.read_wiring(options.wiring)
        loads = {
            "sampler": TapLoad("sampler", wiring, stage_mc.read_sampler(options.sampler, [sizing])),
            "sampler_c": TapLoad("sampler_c", wiring, stage_mc.read_sampler(options.sampler_c, [sizing])),
        }

        figures = {"sizing": options.sizing, "sampler": options.sampler, "sampler_c": options.sampler_c,
                   "wiring": wiring.tap, "nand_output_wiring": wiring.nand_output, "block": wiring.block,
                   "corners": {}, "cost": {}}
        capacitor = None
        for corner in CORNERS:
            results, each, capacitance = nominal_delays(sizing, loads, corner, options.workers, work / "runs")
            stages = {kind: stage_mc.stage_of(values) for kind, values in results.items()}
            figures["corners"][corner.name] = {
                "vdd": corner.vdd, "temperature": corner.temperature,
                "delays": {kind: {key: values[key] for key in stage_mc.DELAYS} for kind, values in results.items()},
                "stage": stages,
                "difference": {kind: stages[kind] / stages["sampler"] - 1 for kind in stage_mc.LOADS},
                "d_capacitance": each,
                "capacitance": capacitance,
            }
            if corner == TT:
                capacitor = TapLoad("capacitor", wiring, capacitance=capacitance)

        for kind, load in (("sampler", loads["sampler"]), ("sampler_c", loads["sampler_c"]), ("capacitor", capacitor)):
            figures["cost"][kind] = sample_cost(sizing, load, work / "runs" / f"timing_{kind}")
        figures["stand_in"] = choose(figures)
    except (BenchError, ngspice.SimulationError) as error:
        print(f"stage_loads: {error}", file=sys.stderr)
        return 1

    print(table(figures))
    print(f"wiring {figures['wiring'] * 1e15:.3f} fF on every tap and {figures['nand_output_wiring'] * 1e15:.3f} fF on "
          f"every NAND output from {figures['block']}; one sample timed at tt as the difference of runs of "
          f"{len(TIMING_SEEDS)} samples and of one, each alone")
    work.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(figures, indent=2) + "\n")
    if figures["stand_in"] is None:
        print(f"stage_loads: no stand-in is within {PAIR_LIMIT * 100:g}% of the full sampler at every corner",
              file=sys.stderr)
        return 1
    print(f"stand-in: {figures['stand_in']}, the cheapest within {PAIR_LIMIT * 100:g}% of the full sampler at "
          f"{' and '.join(figures['corners'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
