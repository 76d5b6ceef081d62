#!/usr/bin/env python3
# ============================================================================
# split.py    VREF drift of each sample, amplifier against core
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np


def points(record):
    """VREF and B - A in volts at each point, by run, from a record's Points table."""
    runs, lines = {}, Path(record).read_text().splitlines()
    try:
        start = lines.index("## Points") + 2
    except ValueError:
        raise SystemExit(f"split: no Points table in {record}")
    for first, second in zip(lines[start::2], lines[start + 1::2]):
        if not first.strip() or first.startswith("#"):
            break
        name, *vref = first.split()
        offset = second.split()
        if len(vref) != 6 or len(offset) != 6 or "-" in vref + offset:
            runs[name] = None
            continue
        runs[name] = (np.array([float(v) for v in vref]) * 1e-3, np.array([float(v) for v in offset]) * 1e-3)
    return runs


def main(argv):
    parser = argparse.ArgumentParser(description="Splits each sample's VREF drift into amplifier and core parts")
    parser.add_argument("record", help="runs/tempco_mismatch/CORNER.txt")
    parser.add_argument("--gain", type=float, required=True, help="VREF change per volt of B - A")
    args = parser.parse_args(argv[1:])

    runs = points(args.record)
    nominal = next((curves for name, curves in runs.items() if "_sample_" not in name), None)
    if nominal is None:
        print(f"split: no complete nominal run in {args.record}", file=sys.stderr)
        return 1
    codes = dict(re.findall(r"(?m)^(\S+_sample_\d+)\s+(\d+)\s", Path(args.record).read_text()))

    # drift from -40 to 85 C with the nominal run's taken out
    rows = []
    for name, found in runs.items():
        if "_sample_" not in name:
            continue
        if found is None:
            print(f"{name:20s} stopped")
            continue
        vref = (found[0] - found[0][0]) - (nominal[0] - nominal[0][0])
        offset = (found[1] - found[1][0]) - (nominal[1] - nominal[1][0])
        amplifier = args.gain * offset[-1]
        rows.append((name, int(codes.get(name, -1)), vref[-1] * 1e3, amplifier * 1e3, (vref[-1] - amplifier) * 1e3))

    print(f"{'run':20s} {'code':>4s} {'drift_mv':>9s} {'amplifier_mv':>12s} {'core_mv':>8s}")
    for row in sorted(rows, key=lambda row: -abs(row[2])):
        print(f"{row[0]:20s} {row[1]:4d} {row[2]:9.3f} {row[3]:12.3f} {row[4]:8.3f}")
    if len(rows) > 1:
        table = np.array([row[2:] for row in rows])
        codes = np.array([row[1] for row in rows], float)
        slope = np.polyfit(codes - 31.5, table[:, 1], 1)[0]
        print(f"standard deviation over {len(rows)} samples (mV): drift {table[:, 0].std(ddof=1):.3f},"
              f" amplifier {table[:, 1].std(ddof=1):.3f}, core {table[:, 2].std(ddof=1):.3f}")
        print(f"amplifier part against the code: {slope:.3f} mV a code")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
