#!/usr/bin/env python3
# ============================================================================
# ready.py    Residual offset and READY error of forced-offset runs
# ============================================================================
import re
import sys
from pathlib import Path

RESIDUAL_BUDGET_MV = 0.48
READY_MARGIN_MV = 0.8
READY_LIMIT_MV = 1.0
FIELDS = ("diff_before", "offset_after_mv", "trim_code", "ready_error_mv", "ready_us", "vg_step_mv")


def main(argv):
    rows = []
    for log in argv[1:]:
        for line in Path(log).read_text().splitlines():
            match = re.match(r"powerup (\w+) vos=(\S+): (.*)", line)
            if match:
                corner, vos, rest = match.groups()
                rows.append((corner, float(vos), dict(re.findall(r"(\w+)=([^,]+)", rest))))
    if not rows:
        print("ready: no powerup runs found", file=sys.stderr)
        return 1

    print("The table below gives the residual |VA - VB| and the READY error for each forced offset.")
    print()
    print(f"{'corner':13s} {'forced_mV':>9s} {'total_mV':>9s} {'after_mV':>9s} {'code':>5s} "
          f"{'vg_step_mV':>8s} {'ready_err_mV':>12s} {'ready_us':>9s}")
    failed = 0
    worst = 0.0
    for corner, vos, values in sorted(rows, key=lambda row: (row[0], row[1])):
        if any(name not in values for name in FIELDS):
            print(f"{corner:13s} {vos * 1e3:9.3f} {'no figures':>9s}")
            failed += 1
            continue
        error = float(values["ready_error_mv"])
        after = float(values["offset_after_mv"])
        worst = max(worst, error)
        failed += after > RESIDUAL_BUDGET_MV or error > READY_MARGIN_MV
        print(f"{corner:13s} {vos * 1e3:9.3f} {float(values['diff_before']) * 1e3:9.3f} {after:9.3f} "
              f"{values['trim_code']:>5s} {float(values['vg_step_mv']):8.2f} {error:12.4f} "
              f"{float(values['ready_us']):9.3f}")
    print()
    print(f"largest READY error: {worst:.4f} mV (action level {READY_MARGIN_MV} mV, limit {READY_LIMIT_MV} mV)")
    print(f"runs above {RESIDUAL_BUDGET_MV} mV of residual or {READY_MARGIN_MV} mV of READY error, "
          f"or without figures: {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
