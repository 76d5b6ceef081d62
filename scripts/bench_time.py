#!/usr/bin/env python3
# ============================================================================
# bench_time.py    Simulation time of each bench in a signoff run
# ============================================================================

import sys
from collections import defaultdict
from pathlib import Path


class RunFolderError(ValueError):
    pass


def runs(folder):
    """(part, bench, seconds) for every tool run under a signoff output folder.

    signoff writes LOG.cmd as a run starts and LOG as it ends, so the two
    modification times bound the run. The part is the first folder under
    the root (spec, or a planted fault's copy), the bench the folder that
    follows 'spec'.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise RunFolderError(f"{folder} is not a folder")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        parts = command.relative_to(folder).parts
        if "spec" not in parts[:-1]:
            continue
        log = command.with_name(command.name[:-4])
        if not log.exists():
            raise RunFolderError(f"{command} has no log beside it, so that run never ended")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunFolderError(f"{log} is older than its command line")
        index = parts.index("spec")
        found.append(("/".join(parts[:index]) or "spec", parts[index + 1], seconds))
    if not found:
        raise RunFolderError(f"{folder} holds no bench run")
    return found


def table(found):
    """Rows of part, bench, runs, seconds and share of all seconds, largest first."""
    totals, counts = defaultdict(float), defaultdict(int)
    for part, bench, seconds in found:
        totals[part, bench] += seconds
        counts[part, bench] += 1
    whole = sum(totals.values())
    rows = [(part, bench, counts[part, bench], seconds, 100 * seconds / whole) for (part, bench), seconds in totals.items()]
    return sorted(rows, key=lambda row: (-row[3], row[0], row[1])), whole


def main(argv):
    if len(argv) < 2:
        print("usage: bench_time.py SIGNOFF_OUTPUT_FOLDER...", file=sys.stderr)
        return 2
    try:
        found = [run for folder in argv[1:] for run in runs(folder)]
    except RunFolderError as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1
    rows, whole = table(found)
    print(f"{'part':24s} {'bench':14s} {'runs':>5s} {'seconds':>9s} {'share':>7s}")
    for part, bench, count, seconds, share in rows:
        print(f"{part:24s} {bench:14s} {count:5d} {seconds:9.0f} {share:6.1f}%")
    print(f"{'all':24s} {'':14s} {len(found):5d} {whole:9.0f} {100:6.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
