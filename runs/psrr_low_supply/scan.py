# ============================================================================
# scan.py    Core mirror width against rejection, margin and noise
# ============================================================================
# Run from the project root after make build and make layout
# (make psrr-scan). signoff sim writes the corner headers and the netlist
# of the committed circuit; each width then replaces the four core mirror
# legs, the start-up's level-stop replica (a quarter of a leg) and its
# leg-current copy, whose width keeps 0.13 of a leg's current at tt.
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
OUT = ROOT / "build" / "psrr_scan"
HERE = ROOT / "runs" / "psrr_low_supply"
JOBS = int(os.environ.get("JOBS", "6"))

# leg width (um): width of the 10 um long leg-current copy (um)
COPY_WIDTH = {30: 1.0, 36: 1.1, 40: 1.16, 45: 1.2, 60: 1.3}

# bench, signoff's run folder of the corner
CASES = [
    ("psrr", "ff_hot_vdd_1.08"),
    ("psrr", "tt_vdd_1.08"),
    ("psrr", "ss_cold"),
    ("psrr", "tt"),
    ("psrr", "ff_hot"),
    ("loop", "tt"),
    ("loop", "ss_cold"),
    ("loop", "ff_hot"),
    ("noise", "tt"),
    ("noise", "ss_cold"),
    ("noise", "ff_hot"),
]

LEG = re.compile(r"^(xm(?:a|b|ref|bias) \S+ VG VDD VDD sg13_lv_pmos) w=\S+ l=30u$", re.M)
REPLICA = re.compile(r"^(xmrp LV VG RS VDD sg13_lv_pmos) w=\S+ l=30u$", re.M)
COPY = re.compile(r"^(xmrf RF VG VDD VDD sg13_lv_pmos) w=\S+ l=10u$", re.M)


def netlist(text, width):
    text, legs = LEG.subn(rf"\1 w={width}u l=30u", text)
    text, replicas = REPLICA.subn(rf"\1 w={width / 4:g}u l=30u", text)
    text, copies = COPY.subn(rf"\1 w={COPY_WIDTH[width]:g}u l=10u", text)
    if (legs, replicas, copies) != (4, 1, 1):
        raise SystemExit(f"scan.py: the netlist did not match ({legs} legs, {replicas} replicas, {copies} copies)")
    return text


def run(width, bench, corner):
    base = OUT / "base" / "spec" / "psrr" / corner
    folder = OUT / f"w{width}" / f"{bench}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((OUT / "base" / "spice" / ".spiceinit").read_text())
    (folder / "cells.spice").write_text(netlist((base / "cells.spice").read_text(), width))
    header = (base / "header.spice").read_text()
    (folder / "header.spice").write_text(header)
    env = dict(os.environ,
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=corner,
               SIGNOFF_VDD=re.search(r"^\.param vdd=(\S+)", header, re.M).group(1),
               SIGNOFF_TEMP=re.search(r"^\.temp (\S+)", header, re.M).group(1))
    done = subprocess.run([sys.executable, "benches/newton_op.py", f"benches/{bench}.sp"],
                          capture_output=True, text=True, env=env)
    text = done.stdout + done.stderr
    if done.returncode == 0 and bench == "loop":
        margin = subprocess.run([sys.executable, "benches/phase_margin.py", str(folder / "tian.txt")],
                                capture_output=True, text=True)
        text += margin.stdout + margin.stderr
        done = margin
    figures = dict(re.findall(r"^(\w+) = (\S+)", text, re.M))
    name = {"psrr": "psrr_dc_db", "loop": "pm_deg", "noise": "noise_uv"}[bench]
    if done.returncode != 0 or name not in figures:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        return f"{width:>5} {bench:<6} {corner:<16} failed: {last}"
    return f"{width:>5} {bench:<6} {corner:<16} {name} = {float(figures[name]):.2f}"


def main():
    subprocess.run(["signoff", "sim", "signoff/aldref.toml", "psrr", "--corner", "tt,ss_cold,ff_hot",
                    "--samples", "0", "-j", "3", "--out", str(OUT / "base")],
                   check=False, stdout=subprocess.DEVNULL)
    jobs = [(width, bench, corner) for width in COPY_WIDTH for bench, corner in CASES]
    with ThreadPoolExecutor(JOBS) as pool:
        lines = list(pool.map(lambda job: run(*job), jobs))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "--", "circuits", "benches", "signoff", "layout"]).returncode
    ngspice = re.search(r"ngspice-\d+", subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout)
    signoff = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.splitlines()[0]
    text = "\n".join([
        "# core mirror leg width (um) against psrr_dc, phase margin and noise, extracted aldref_amp, schematic of the other blocks",
        f"# commit {commit}{' with uncommitted changes' if dirty else ''}, {ngspice.group(0) if ngspice else 'ngspice'}, {signoff}, ihp-sg13g2 0.3.0",
        "# command: python3 runs/psrr_low_supply/scan.py (make psrr-scan); written by runs/psrr_low_supply/scan.py",
        "# width bench corner figure",
        *lines, ""])
    (HERE / "scan.txt").write_text(text)
    sys.stdout.write(text)
    return 1 if any("failed" in line for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
