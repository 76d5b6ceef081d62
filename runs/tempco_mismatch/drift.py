#!/usr/bin/env python3
# ============================================================================
# drift.py    Offset drift terms of tempco samples, one change each
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import tempco_samples  # noqa: E402


# ---------------------------------------------------------------- changes
# Each change keeps every instance and its order in the netlist, so the
# sample draws the same normal deviates for every device. A larger device of
# the same W/L keeps its operating point, and its deviates are scaled down
# by the square root of the area.
def hold_code(code):
    def change(deck, cells):
        marker = "let row = vector(54)"
        if marker not in deck:
            raise SystemExit("drift: no end-state block in the deck")
        return deck.replace(marker, f"set found = {code}\n{marker}", 1), cells
    return change


def scale_devices(pattern, old, new):
    def change(deck, cells):
        rule = re.compile(pattern)
        count = 0
        lines = []
        for line in cells.splitlines():
            if rule.search(line) and old in line:
                line = line.replace(old, new)
                count += 1
            lines.append(line)
        if count == 0:
            raise SystemExit(f"drift: no device matches {pattern}")
        return deck, "\n".join(lines) + "\n"
    return change


LOAD = r"^X\d+ (ND ND VDD|N1 ND VDD|VDD ND ND|VDD ND N1) VDD sg13_lv_pmos "
PAIR = r"^X\d+ \S+ (INP|INN) \S+ VSS sg13_lv_nmos "
UNITS = r"^X\d+ (\S+ (xdac_ug|idac) VDD|VDD (xdac_ug|idac) \S+) VDD sg13_lv_pmos "

CHANGES = {
    "same":    lambda deck, cells: (deck, cells),
    "code32":  hold_code(32),
    "load4":   scale_devices(LOAD, "w=2u l=1u", "w=4u l=2u"),
    "load16":  scale_devices(LOAD, "w=2u l=1u", "w=8u l=4u"),
    "pair4":   scale_devices(PAIR, "w=10u l=2u", "w=20u l=4u"),
    "units4":  scale_devices(UNITS, "w=1u l=10u", "w=2u l=20u"),
}


# ---------------------------------------------------------------- runs
def prepare(source, work, sample, names):
    origin = Path(source) / sample
    folder = Path(work) / f"{sample}_{'_'.join(names)}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = (origin / "run.sp").read_text()
    cells = (origin / "cells.spice").read_text()

    # decks older than the B - A line get it
    if "B - A at" not in deck:
        line = 'echo "Q1 VBE at $celsius C: $&vbe V"\n'
        if line not in deck:
            raise SystemExit("drift: no VBE line to place B - A after")
        deck = deck.replace(line, line + 'let input_offset = row[3] - row[2]\n'
                            'echo "B - A at $celsius C: $&input_offset V"\n', 1)

    for name in names:
        deck, cells = CHANGES[name](deck, cells)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    shutil.copy(Path(source).parents[1] / "spice" / ".spiceinit", folder / ".spiceinit")
    return folder


def simulate(folder):
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder


def main(argv):
    parser = argparse.ArgumentParser(description="Reruns tempco samples with one change each")
    parser.add_argument("source", help="signoff tempco folder of the samples, spec/tempco")
    parser.add_argument("work", help="folder for the reruns")
    parser.add_argument("--change", action="append", required=True,
                        help="comma-separated changes of one rerun: " + ", ".join(CHANGES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("samples", nargs="+")
    args = parser.parse_args(argv[1:])

    folders = []
    for sample in args.samples:
        for change in args.change:
            names = change.split(",")
            unknown = [name for name in names if name not in CHANGES]
            if unknown:
                parser.error(f"unknown change {unknown[0]}")
            folders.append(prepare(args.source, args.work, sample, names))
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(simulate, folders))

    print(f"{'run':36s} {'code':>4s} {'tc_ppm':>7s} {'vref_m40':>9s} {'vref_85':>9s} {'ba_m40_mv':>9s} {'ba_85_mv':>9s}")
    for folder in [Path(args.source) / sample for sample in args.samples] + folders:
        run = tempco_samples.read_run(folder / "run.log")
        cells = [run["code"], run["tc_ppm"], run["vref"].get(-40), run["vref"].get(85),
                 run["offset"].get(-40), run["offset"].get(85)]
        scale = [1, 1, 1e3, 1e3, 1e3, 1e3]
        text = [f"{value * factor:9.4f}" if value is not None else f"{'-':>9s}" for value, factor in zip(cells, scale)]
        print(f"{folder.name:36s} " + " ".join(text) + (f"  stopped: {run['stopped']}" if run["stopped"] else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
