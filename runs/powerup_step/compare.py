#!/usr/bin/env python3
# ============================================================================
# compare.py    Powerup figures of two run folders, run by run
# ============================================================================

import re
import sys
from pathlib import Path

FIGURES = ("trim_code", "vref_mv", "offset_before_mv", "offset_after_mv", "ready_us", "ready_error_mv", "idd_ua")


def figures(folder):
    """{run name: {figure: value}} of every powerup run under a copy's folder."""
    found = {}
    for log in sorted(Path(folder).glob("*/spec/powerup/*/run.log")):
        values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log.read_text(errors="replace")))
        found[log.parent.name] = {name: float(values[name]) if name in values else None for name in FIGURES}
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: compare.py PREVIOUS_FOLDER CURRENT_FOLDER", file=sys.stderr)
        return 2
    previous, current = figures(argv[1]), figures(argv[2])
    if not previous or not current:
        print("compare: a folder holds no powerup run", file=sys.stderr)
        return 1
    names = sorted(set(previous) | set(current), key=lambda name: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)])
    print(f"{'run':18s} " + " ".join(f"{name:>17s}" for name in FIGURES))
    largest = dict.fromkeys(FIGURES, 0.0)
    missing = 0
    for name in names:
        before, after = previous.get(name, {}), current.get(name, {})
        cells = []
        for figure in FIGURES:
            one, two = before.get(figure), after.get(figure)
            if one is None or two is None:
                missing += 1
                cells.append(f"{'none':>17s}")
                continue
            largest[figure] = max(largest[figure], abs(two - one))
            cells.append(f"{one:8.4f}/{two:8.4f}")
        print(f"{name:18s} " + " ".join(cells))
    print("largest difference " + ", ".join(f"{figure} {value:.4g}" for figure, value in largest.items()))
    if missing:
        print(f"compare: {missing} figures are missing on one side or both", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
