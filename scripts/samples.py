#!/usr/bin/env python3
# ============================================================================
# samples.py    Offset before and after calibration, a sample a line
# ============================================================================

import re
import statistics
import sys
from pathlib import Path

FIGURES = ("offset_before_mv", "offset_after_mv", "trim_code", "vref_mv")


def figures(log, names=FIGURES):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log.read_text(errors="replace")):
        if name in names:
            found[name] = value
    return found


def main(argv):
    summary = "--sigma" in argv[1:]
    argv = [arg for arg in argv if arg != "--sigma"]
    if len(argv) != 2:
        print("usage: samples.py [--sigma] RUN_FOLDER", file=sys.stderr)
        return 2
    logs = sorted(Path(argv[1]).glob("*sample*/run.log"), key=lambda path: int(re.findall(r"\d+", path.parent.name)[-1]))
    if not logs:
        print(f"samples: no sample runs under {argv[1]}", file=sys.stderr)
        return 1
    print(f"{'run':28s} " + " ".join(f"{name:>17s}" for name in FIGURES))
    rows = [figures(log) for log in logs]
    missing = 0
    for log, found in zip(logs, rows):
        missing += len(found) < len(FIGURES)
        print(f"{log.parent.name:28s} " + " ".join(f"{found.get(name, 'none'):>17s}" for name in FIGURES))
    if missing:
        print(f"samples: {missing} runs printed no value for some figure", file=sys.stderr)
    if summary:
        vref = [float(row["vref_mv"]) for row in rows if "vref_mv" in row]
        after = [float(row["offset_after_mv"]) for row in rows if "offset_after_mv" in row]
        if len(vref) > 1:
            print(f"vref mean {statistics.mean(vref):.3f} mV, sigma {statistics.stdev(vref):.3f} mV"
                  f" over {len(vref)} samples")
        if after:
            print(f"offset after calibration at most {max(after):.4f} mV over {len(after)} samples")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
