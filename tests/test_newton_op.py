# ============================================================================
# test_newton_op.py    Newton operating-point runner on known records
# ============================================================================

import os
import stat
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import newton_op  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------- state record
class StateRecord(unittest.TestCase):
    def setUp(self):
        self.raw = (CASES / "newton_state.txt").read_text()

    def test_values(self):
        state = newton_op.read_raw(self.raw)
        self.assertEqual(len(state), 7)
        self.assertAlmostEqual(state["v(a)"], 0.4345701975259498, places=15)
        self.assertAlmostEqual(state["i(vsup)"], -2.79e-5, places=12)

    def test_garbled_value_fails(self):
        with self.assertRaises(newton_op.BenchError):
            newton_op.read_raw(self.raw.replace("5.971931492100000e-01", "5.97193x492e-01"))

    def test_cut_record_fails(self):
        with self.assertRaises(newton_op.BenchError):
            newton_op.read_raw(self.raw.split("\t5.971931492100000e-01")[0])

    def test_missing_values_section_fails(self):
        with self.assertRaises(newton_op.BenchError):
            newton_op.read_raw(self.raw.replace("Values:", "Numbers:"))

    def test_last_point_of_a_transient(self):
        second = self.raw.split("Values:\n")[1].replace(" 0\t\t1.32", " 1\t\t1.31").replace("5.9719", "5.9801")
        state = newton_op.read_raw(self.raw.replace("No. Points: 1", "No. Points: 2") + second)
        self.assertAlmostEqual(state["v(vdd)"], 1.31, places=12)
        self.assertAlmostEqual(state["v(vref)"], 0.59801314921, places=12)

    def test_more_points_than_the_header_fails(self):
        second = self.raw.split("Values:\n")[1]
        with self.assertRaises(newton_op.BenchError):
            newton_op.read_raw(self.raw + second)


# ---------------------------------------------------------------- nodesets
class Nodesets(unittest.TestCase):
    def setUp(self):
        self.state = newton_op.read_raw((CASES / "newton_state.txt").read_text())
        self.free = newton_op.bipolar_nodes((CASES / "newton_listing.txt").read_text())

    def test_bipolar_nodes(self):
        self.assertEqual(self.free, {"a", "0", "xcore.xq1r00.xq0.s1", "xcore.xq1r00.xq0.t"})

    def test_bipolar_and_internal_nodes_left_free(self):
        lines = newton_op.nodesets(self.state, self.free).split("\n")
        self.assertEqual(lines[:-1], [".nodeset v(vdd)=1.32", ".nodeset v(vref)=0.59719314921", ".nodeset v(xcomp.xp)=1.31996763251"])

    def test_every_node_voltage_without_bipolars(self):
        text = newton_op.nodesets(self.state)
        self.assertIn(".nodeset v(a)=0.434570197526", text)
        self.assertNotIn("#", text)
        self.assertNotIn("i(vsup)", text)

    def test_no_voltage_fails(self):
        with self.assertRaises(newton_op.BenchError):
            newton_op.nodesets({"i(vsup)": 1e-6})


# ---------------------------------------------------------------- deck
class Deck(unittest.TestCase):
    deck = textwrap.dedent("""\
        * title
        .include held_code.spice
        vsup vdd 0 dc {vdd}
        .control
        op
        .endc
        .end
        """)

    def test_split(self):
        circuit, control = newton_op.split_deck(self.deck, Path("/project/benches"))
        self.assertIn('.include "/project/benches/held_code.spice"', circuit)
        self.assertNotIn(".end", circuit.split("\n"))
        self.assertEqual(control.split("\n"), [".control", "op", ".endc"])

    def test_no_control_fails(self):
        with self.assertRaises(newton_op.BenchError):
            newton_op.split_deck("* title\nr1 a 0 1k\n.end\n", Path("."))

    def test_two_controls_fail(self):
        with self.assertRaises(newton_op.BenchError):
            newton_op.split_deck(self.deck.replace(".end\n", ".control\nop\n.endc\n.end\n"), Path("."))

    def test_supply_ramp_for_the_powerup_run(self):
        circuit, _ = newton_op.split_deck(self.deck, Path("/project/benches"))
        self.assertIn("vsup vdd 0 dc {vdd}  pwl(0 0 10u {vdd})", newton_op.ramped(circuit))
        self.assertNotIn("pwl", circuit)

    def test_no_supply_source_fails(self):
        with self.assertRaises(newton_op.BenchError):
            newton_op.ramped("vdd1 vdd 0 dc {vdd}\n")

    def test_corner_parameter_set_again(self):
        params = newton_op.corner_params({"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": "/tmp"})
        self.assertEqual(params, {"vdd"})
        self.assertEqual(newton_op.redefined(".param vdd = 1.2  code = 32", params), ["vdd"])
        self.assertEqual(newton_op.redefined(".param code = 32", params), [])


