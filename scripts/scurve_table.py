#!/usr/bin/env python3
# ==============================================================================
# scurve_table.py : charge steps and hit fractions of the S-curve
# ==============================================================================

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
from compare_search import figure  # noqa: E402
from garpix_model import hit_probability  # noqa: E402
from scurve_pwl import deviations  # noqa: E402

SPAN_SIGMA       = 2.0
CURVE_SPAN_SIGMA = 4.0
CURVE_POINTS     = 81


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def centre(spec, corner):
    """Nominal threshold of the spread bench at the corner."""
    log = spec / "spread" / corner / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: missing")
    return figure(log, "threshold_e")


def steps(q50_e, sigma_e, count):
    """count charges evenly from q50 - 2 sigma to q50 + 2 sigma."""
    if count < 2:
        raise ValueError("at least two steps are needed")
    low = q50_e - SPAN_SIGMA * sigma_e
    width = 2 * SPAN_SIGMA * sigma_e / (count - 1)
    return [round(low + index * width, 2) for index in range(count)]


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def counts(spec, cycles, expected):
    """(charge, cycles, hits, fraction) of every run, lowest charge first."""
    runs = sorted((spec / "scurve").glob("*/run.log"))
    if len(runs) != len(expected):
        raise ValueError(f"{spec / 'scurve'}: {len(runs)} run logs for {len(expected)} steps")
    rows = []
    for log in runs:
        charge = figure(log, "charge_e")
        run_cycles = figure(log, "cycles")
        hits = figure(log, "hits")
        fraction = figure(log, "fraction")
        if run_cycles != cycles:
            raise ValueError(f"{log}: {run_cycles:g} cycles, {cycles} asked")
        if hits != int(hits) or not 0 <= hits <= run_cycles:
            raise ValueError(f"{log}: {hits:g} hits in {run_cycles:g} cycles")
        if abs(fraction - hits / run_cycles) > 1e-9:
            raise ValueError(f"{log}: fraction {fraction:g} against {hits:g} of {run_cycles:g}")
        rows.append((charge, int(run_cycles), int(hits), fraction))
    rows.sort()
    charges = [row[0] for row in rows]
    if any(abs(charge - step) > 0.01 for charge, step in zip(charges, sorted(expected))):
        raise ValueError(f"the runs hold the charges {charges}, not the steps {sorted(expected)}")
    return rows


def seeded_fraction(charge_e, q50_e, sigma_e, cycles):
    """Fraction of the seeded charges of a step that lie above q50."""
    values = deviations(cycles)
    return sum(1 for value in values if charge_e + sigma_e * value > q50_e) / cycles


def write_record(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["charge_e", "cycles", "hits", "fraction"])
        for charge, cycles, hits, fraction in rows:
            writer.writerow([f"{charge:.2f}", cycles, hits, f"{fraction:.4f}"])


def write_curve(path, q50_e, sigma_e):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["charge_e", "probability"])
        for index in range(CURVE_POINTS):
            charge = q50_e + sigma_e * CURVE_SPAN_SIGMA * (2 * index / (CURVE_POINTS - 1) - 1)
            writer.writerow([f"{charge:.3f}", f"{hit_probability(charge, q50_e, sigma_e):.6f}"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["steps", "table"])
    parser.add_argument("--q50", type=Path, required=True, help="spec folder of the spread run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sigma", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--runs", type=Path, help="spec folder of the S-curve runs")
    parser.add_argument("--out", type=Path, help="record CSV")
    parser.add_argument("--curve", type=Path, help="model curve CSV for the same Q50 and sigma")
    arguments = parser.parse_args()

    try:
        q50_e = centre(arguments.q50, arguments.corner)
        charges = steps(q50_e, arguments.sigma, arguments.steps)
        if arguments.action == "steps":
            print(",".join(f"{charge:.2f}" for charge in charges))
            return
        if None in (arguments.cycles, arguments.runs, arguments.out, arguments.curve):
            raise ValueError("a table needs --cycles, --runs, --out and --curve")
        rows = counts(arguments.runs, arguments.cycles, charges)
    except ValueError as error:
        sys.exit(f"scurve: {error}")

    write_record(arguments.out, rows)
    write_curve(arguments.curve, q50_e, arguments.sigma)
    print(f"S-curve at {arguments.corner}, Q50 {q50_e:.2f} e from the spread bench, sigma {arguments.sigma:g} e")
    print("seeded: a comparator at Q50 on the same seeded charges")
    print(f"{'charge e':>9} {'cycles':>7} {'hits':>5} {'fraction':>9} {'seeded':>7} {'model':>7}")
    for charge, cycles, hits, fraction in rows:
        seeded = seeded_fraction(charge, q50_e, arguments.sigma, cycles)
        model = hit_probability(charge, q50_e, arguments.sigma)
        print(f"{charge:9.2f} {cycles:7d} {hits:5d} {fraction:9.3f} {seeded:7.3f} {model:7.3f}")


if __name__ == "__main__":
    main()
