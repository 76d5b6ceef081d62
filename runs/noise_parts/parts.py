#!/usr/bin/env python3
# ============================================================================
# parts.py    Five largest noise contributors from a noise2 listing
# ============================================================================
import re
import sys
from collections import defaultdict

TOP = 5


def drawn_names(netlist, schematic):
    """Extracted aldref_amp device -> schematic device with the same terminals."""
    def key(nets, model):
        drain, gate, source = (net.upper() for net in nets)
        return frozenset((drain, source)), gate, model

    owners = defaultdict(set)
    for line in open(schematic):
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5].startswith("sg13_"):
            owners[key(fields[1:4], fields[5])].add(fields[0].lower())

    names = {}
    for line in open(netlist):
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5].startswith("sg13_"):
            found = owners.get(key(fields[1:4], fields[5]), set())
            if len(found) == 1:
                names[f"n.xtop.xamp.{fields[0].lower()}.n{fields[5]}"] = "xamp." + next(iter(found))
    return names


def main(argv):
    if len(argv) not in (2, 4):
        print("usage: parts.py NOISE_PARTS_FILE [EXTRACTED_NETLIST SCHEMATIC]", file=sys.stderr)
        return 2
    drawn = drawn_names(argv[2], argv[3]) if len(argv) == 4 else {}
    text = open(argv[1]).read()
    total = re.search(r"(?m)^onoise_total = (\S+)$", text)
    values = [(name, float(value)) for name, value in re.findall(r"(?m)^onoise_total_(\S+) = (\S+)$", text)]
    if not total or not values:
        print(f"parts: no integrated noise in {argv[1]}", file=sys.stderr)
        return 1
    total_power = float(total.group(1)) ** 2
    names = {name for name, _ in values}

    # Only the per-generator entries (DEVICE_KIND) add up to the total; the
    # device-level entries of the OSDI devices do not, so they are not used.
    power = defaultdict(float)
    kinds = defaultdict(lambda: defaultdict(float))
    for name, value in values:
        device, _, kind = name.rpartition("_")
        if device in names:
            merged = drawn.get(device, device)
            power[merged] += value ** 2
            kinds[merged][kind] += value ** 2

    itemised = sum(power.values())
    print(f"total {1e6 * total_power ** 0.5:.1f} uV from 10 Hz to 1 MHz")
    print(f"generators itemised by device: {100 * itemised / total_power:.1f} % of the power;"
          " the rest comes from devices listed without generators (rppd, npn13G2)")
    print()
    print(f"{'rank':4s} {'device':44s} {'share_%':>8s} {'uV':>8s}  largest generator")
    for rank, (device, device_power) in enumerate(sorted(power.items(), key=lambda item: -item[1])[:TOP], 1):
        kind, kind_power = max(kinds[device].items(), key=lambda item: item[1])
        print(f"{rank:<4d} {device:44s} {100 * device_power / total_power:8.2f} {1e6 * device_power ** 0.5:8.1f}"
              f"  {kind} ({100 * kind_power / total_power:.1f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
