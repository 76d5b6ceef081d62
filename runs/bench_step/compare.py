#!/usr/bin/env python3
# ============================================================================
# compare.py    Figures of two sets of bench runs, run by run
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# Figures compared for each bench, as the rows of the specification read them
FIGURES = {
    "powerup": ("trim_code", "vref_mv", "offset_after_mv", "ready_us", "ready_error_mv", "idd_ua"),
    "tempco": ("trim_code", "tc_ppm"),
    "startup": ("start_us", "inject_na"),
    "startup_slow": ("start_slow_us",),
    "loop": ("pm_deg",),
    "psrr": ("psrr_dc_db", "psrr_1mhz_db"),
    "noise": ("noise_uv",),
    "mirror": ("gds_diff_ns", "vsd_margin_a_mv"),
}
LOGS = ("run.log", "command.log")
LINE = re.compile(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class RecordError(ValueError):
    pass


def printed(text):
    """{name: value} of the 'name = number' lines of a run's log."""
    return {name: float(value) for name, value in LINE.findall(text)}


def from_folders(folders):
    """{(bench, run): {figure: value}} of every run under signoff spec folders."""
    found = {}
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise RecordError(f"{folder} is not a folder")
        for bench, names in FIGURES.items():
            for run in sorted(path for path in (folder / bench).glob("*") if path.is_dir()):
                logs = [run / name for name in LOGS if (run / name).exists()]
                values = printed(logs[0].read_text(errors="replace")) if logs else {}
                found[bench, run.name] = {name: values.get(name) for name in names}
    return found


def from_powerup_record(path):
    """{("powerup", run): {figure: value}} from the current column of runs/powerup_step/result.txt."""
    text = Path(path).read_text()
    header = re.search(r"(?m)^run\s+(.*)$", text)
    if not header:
        raise RecordError(f"{path} has no table header")
    columns = header.group(1).split()
    found = {}
    for line in text[header.end():].strip("\n").splitlines():
        if not line.strip() or line.startswith("largest") or line.startswith("#"):
            break
        name, *cells = line.split(None, 1)[0], line.split(None, 1)[1]
        pairs = re.findall(r"([-0-9.]+)\s*/\s*([-0-9.]+)", cells[0])
        if len(pairs) != len(columns):
            raise RecordError(f"{path}: the row {name} has {len(pairs)} cells for {len(columns)} columns")
        values = {column: float(after) for column, (_, after) in zip(columns, pairs)}
        found["powerup", name] = {figure: values.get(figure) for figure in FIGURES["powerup"]}
    if not found:
        raise RecordError(f"{path} holds no powerup row")
    return found


def key(item):
    bench, run = item
    return list(FIGURES).index(bench), [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", run)]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--previous", nargs="+", required=True)
    parser.add_argument("--powerup-record")
    parser.add_argument("--current", nargs="+", required=True)
    arguments = parser.parse_args(argv[1:])
    try:
        previous = from_folders(arguments.previous)
        if arguments.powerup_record:
            record = from_powerup_record(arguments.powerup_record)
            previous.update({item: values for item, values in record.items() if item not in previous})
        current = from_folders(arguments.current)
    except RecordError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if not previous or not current:
        print("compare: one side holds no run", file=sys.stderr)
        return 1

    missing = 0
    largest = {}
    print(f"{'bench':13s} {'run':14s} {'figure':16s} {'previous':>12s} {'current':>12s} {'difference':>11s}")
    for item in sorted(set(previous) | set(current), key=key):
        bench, run = item
        for figure in FIGURES[bench]:
            one = previous.get(item, {}).get(figure)
            two = current.get(item, {}).get(figure)
            if one is None or two is None:
                missing += 1
                cells = f"{'none' if one is None else f'{one:.5g}':>12s} {'none' if two is None else f'{two:.5g}':>12s} {'':>11s}"
            else:
                difference = two - one
                largest[bench, figure] = max(largest.get((bench, figure), 0.0), abs(difference))
                cells = f"{one:12.5g} {two:12.5g} {difference:11.3g}"
            print(f"{bench:13s} {run:14s} {figure:16s} {cells}")
    print()
    print("largest difference of each figure")
    for (bench, figure), value in largest.items():
        print(f"  {bench:13s} {figure:16s} {value:.4g}")
    if missing:
        print(f"compare: {missing} figures are missing on one side or both", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