# ---------------------------------------------------------------- runs
FAKE_NGSPICE = """\
#!/bin/sh
case "$2" in
state.sp)
    {state} ;;
powerup.sp)
    {powerup} ;;
newton.sp)
    {newton} ;;
esac
"""
OPTRAN_PASSES = 'cp "{raw}" state.raw; cat "{listing}"; echo "Note: Transient op finished successfully"'
OPTRAN_FAILS = 'echo "Error: Transient op failed, timestep too small"'
POWERUP_PASSES = 'cp "{powerup}" state.raw; cat "{listing}"'
OPTRAN_UNPOWERED = 'cp "{unpowered}" state.raw; cat "{listing}"; echo "Note: Transient op finished successfully"'


class Runs(unittest.TestCase):
    def run_with(self, newton, state=OPTRAN_PASSES, powerup=POWERUP_PASSES):
        work = Path(tempfile.mkdtemp())
        bin_folder = work / "bin"
        bin_folder.mkdir()
        fake = bin_folder / "ngspice"
        files = {"raw": CASES / "newton_state.txt", "listing": CASES / "newton_listing.txt",
                 "powerup": CASES / "newton_powerup.txt", "unpowered": CASES / "newton_unpowered.txt"}
        fake.write_text(FAKE_NGSPICE.format(state=state.format(**files), powerup=powerup.format(**files), newton=newton))
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
        deck = work / "bench.sp"
        deck.write_text(Deck.deck)
        (work / "held_code.spice").write_text("* levels\n")
        (work / "header.spice").write_text(".param vdd=1.2\n")
        (work / "cells.spice").write_text(".subckt aldref_core a b\n.ends\n")
        environment = {"SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(work / "header.spice"),
                       "SIGNOFF_NETLIST": str(work / "cells.spice"), "SIGNOFF_VDD": "1.32"}
        path = os.environ["PATH"]
        os.environ["PATH"] = f"{bin_folder}:{path}"
        try:
            return newton_op.run(deck, environment), work
        finally:
            os.environ["PATH"] = path

    def test_newton_run_passes_its_figures(self):
        text, work = self.run_with('echo "pm_deg = 61.2"')
        self.assertIn("pm_deg = 61.2", text)
        self.assertIn(".nodeset v(vref)=0.59719314921", (work / "nodesets.spice").read_text())
        self.assertIn('.include "' + str(work / "nodesets.spice") + '"', (work / "newton.sp").read_text())

    def test_powerup_state_where_optran_fails(self):
        text, work = self.run_with('echo "pm_deg = 61.2"', OPTRAN_FAILS)
        self.assertIn("pm_deg = 61.2", text)
        self.assertIn(".nodeset v(vref)=0.599107033209", (work / "nodesets.spice").read_text())

    def test_powerup_state_where_optran_ends_unpowered(self):
        text, work = self.run_with('echo "pm_deg = 61.2"', OPTRAN_UNPOWERED)
        self.assertIn(".nodeset v(vref)=0.599107033209", (work / "nodesets.spice").read_text())

    def test_unpowered_state_fails(self):
        with self.assertRaises(newton_op.BenchError):
            self.run_with('echo "pm_deg = 61.2"', OPTRAN_UNPOWERED, OPTRAN_UNPOWERED)

    def test_no_state_fails(self):
        with self.assertRaises(newton_op.BenchError):
            self.run_with('echo "pm_deg = 61.2"', OPTRAN_FAILS, 'echo "Error: timestep too small"')

    def test_powerup_cut_short_fails(self):
        cut = f'cp "{CASES / "newton_state_cut.txt"}" state.raw; cat "{{listing}}"'
        with self.assertRaises(newton_op.BenchError):
            self.run_with('echo "pm_deg = 61.2"', OPTRAN_FAILS, cut)

    def test_fallback_fails(self):
        with self.assertRaises(newton_op.BenchError):
            self.run_with('echo "Note: Transient op started"; echo "pm_deg = 61.2"')

    def test_ignored_nodeset_fails(self):
        with self.assertRaises(newton_op.BenchError):
            self.run_with('echo "Warning : Nodeset on non-existent node - x.y, ignored"')

    def test_ngspice_exit_code_fails(self):
        with self.assertRaises(newton_op.BenchError):
            self.run_with("exit 1")


if __name__ == "__main__":
    unittest.main()
