#!/usr/bin/env python3
# ============================================================================
# compare.py    Tempco figures, transient bench against DC sweep
# ============================================================================

import re
import sys
from pathlib import Path

COMMON = (-40, -15, 10, 35, 60, 85)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogError(ValueError):
    pass


# ---------------------------------------------------------------- logs
def printed(text, name):
    """The last value printed as 'name = value'."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if not values:
        raise LogError(f"no {name} in the log")
    return float(values[-1])


def read_previous(text):
    """Figures of the transient bench: code, tc_ppm and VREF at its six points.

    A point is read at every 1 us until it holds, so the last reading of
    each temperature is the one the bench took. The measure line before it
    carries seven digits where the echo carries six.
    """
    vref, level = {}, None
    for line in text.split("\n"):
        measure = re.match(rf"^vref_point\s*=\s*({NUMBER})\s", line)
        if measure:
            level = float(measure[1])
            continue
        point = re.match(rf"^point ({NUMBER}) C at \S+ s: ", line)
        if point:
            if level is None:
                raise LogError(f"no vref_point measure before '{line.strip()}'")
            vref[round(float(point[1]))] = level
            level = None
    missing = [celsius for celsius in COMMON if celsius not in vref]
    if missing:
        raise LogError(f"no VREF at {', '.join(str(celsius) for celsius in missing)} C")
    return {
        "trim_code": round(printed(text, "trim_code")),
        "tc_ppm":    printed(text, "tc_ppm"),
        "vref":      {celsius: vref[celsius] for celsius in COMMON},
    }


def read_current(text):
    """Figures of the DC-sweep bench: code, both tc_ppm and VREF on its 5 C grid."""
    header = re.search(r"(?m)^Index\s+grid_celsius\s+grid_vref\s+grid_vbe\s*$", text)
    if not header:
        raise LogError("no VREF table in the log")
    vref = {}
    for line in text[header.end():].split("\n"):
        if line.startswith("-") or not line.strip():
            continue
        row = re.match(rf"^\d+\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$", line)
        if not row:
            break
        vref[round(float(row[1]))] = float(row[2])
    grid = list(range(-40, 90, 5))
    if sorted(vref) != grid:
        raise LogError(f"the VREF table holds {len(vref)} of the {len(grid)} points from -40 to 85 C")
    return {
        "trim_code":        round(printed(text, "trim_code")),
        "tc_ppm":           printed(text, "tc_ppm"),
        "tc_ppm_six_point": printed(text, "tc_ppm_six_point"),
        "vref":             {celsius: vref[celsius] for celsius in COMMON},
    }


def box(values):
    """Box-method coefficient in ppm/C over 125 C."""
    top, bottom = max(values), min(values)
    return 1e6 * (top - bottom) / (0.5 * (top + bottom)) / 125


# ---------------------------------------------------------------- table
def compare(name, previous, current):
    differences = [1e6 * (current["vref"][celsius] - previous["vref"][celsius]) for celsius in COMMON]
    return {
        "name":        name,
        "codes":       (previous["trim_code"], current["trim_code"]),
        "differences": differences,
        "tc":          (previous["tc_ppm"], box(list(previous["vref"].values())),
                        current["tc_ppm_six_point"], current["tc_ppm"]),
    }


def report(pairs):
    """Text tables of every pair, and the names without a comparison.

    A run whose other side gave no figures still has its own VREF listed.
    """
    temperatures = " ".join(f"{celsius:>8}" for celsius in COMMON)
    differences = [
        "code: trim code of the transient bench / of the DC sweep",
        "dVREF: DC sweep minus transient bench at each temperature (C), uV",
        "tc: transient bench as printed (six-digit VREF), transient bench from",
        "    seven-digit VREF, DC sweep at the six points, DC sweep on the 1 C",
        "    grid (the judged figure), ppm/C",
        "",
        f"{'run':<14} {'code':>7}  {temperatures}  {'tc':>8} {'tc_7':>8} {'tc_six':>8} {'tc_grid':>8}",
    ]
    values = [
        "VREF in mV at each temperature (C), transient bench then DC sweep",
        "",
        f"{'run':<14} {'bench':<9} {temperatures}  {'code':>4} {'tc':>8}",
    ]
    failed = []
    for name, previous_text, current_text in pairs:
        sides, errors = [], []
        for bench, reader, text in (("transient", read_previous, previous_text),
                                    ("DC sweep", read_current, current_text)):
            try:
                sides.append((bench, reader(text)))
            except LogError as error:
                errors.append(f"{bench}: {error}")
        for index, (bench, figures) in enumerate(sides):
            label = name if index == 0 else ""
            values.append(f"{label:<14} {bench:<9} "
                          + " ".join(f"{1e3 * figures['vref'][celsius]:8.4f}" for celsius in COMMON)
                          + f"  {figures['trim_code']:>4} {figures['tc_ppm']:8.3f}")
        if errors:
            failed.append(name)
            differences.append(f"{name:<14} no comparison: {'; '.join(errors)}")
            if not sides:
                values.append(f"{name:<14} no figures")
            continue
        row = compare(name, sides[0][1], sides[1][1])
        codes = f"{row['codes'][0]}/{row['codes'][1]}"
        differences.append(f"{name:<14} {codes:>7}  " + " ".join(f"{value:8.1f}" for value in row["differences"])
                           + "  " + " ".join(f"{value:8.3f}" for value in row["tc"]))
    return "\n".join(differences) + "\n\n" + "\n".join(values) + "\n", failed


def main(argv):
    words = argv[1:]
    if not words or len(words) % 3:
        print("usage: compare.py NAME PREVIOUS_LOG CURRENT_LOG [NAME PREVIOUS_LOG CURRENT_LOG ...]", file=sys.stderr)
        return 2
    pairs = []
    for name, *paths in zip(words[0::3], words[1::3], words[2::3]):
        texts = [Path(path).read_text(errors="replace") if Path(path).is_file() else "" for path in paths]
        pairs.append((name, *texts))
    text, failed = report(pairs)
    sys.stdout.write(text)
    if failed:
        print(f"runs without a comparison: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
