#!/usr/bin/env python3
# ==============================================================================
# read_figures.py : figures from a bench or flow log
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE     = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+)\s*\.?\s*$")
DRC_ENTRY  = re.compile(r"^\s*violation type:", re.IGNORECASE)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: '{text}' is not a finite number")
    return value


def figures(text, names):
    """{name: value} for each name, printed exactly once as 'name = number'."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    values = {}
    for name, texts in found.items():
        if not texts:
            raise ValueError(f"no line '{name} = ...'")
        if len(texts) > 1:
            raise ValueError(f"'{name}' is printed {len(texts)} times")
        values[name] = number(texts[0], name)
    return values


def route_violations(route_log, drc_report):
    """The detailed router's last violation count, held against its report."""
    counts = [match.group(1) for match in map(VIOLATIONS.search, route_log.splitlines()) if match]
    if not counts:
        raise ValueError("the route log has no final violation count")
    count = number(counts[-1].rstrip("."), "route log")
    if count != int(count) or count < 0:
        raise ValueError(f"the route log gives {counts[-1]} violations")
    entries = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if entries != count:
        raise ValueError(f"the route log gives {int(count)} violations and the DRC report {entries}")
    return int(count)


def main():
    parser = argparse.ArgumentParser(description="Prints figures read from a log, and fails on any it cannot read.")
    parser.add_argument("log", type=Path, nargs="?", help="log holding 'name = number' lines")
    parser.add_argument("names", nargs="*", help="figures to read")
    parser.add_argument("--route-log", type=Path, help="detailed routing log")
    parser.add_argument("--drc-report", type=Path, help="detailed routing DRC report")
    args = parser.parse_args()

    try:
        if args.route_log or args.drc_report:
            if not (args.route_log and args.drc_report) or args.log or args.names:
                raise ValueError("--route-log and --drc-report go together and alone")
            for path in (args.route_log, args.drc_report):
                if not path.is_file():
                    raise ValueError(f"{path}: missing")
            count = route_violations(args.route_log.read_text(errors="replace"),
                                     args.drc_report.read_text(errors="replace"))
            print(f"route_violations = {count}")
            return 0
        if not args.log or not args.names:
            raise ValueError("give a log and the names of its figures")
        if not args.log.is_file():
            raise ValueError(f"{args.log}: missing")
        values = figures(args.log.read_text(errors="replace"), args.names)
    except ValueError as error:
        print(f"read_figures: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
