# ============================================================================
# latch.py    Trial codes, N1 - ND and decisions of one powerup run
# ============================================================================
import sys

import numpy as np

NAMES = "n1 nd inp a strobe comp search t0 t1 t2 t3 t4 t5 b rst1".split()

data = np.loadtxt(sys.argv[1])
time = data[:, 0]
wave = {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}
half = wave["strobe"].max() / 2


def at(name, moment):
    return np.interp(moment, time, wave[name])


def code(moment):
    return sum(int(at(f"t{bit}", moment) > half) << bit for bit in range(6))


# ---------------------------------------------------------------- trials
high = wave["strobe"] > half
strobes = time[1:][~high[:-1] & high[1:]]
reset = wave["rst1"] > half
releases = time[1:][reset[:-1] & ~reset[1:]]
print(f"## {sys.argv[2]}")
print(f"{'strobe_us':>10} {'dac_code':>8} {'half':>4} {'release_mv':>10} {'n1_nd_mv':>9} {'inp_a_uv':>9} {'comp':>4} {'agrees':>6}")
for strobe in strobes:
    before = strobe - 2e-9
    release = releases[releases < strobe][-1]
    step = 1e3 * ((at("n1", release + 5e-9) - at("nd", release + 5e-9)) - (at("n1", release - 10e-9) - at("nd", release - 10e-9)))
    difference = 1e3 * (at("n1", before) - at("nd", before))
    decision = int(at("comp", strobe + 400e-9) > half)
    agrees = "yes" if decision == int(difference > 0) else "no"
    print(f"{strobe * 1e6:10.3f} {code(before):8d} {int(at('search', before) > half):4d} {step:10.3f} "
          f"{difference:9.3f} {1e6 * (at('inp', before) - at('a', before)):9.1f} {decision:4d} {agrees:>6}")

# ---------------------------------------------------------------- result
settled = time > 45e-6
offset = 1e3 * np.mean(wave["a"][settled] - wave["b"][settled])
print(f"final code {code(time[-1])}, A - B after calibration {offset:.3f} mV")
print()
