#!/usr/bin/env python3
# ============================================================================
# threshold.py    Forced offset at which the first decision flips
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURES = ("vos_mv", "diff_before_mv", "x_nd_mv", "release_mv", "strobe_mv", "keep")


def run(template, folder, vos_mv, userinit):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice", ".spiceinit"):
        if (template / name).exists():
            shutil.copy(template / name, folder / name)
    deck = (template / "run.sp").read_text()
    deck, count = re.subn(r"(?m)^\.param\s+vos\s*=.*$", f".param vos = {vos_mv * 1e-3:.9g}", deck)
    if count == 0:
        raise SystemExit(f"threshold: no vos parameter in {template / 'run.sp'}")
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ)
    if not (folder / ".spiceinit").exists():
        environment["SPICE_USERINIT_DIR"] = str(userinit)
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=environment, check=False)
    return figures(folder / "run.log")


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    if any(name not in values for name in FIGURES):
        raise SystemExit(f"threshold: figures missing in {log}")
    return values


def main(argv):
    template, reach, steps, out = Path(argv[1]).resolve(), float(argv[2]), int(argv[3]), Path(argv[4]).resolve()
    userinit = template.parents[2] / "spice"

    # The template's own run at 0 mV is one end. The other end lies on the
    # side that should turn its decision over.
    rows = [figures(template / "run.log")]
    if rows[0]["vos_mv"] != 0:
        raise SystemExit("threshold: the template did not run at 0 mV")
    far = -reach if rows[0]["keep"] == 0 else reach
    rows.append(run(template, out / f"vos_{far:+.4f}", far, userinit))
    low, high = sorted((0.0, far))
    keep_low = rows[0]["keep"] if low == 0.0 else rows[1]["keep"]
    if rows[0]["keep"] == rows[1]["keep"]:
        print(f"no flip between {low} and {high} mV")
        steps = 0

    for _ in range(steps):
        middle = (low + high) / 2
        values = run(template, out / f"vos_{middle:+.4f}", middle, userinit)
        rows.append(values)
        if values["keep"] == keep_low:
            low = middle
        else:
            high = middle

    print(f"{'vos_mv':>9} {'before_mv':>10} {'x_nd_mv':>8} {'release_mv':>10} {'strobe_mv':>10} {'keep':>4}")
    for values in sorted(rows, key=lambda row: row["vos_mv"]):
        print(f"{values['vos_mv']:9.4f} {values['diff_before_mv']:10.4f} {values['x_nd_mv']:8.3f} "
              f"{values['release_mv']:10.4f} {values['strobe_mv']:10.3f} {int(values['keep']):4d}")
    print(f"flip between {low:.4f} and {high:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
