#!/usr/bin/env python3
# ============================================================================
# table.py    Residual offset against forced offset, from run.sh's logs
# ============================================================================
import re
import sys
from pathlib import Path

LIMIT_MV = 0.48
HOLD_LIMIT_PCT = 0.5
FIELDS = ("diff_before", "offset_after_mv", "trim_code", "hold_current_pct", "ready_us")


def main(argv):
    work = Path(argv[1])
    rows = []
    for log in sorted(work.glob("*_*.txt")):
        for line in log.read_text().splitlines():
            match = re.match(r"powerup (\w+) vos=(\S+): (.*)", line)
            if not match:
                continue
            corner, vos, rest = match.groups()
            values = dict(re.findall(r"(\w+)=([^,]+)", rest))
            rows.append((corner, float(vos), values))
    if not rows:
        print("table: no powerup runs found", file=sys.stderr)
        return 1

    print("The table below gives the residual |VA - VB| after calibration for each forced offset.")
    print()
    print(f"{'corner':8s} {'forced_mV':>10s} {'total_mV':>9s} {'after_mV':>9s} {'code':>5s} {'hold_%':>8s} {'ready_us':>9s}")
    worst = {}
    worst_hold = {}
    failed = 0
    for corner, vos, values in sorted(rows, key=lambda row: (row[0], row[1])):
        if any(name not in values for name in FIELDS):
            print(f"{corner:8s} {vos * 1e3:10.3f} {'no figures':>9s}")
            failed += 1
            continue
        after = float(values["offset_after_mv"])
        hold = abs(float(values["hold_current_pct"]))
        worst[corner] = max(worst.get(corner, 0.0), after)
        worst_hold[corner] = max(worst_hold.get(corner, 0.0), hold)
        failed += after > LIMIT_MV or hold > HOLD_LIMIT_PCT
        print(f"{corner:8s} {vos * 1e3:10.3f} {float(values['diff_before']) * 1e3:9.3f} {after:9.3f} "
              f"{values['trim_code']:>5s} {float(values['hold_current_pct']):8.3f} {float(values['ready_us']):9.3f}")
    print()
    for corner, value in sorted(worst.items()):
        print(f"worst residual at {corner}: {value:.3f} mV (budget {LIMIT_MV} mV)")
    for corner, value in sorted(worst_hold.items()):
        print(f"largest held-current change at {corner}: {value:.3f} % (budget {HOLD_LIMIT_PCT} %)")
    print(f"runs above a budget or without figures: {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
