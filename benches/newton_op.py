#!/usr/bin/env python3
# ============================================================================
# newton_op.py    Run a bench deck on a Newton operating point
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

FALLBACK = "Transient op started"
IGNORED_NODESET = "Nodeset on non-existent node"

# Supply ramped over 10 us, 10 ns steps, 50 us in all: the power-up state.
# Steps of 50 ns gave the same figures in half the time at the three
# corners (runs/bench_step), but under the planted fault vref_leg_length
# at ss_cold they stopped after 165 s with a time step too small, and the
# ramped transient that followed made the run 7.5 min long.
OPTRAN_CONTROL = """\
.control
optran 0 0 0 10n 50u 10u
op
listing e
set filetype=ascii
write state.raw all
.endc
"""

# A 10 us ramp on the deck's source vsup from the zero state, last 0.1 us kept
POWERUP_CONTROL = """\
.control
tran 5n 50u 49.9u uic
listing e
set filetype=ascii
write state.raw all
.endc
"""


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- deck
def split_deck(text, folder):
    """Circuit lines and the control block of a deck, includes made absolute.

    The title line and .end are dropped. A deck has exactly one .control
    block, which runs only on the Newton operating point.
    """
    lines = text.split("\n")[1:]
    circuit, control, inside = [], [], False
    for line in lines:
        word = line.strip().lower()
        if word == ".control":
            if control:
                raise BenchError("the deck has more than one .control block")
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            circuit.append(absolute_include(line, folder))
        if word == ".endc":
            inside = False
    if inside:
        raise BenchError("the deck's .control block has no .endc")
    if not control:
        raise BenchError("the deck has no .control block")
    return "\n".join(circuit), "\n".join(control)


def absolute_include(line, folder):
    match = re.match(r"(?i)^(\.include\s+)(['\"]?)([^'\"\s]+)\2\s*$", line.strip())
    if not match or Path(match[3]).is_absolute():
        return line
    return f'{match[1]}"{(folder / match[3]).resolve()}"'


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def own_copies(circuit, netlist):
    """Cells that the deck defines again beside the netlist under test."""
    defined = subcircuits(circuit)
    for path in re.findall(r'(?im)^\.include\s+"([^"]+)"', circuit):
        defined |= subcircuits(Path(path).read_text())
    return sorted(defined & subcircuits(netlist))


# ---------------------------------------------------------------- state
def read_raw(text):
    """{vector name: value} at the last point of an ASCII raw file."""
    try:
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", text)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", text)[1])
        variables, values = text.split("\nVariables:\n", 1)[1].split("\nValues:\n", 1)
        names = [line.split()[1] for line in variables.strip().split("\n")]
    except (TypeError, IndexError, ValueError):
        raise BenchError("the state record is not an ASCII raw file") from None
    words = values.split()
    if points < 1 or len(names) != count or len(words) != points * (count + 1):
        raise BenchError("the state record is cut short or holds more than its header says")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise BenchError("the state record holds a value that is not a number") from None
    return dict(zip(names, last))


def bipolar_nodes(listing):
    """Every node on a bipolar device line of ngspice's expanded listing."""
    nodes = set()
    for name, rest in re.findall(r"(?im)^\s*\d+\s*:\s*(q\S*)\s+(.*)$", listing):
        nodes.update(word.lower() for word in rest.split()[:5])
    return nodes


def nodesets(state, free=(), digits=12):
    """.nodeset lines for the state's node voltages.

    Device-internal nodes can't be set. Nodes on a bipolar device are left
    free as well: pinned while VBIC starts its junctions at their critical
    voltage, the internal nodes of the diode-connected core HBTs run away at
    ff_hot with bcs HBTs, and Newton never returns.
    """
    lines = []
    for name, value in state.items():
        match = re.fullmatch(r"v\((.+)\)", name, re.I)
        if not match or "#" in match[1] or match[1].lower() in free:
            continue
        lines.append(f".nodeset v({match[1]})={value:.{digits}g}")
    if not lines:
        raise BenchError("the state record holds no node voltage")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- runs
