#!/usr/bin/env python3
# ============================================================================
# hbt_draw.py    VBE spread of npn13G2 instances over mismatch seeds
# ============================================================================

import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

SAMPLES = 30
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
CASES = {
    "one Nx=1 at 10 nA": ("i1 0 b 10n", ["xq b b 0 0 npn13G2 Nx=1 selft=0"]),
    "eight Nx=1 in parallel at 80 nA": ("i1 0 b 80n", [f"xq{n} b b 0 0 npn13G2 Nx=1 selft=0" for n in range(8)]),
    "one Nx=8 at 80 nA": ("i1 0 b 80n", ["xq b b 0 0 npn13G2 Nx=8 selft=0"]),
}


def vbe(folder, seed, source, devices):
    deck = folder / f"seed{seed}.sp"
    deck.write_text("\n".join([
        "* npn13G2 area draw",
        f".lib {KIT}/models/cornerHBT.lib hbt_typ_mismatch",
        f".option seed={seed}",
        ".temp 27",
        source, *devices,
        ".control", "op", "print v(b)", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=True)
    return float(re.search(r"^v\(b\) = (\S+)", done.stdout, re.M)[1])


def main():
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        for label, (source, devices) in CASES.items():
            values = [vbe(folder, seed, source, devices) for seed in range(1, SAMPLES + 1)]
            print(f"{label:34s} VBE {statistics.fmean(values) * 1e3:7.2f} mV, "
                  f"sigma {statistics.stdev(values) * 1e3:.2f} mV over {SAMPLES} seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
