#!/usr/bin/env python3
# ============================================================================
# phase_margin.py    Phase margin from a loop-gain record
# ============================================================================

import math
import sys

import numpy as np


class LoopGainError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def read_tian(path):
    """Frequency and complex loop gain from a two-run injection record.

    Each row holds f, then v(x) of the voltage run and the current into the
    load side of the current run, each as real and imaginary part (ngspice
    wrdata with wr_singlescale). The loop gain follows from Tian's method
    as T = -(vx + ix)/(vx + ix + 1).
    """
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise LoopGainError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
            if len(values) != 5:
                raise LoopGainError(f"{path}:{number}: {len(values)} columns, expected f, vx and ix as real and imaginary parts")
            rows.append(values)
    if not rows:
        raise LoopGainError(f"{path}: no rows")
    table = np.array(rows)
    return table[:, 0], tian_loop_gain(table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4])


def tian_loop_gain(vx, ix):
    total = np.asarray(vx) + np.asarray(ix)
    if np.any(total + 1 == 0):
        raise LoopGainError("the injection record gives an infinite loop gain")
    return -total / (total + 1)


# ---------------------------------------------------------------- margin
def crossings(frequency, gain):
    """Each frequency where |T| passes through one, with the phase there in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise LoopGainError("a loop-gain record needs three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopGainError("the loop-gain record holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise LoopGainError("the loop gain is exactly zero at some frequency")

    # Unwrap from the lowest frequency, which must sit near zero phase.
    # A loop that starts near 180 deg is positive feedback or has its
    # injection reversed, and reading a margin from it would mislead.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise LoopGainError(f"the loop gain starts at {phase[0]:.1f} deg, not near 0 deg: the feedback sign is wrong")
    magnitude = np.log10(np.abs(gain))
    if magnitude[0] <= 0:
        raise LoopGainError("the loop gain is below one at the lowest frequency")

    found = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        low, high = magnitude[index], magnitude[index + 1]
        share = low / (low - high)
        log_frequency = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        found.append((10 ** log_frequency, phase[index] + share * (phase[index + 1] - phase[index])))
    if not found:
        raise LoopGainError("the loop gain never falls to one inside the record")
    return found


def phase_margin(frequency, gain):
    """The least margin over every unity-gain crossing, and its frequency."""
    margins = []
    for crossing, phase in crossings(frequency, gain):
        # A causal loop lags at crossover. A lead there means the phase was
        # taken with the wrong sign, so the record is refused.
        if phase > 0:
            raise LoopGainError(f"the phase leads by {phase:.1f} deg at {crossing:.4g} Hz: the phase sign is swapped")
        margins.append((180 + phase, crossing))
    return min(margins)


# ---------------------------------------------------------------- main
def main(argv):
    if len(argv) != 2:
        print("usage: phase_margin.py INJECTION_RECORD", file=sys.stderr)
        return 2
    try:
        margin, crossing = phase_margin(*read_tian(argv[1]))
    except (OSError, LoopGainError) as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.3f}")
    print(f"crossover_khz = {crossing / 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
