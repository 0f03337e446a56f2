#!/usr/bin/env python3
# ==============================================================================
# leakage_shift.py : threshold shift under sensor dark current
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from compare_search import figure  # noqa: E402

ELECTRON    = 1.602177e-19
INTEGRATION = 8.8e-6   # oos2 release to strobe
DARK_PARAM  = re.compile(r"^\.param\s+ileak\s*=\s*(\S+)\s*$", re.IGNORECASE)
SCALE       = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER      = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([munpf]?)$", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def dark_current(deck):
    """The ileak in force in a run deck, the last of its .param lines."""
    values = []
    for line in deck.read_text(errors="replace").splitlines():
        match = DARK_PARAM.match(line.strip())
        if match:
            number = NUMBER.match(match.group(1))
            if not number:
                raise ValueError(f"{deck}: ileak is not a plain number: {match.group(1)}")
            values.append(float(number.group(1)) * SCALE[number.group(2).lower()])
    if not values:
        raise ValueError(f"{deck}: no .param ileak line")
    return values[-1]


def run_folder(spec, bench, corner):
    folder = spec / bench / corner
    for name in ("run.sp", "run.log"):
        if not (folder / name).is_file():
            raise ValueError(f"{folder}: no {name}")
    return folder


def thresholds(spec, reference, corners):
    """(corner, dark current, threshold, drift, shift, integrated charge) rows."""
    rows = []
    base = None
    for corner in [reference] + corners:
        folder = run_folder(spec, "spread", corner)
        current = dark_current(folder / "run.sp")
        threshold = figure(folder / "run.log", "threshold_e")
        drift = figure(folder / "run.log", "drift_e")
        if base is None:
            if current != 0:
                raise ValueError(f"{corner}: the reference runs with {current:g} A on the input")
            base = threshold
        rows.append((corner, current, threshold, drift, threshold - base, current * INTEGRATION / ELECTRON))
    return rows


def decisions(spec, corner):
    """Dark current, the three counted decisions and the wrong ones of a function run."""
    folder = run_folder(spec, "function", corner)
    log = folder / "run.log"
    values = [figure(log, name) for name in ("decision_1", "decision_2", "decision_3", "errors")]
    return (dark_current(folder / "run.sp"), *values)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spread", type=Path, required=True, help="spec folder of the spread runs")
    parser.add_argument("--function", type=Path, required=True, help="spec folder of the function run")
    parser.add_argument("--reference", required=True)
    parser.add_argument("--corners", required=True, help="comma-separated corners with dark current")
    parser.add_argument("--function-corner", required=True)
    arguments = parser.parse_args()

    try:
        rows = thresholds(arguments.spread, arguments.reference, arguments.corners.split(","))
        current, empty_one, hit, empty_two, errors = decisions(arguments.function, arguments.function_corner)
    except ValueError as error:
        sys.exit(f"leakage: {error}")

    print(f"{'corner':<14} {'dark pA':>8} {'threshold e':>12} {'drift e':>8} {'shift e':>8} {'integrated e':>13}")
    for corner, dark, threshold, drift, shift, integrated in rows:
        print(f"{corner:<14} {dark * 1e12:8.2f} {threshold:12.2f} {drift:8.2f} {shift:8.2f} {integrated:13.2f}")
    print(f"function at {current * 1e12:g} pA: empty cycle {empty_one:g}, 1000 e cycle {hit:g}, "
          f"empty cycle {empty_two:g} (wrong decisions: {errors:g})")


if __name__ == "__main__":
    main()