def ramped(circuit):
    """The circuit with a 10 us ramp on its supply source vsup.

    Only the power-up run gets it. With a transient function on vsup the
    transient operating point ends at the ramp's first value, 0 V.
    """
    ramp, count = re.subn(r"(?im)^(vsup\s.*?)\s*$", r"\1  pwl(0 0 10u {vdd})", circuit, count=1)
    if not count:
        raise BenchError("the deck has no supply source vsup to ramp")
    return ramp


def powered(values, vdd):
    """True when the cells' supply node vdd sits within 2 % of the supply.

    A transient operating point was seen to end with the supply source at
    its ramp's first value, 0 V, and report success.
    """
    level = values.get("v(vdd)")
    return level is not None and abs(level - vdd) < 0.02 * vdd


def state(folder, name, top, control, title):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {title} power-up state\n{top}{control}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    return text if done.returncode == 0 else ""


def ngspice(deck, folder, log):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped with exit code {done.returncode} on {deck.name}; see {log}")
    return text


def corner_params(environment):
    """Parameters that the corner sets in the header: vdd and the corner's own."""
    known = {"SEED", "CAP", "HBT", "DIR", "CORNER", "HEADER", "PROCESS", "TEMP", "RES", "NETLIST"}
    return {key[8:].lower() for key in environment if key.startswith("SIGNOFF_") and key[8:] not in known}


def redefined(circuit, params):
    """Corner parameters that the deck sets again, which would override the corner."""
    names = set()
    for line in re.findall(r"(?im)^\s*\.param\s+(.*)$", circuit):
        names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return sorted(names & params)


def run(deck_path, environment):
    deck_path = Path(deck_path)
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    circuit, control = split_deck(deck_path.read_text(), deck_path.resolve().parent)
    copies = own_copies(circuit, netlist.read_text())
    if copies:
        raise BenchError(f"the deck defines its own copy of {', '.join(copies)}")
    overridden = redefined(circuit, corner_params(environment))
    if overridden:
        raise BenchError(f"the deck sets {', '.join(overridden)}, which the corner sets")
    top = f'.include "{header}"\n.include "{netlist}"\n{circuit}\n'

    # state
    # ngspice's transient operating point is the cheaper state. Where it
    # fails at its first step, as at ss, -40 C with typical passives, or
    # reports success with vdd still at 0 V, the supply is ramped from the
    # zero state instead.
    raw = folder / "state.raw"
    vdd = float(environment["SIGNOFF_VDD"])
    state_log = state(folder, "state", top, OPTRAN_CONTROL, deck_path.stem)
    values = read_raw(raw.read_text()) if "Transient op finished successfully" in state_log and raw.exists() else {}
    if not powered(values, vdd):
        raw.unlink(missing_ok=True)
        state_log = state(folder, "powerup", ramped(top), POWERUP_CONTROL, deck_path.stem)
        if not raw.exists():
            raise BenchError(f"no power-up state was found; see {folder / 'state.log'} and {folder / 'powerup.log'}")
        values = read_raw(raw.read_text())
        if values.get("time", 0) < 49.9e-6:
            raise BenchError(f"the power-up transient stopped short of 50 us; see {folder / 'powerup.log'}")
        if not powered(values, vdd):
            raise BenchError(f"no node of the power-up state reaches the supply; see {folder / 'powerup.log'}")
    (folder / "nodesets.spice").write_text(nodesets(values, bipolar_nodes(state_log)))

    # small signal
    newton_deck = folder / "newton.sp"
    newton_deck.write_text(f"* {deck_path.stem} on a Newton operating point\n{top}"
                           f'.include "{folder / "nodesets.spice"}"\n{control}\n.end\n')
    text = ngspice(newton_deck, folder, folder / "newton.log")
    if FALLBACK in text:
        raise BenchError(f"Newton, gmin and source stepping failed and ngspice fell back to its transient operating point; see {folder / 'newton.log'}")
    if IGNORED_NODESET in text:
        raise BenchError(f"ngspice ignored a nodeset; see {folder / 'newton.log'}")
    return text


def main(argv):
    if len(argv) != 2:
        print("usage: newton_op.py DECK", file=sys.stderr)
        return 2
    try:
        text = run(argv[1], os.environ)
    except (BenchError, KeyError, OSError) as error:
        print(f"newton_op: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
