#!/usr/bin/env python3
# ==============================================================================
# core_wiring.py : area and extracted wiring of the drawn core
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

# net, partner, budget in fF
NETS = [
    ("in",  "vthr", None),
    ("o1n", "o1p",  15.0),
    ("i2n", "i2p",  3.0),
    ("o2p", "o2n",  15.0),
    ("lp",  "ln",   3.0),
    ("xlatch_xn", "xlatch_xp", None),
    ("dn",  "dp",   None),
]
PAIR_LIMIT = 0.1    # fF between the nets of a pair


class WiringError(Exception):
    pass


def wiring(path):
    """Sum of every Cw capacitor that touches each net, in fF."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist (run signoff extract first)")
    totals, count = {}, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.match(r"Cw\S*\s", line):
            continue
        words = line.split()
        try:
            farads = float(words[3])
        except (IndexError, ValueError):
            raise WiringError(f"{path}:{number}: unreadable wiring capacitor: {line.strip()}")
        for net in {words[1], words[2]}:
            totals[net] = totals.get(net, 0.0) + farads * 1e15
        count += 1
    if not count:
        raise WiringError(f"{path}: no Cw lines")
    return totals


def area(gds, cell="garpix_core"):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise WiringError(f"{gds}: no cell {cell}")
    box = top.dbbox()
    return box.width(), box.height()


def report(totals, nets=NETS):
    missing = [net for pair in nets for net in pair[:2] if net not in totals]
    if missing:
        raise WiringError(f"nets missing from the extracted netlist: {' '.join(missing)}")
    lines = [f"{'net':9s} {'fF':>7s}   {'partner':9s} {'fF':>7s}   {'diff':>6s}   budget"]
    for net, partner, budget in nets:
        first, second = totals[net], totals[partner]
        diff = abs(first - second)
        marks = []
        if budget is not None:
            marks.append(f"{budget:g} fF " + ("met" if max(first, second) <= budget else "OVER"))
        marks.append("pair met" if diff <= PAIR_LIMIT else "pair OVER")
        lines.append(f"{net:9s} {first:7.2f}   {partner:9s} {second:7.2f}   {diff:6.3f}   {', '.join(marks)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Area and extracted wiring of garpix_core.")
    parser.add_argument("netlist", help="extracted netlist, build/extracted/garpix_core.spice")
    parser.add_argument("--gds", help="layout, for the cell size")
    args = parser.parse_args(argv)
    try:
        if args.gds:
            width, height = area(args.gds)
            print(f"garpix_core: {width:.2f} x {height:.2f} um = {width * height:.0f} um2, "
                  f"aspect {max(width, height) / min(width, height):.2f}")
        for line in report(wiring(args.netlist)):
            print(line)
    except WiringError as error:
        print(f"core_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
