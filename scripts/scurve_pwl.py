#!/usr/bin/env python3
# ==============================================================================
# scurve_pwl.py : seeded charge pulses for the S-curve bench
# ==============================================================================

import argparse
import random
import sys
from pathlib import Path

ELECTRON = 1.602177e-19
SEED     = 20
PERIOD_S = 10e-6
START_S  = 3e-6
WIDTH_S  = 2e-6
EDGE_S   = 10e-9


# ------------------------------------------------------------------------------
# Pulse train
# ------------------------------------------------------------------------------

def deviations(cycles, seed=SEED):
    """Unit Gaussian deviation n_k of each cycle's charge."""
    generator = random.Random(seed)
    return [generator.gauss(0.0, 1.0) for _ in range(cycles)]


def pulse_times(cycle):
    """Corners of the trapezoid of one cycle, whose area is level * WIDTH_S."""
    start = cycle * PERIOD_S + START_S
    return (start, start + EDGE_S, start + WIDTH_S, start + WIDTH_S + EDGE_S)


def points(charges):
    """(time, current) corners for the given charge of each cycle."""
    result = [(0.0, 0.0)]
    for cycle, charge in enumerate(charges):
        level = charge / WIDTH_S
        rise, top, end, fall = pulse_times(cycle)
        result += [(rise, 0.0), (top, level), (end, level), (fall, 0.0)]
    return result


def charges_c(step_e, sigma_e, cycles, seed=SEED):
    """Charge of each cycle, step_e + sigma_e * n_k electrons, in coulombs."""
    return [(step_e + sigma_e * value) * ELECTRON for value in deviations(cycles, seed)]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# The levels stay expressions in qstep_e, sigma_e and pulses_on, so that one
# file serves every step and the deck can hold the train off while its
# prelude runs.

def netlist(cycles, seed=SEED):
    lines = [
        "* " + "=" * 78,
        "* scurve_pulses.spice : seeded charge pulses, one a cycle",
        "* " + "=" * 78,
        "",
        ".control",
        f"set pulse_cycles = {cycles}",
        f"set pulse_seed   = {seed}",
        ".endc",
        "",
        "ipulses 0 in pwl(0 0",
    ]
    for cycle, value in enumerate(deviations(cycles, seed)):
        level = f"{{pulses_on * (qstep_e + sigma_e * ({value:+.9f})) * qe / {WIDTH_S:g}}}"
        rise, top, end, fall = pulse_times(cycle)
        lines.append(f"+ {rise:.9g} 0 {top:.9g} {level} {end:.9g} {level} {fall:.9g} 0")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    if arguments.cycles < 1:
        sys.exit("scurve_pwl: at least one cycle is needed")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(netlist(arguments.cycles, arguments.seed))


if __name__ == "__main__":
    main()
