#!/usr/bin/env python3
# ============================================================================
# quarters.py    Forced offsets a quarter step from code thresholds
# ============================================================================
import re
import sys
from pathlib import Path

STEPS = 63


def half_step(log, vos):
    """Half a code step in V, as the correction that the found code applied."""
    for line in Path(log).read_text().splitlines():
        match = re.match(r"powerup \w+ vos=(\S+): (.*)", line)
        if not match or abs(float(match.group(1)) - vos) > 1e-9:
            continue
        values = dict(re.findall(r"(\w+)=([^,]+)", match.group(2)))
        if not all(name in values for name in ("diff_before", "diff_after", "trim_code")):
            return None
        correction = float(values["diff_before"]) - float(values["diff_after"])
        return correction / (STEPS - 2 * int(values["trim_code"]))
    return None


def main(argv):
    log, own = argv[1], float(argv[2])
    high, low = half_step(log, 0.006), half_step(log, -0.006)
    if high is None or low is None:
        return 1

    # each side of zero uses the step measured on that side
    forced = []
    for threshold in (int(text) for text in argv[3:]):
        half = high if threshold > 0 else low if threshold < 0 else (high + low) / 2
        for fraction in (0.25, 0.75):
            forced.append((threshold + fraction) * 2 * half - own)
    print(",".join(f"{value:.7f}" for value in forced))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
