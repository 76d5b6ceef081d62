#!/usr/bin/env python3
# ============================================================================
# tempco_samples.py    Tempco figures of every mismatch sample
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

TEMPERATURES = (-40, -15, 10, 35, 60, 85)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunLogError(ValueError):
    pass


# ---------------------------------------------------------------- one run
def read_run(log):
    """Figures of one tempco run, or the reason it has none.

    A run that printed no tc_ppm, or a tc_ppm that is not a number, is a
    stopped run. Its code and points are still returned where it printed
    them.
    """
    run = {"code": None, "tc_ppm": None, "vref": {}, "offset": {}, "stopped": None}
    log = Path(log)
    if not log.is_file():
        run["stopped"] = "no log"
        return run
    text = log.read_text(errors="replace")

    for line in text.splitlines():
        match = re.match(rf"^point ({NUMBER}) C at \S+ s: ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", line)
        if match:
            run["vref"][round(float(match.group(1)))] = float(match.group(4))
            continue
        match = re.match(rf"^B - A at ({NUMBER}) C: ({NUMBER}) V\s*$", line)
        if match:
            run["offset"][round(float(match.group(1)))] = float(match.group(2))

    figures = dict(re.findall(r"(?m)^(trim_code|tc_ppm)\s*=\s*(\S+)\s*$", text))
    for name, key in (("trim_code", "code"), ("tc_ppm", "tc_ppm")):
        if name in figures:
            try:
                run[key] = float(figures[name])
            except ValueError:
                run["stopped"] = f"{name} unreadable: {figures[name]}"
    if run["tc_ppm"] is None and run["stopped"] is None:
        error = re.search(r"(?im)^.*error.*$", text)
        run["stopped"] = error.group(0).strip() if error else "no tc_ppm printed"
    if run["stopped"]:
        run["tc_ppm"] = None
    return run


def sample_number(name):
    match = re.search(r"_sample_(\d+)$", name)
    return int(match.group(1)) if match else 0


def read_folder(folder, corner):
    """Names of the corner's run folders under a signoff tempco folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunLogError(f"{folder} is not a folder")
    names = [path.name for path in folder.iterdir()
             if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_sample_"))]
    if not names:
        raise RunLogError(f"no {corner} runs under {folder}")
    return names


def worst(runs):
    """Name and tc_ppm of the largest figure, over runs that gave one."""
    best = None
    for name, run in runs:
        if run["tc_ppm"] is not None and (best is None or run["tc_ppm"] > best[1]):
            best = (name, run["tc_ppm"])
    return best


# ---------------------------------------------------------------- record
def table(runs):
    lines = []
    header = f"{'run':20s} {'code':>4s} {'tc_ppm':>8s} {'vref_min_mv':>11s} {'vref_max_mv':>11s} {'offset_m40_mv':>13s} {'offset_drift_uv':>15s}  status"
    lines.append(header)
    for name, run in runs:
        vref = list(run["vref"].values())
        offset = run["offset"]
        drift = (offset[85] - offset[-40]) * 1e6 if 85 in offset and -40 in offset else None
        cells = [
            f"{run['code']:4.0f}" if run["code"] is not None else f"{'-':>4s}",
            f"{run['tc_ppm']:8.2f}" if run["tc_ppm"] is not None else f"{'-':>8s}",
            f"{min(vref) * 1e3:11.3f}" if vref and run["tc_ppm"] is not None else f"{'-':>11s}",
            f"{max(vref) * 1e3:11.3f}" if vref and run["tc_ppm"] is not None else f"{'-':>11s}",
            f"{offset[-40] * 1e3:13.3f}" if -40 in offset else f"{'-':>13s}",
            f"{drift:15.1f}" if drift is not None else f"{'-':>15s}",
        ]
        status = "stopped: " + run["stopped"] if run["stopped"] else "ok"
        lines.append(f"{name:20s} " + " ".join(cells) + f"  {status}")
    return lines


def points(runs):
    lines = [f"{'run':20s} " + " ".join(f"{t:>9d}" for t in TEMPERATURES) + "   (VREF in mV, then B - A in mV)"]
    for name, run in runs:
        vref = " ".join(f"{run['vref'][t] * 1e3:9.3f}" if t in run["vref"] else f"{'-':>9s}" for t in TEMPERATURES)
        offset = " ".join(f"{run['offset'][t] * 1e3:9.4f}" if t in run["offset"] else f"{'-':>9s}" for t in TEMPERATURES)
        lines.append(f"{name:20s} {vref}")
        lines.append(f"{'':20s} {offset}")
    return lines


def record(folder, corner, samples, budget, limit):
    """Record lines and whether the corner failed.

    Samples 1 to the expected count are always listed, so one that never
    ran or stopped appears as stopped instead of dropping out.
    """
    found = set(read_folder(folder, corner))
    names = [corner] + [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
    names += sorted((name for name in found if name not in names), key=sample_number)
    runs = [(name, read_run(Path(folder) / name / "run.log")) for name in names]
    if corner not in found:
        runs[0][1]["stopped"] = "not run"
    for name, run in runs:
        if name not in found and run["stopped"] == "no log":
            run["stopped"] = "not run"

    sampled = [(name, run) for name, run in runs if name != corner]
    lines = ["## Runs"] + table(runs) + [""]
    lines += ["## Points"] + points(runs) + [""]
    lines.append("## Summary")
    high = worst(sampled)
    stopped = [name for name, run in sampled if run["tc_ppm"] is None]
    given = len(sampled) - len(stopped)
    if high:
        lines.append(f"worst sample: {high[0]}, {high[1]:.2f} ppm/C, over {given} of {len(sampled)} samples")
    else:
        lines.append(f"worst sample: none, no sample of {len(sampled)} gave a figure")
    for bound, label in ((budget, "budget"), (limit, "limit")):
        over = [f"{name} {run['tc_ppm']:.2f}" for name, run in sampled if run["tc_ppm"] is not None and run["tc_ppm"] > bound]
        lines.append(f"above {bound:g} ppm/C ({label}): " + (", ".join(over) if over else "none"))
    lines.append("stopped: " + (", ".join(stopped) if stopped else "none"))
    failed = bool(stopped) or high is None or high[1] > limit
    return lines, failed


# ---------------------------------------------------------------- main
def main(argv):
    parser = argparse.ArgumentParser(description="Tempco figures of every mismatch sample at one corner")
    parser.add_argument("folder", help="signoff output folder of the tempco bench, spec/tempco")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--budget", type=float, default=48.0)
    parser.add_argument("--limit", type=float, default=60.0)
    args = parser.parse_args(argv[1:])
    try:
        lines, failed = record(args.folder, args.corner, args.samples, args.budget, args.limit)
    except RunLogError as error:
        print(f"tempco_samples: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
