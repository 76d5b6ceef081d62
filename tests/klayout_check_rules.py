# ============================================================================
# klayout_check_rules.py    LU.b and wide-metal spacing on drawn cases
# ============================================================================

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as kdb

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import check_rules  # noqa: E402


class Drawing:
    def __init__(self, cell="top"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*check_rules.LAYERS[layer])
        (cell or self.top).shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2, cell=None):
        self.box("Activ", x1, y1, x2, y2, cell)

    def tie(self, x1, y1, x2, y2, cell=None):
        self.box("Activ", x1, y1, x2, y2, cell)
        self.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, cell)

    def write(self, directory, name="case.gds"):
        path = Path(directory) / name
        self.layout.write(str(path))
        return path


class DrawnCase(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp(prefix="check_rules_")
        self.addCleanup(shutil.rmtree, self.directory)

    def measure(self, drawing):
        return check_rules.measure(drawing.write(self.directory), "top")

    def latchup(self, drawing):
        return self.measure(drawing)[0]

    def wide(self, drawing, rule):
        for result in self.measure(drawing)[1]:
            if result.rule == rule:
                return result
        raise KeyError(rule)

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, timeout=120)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition("=")
        found[name.strip()] = value.strip()
    return found


# ---------------------------------------------------------------- LU.b
class SubstrateTieReach(DrawnCase):
    def strip(self, near, far):
        drawing = Drawing()
        drawing.tie(-2, 0, 0, 10)
        drawing.nplus(near, 2, far, 8)
        return drawing

    def test_area_at_19_um_passes(self):
        result = self.latchup(self.strip(18, 19))
        self.assertEqual(result.violations, 0)
        self.assertAlmostEqual(result.worst_um, 19.0, delta=0.002)

    def test_area_at_21_um_fails(self):
        result = self.latchup(self.strip(20, 21))
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.worst_um, 21.0, delta=0.002)

    def test_long_strip_fails_on_its_far_end(self):
        result = self.latchup(self.strip(5, 25))
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.worst_um, 25.0, delta=0.002)

    def test_middle_of_a_strip_between_two_ties(self):
        for gap, expected, violations in ((41, 20.5, 1), (39, 19.5, 0)):
            with self.subTest(gap=gap):
                drawing = Drawing()
                drawing.tie(-2, 0, 0, 10)
                drawing.tie(gap, 0, gap + 2, 10)
                drawing.nplus(1, 2, gap - 1, 8)
                result = self.latchup(drawing)
                self.assertEqual(result.violations, violations)
                self.assertAlmostEqual(result.worst_um, expected, delta=0.002)

    def test_distance_is_euclidean(self):
        # Far corners at (12, 15) and (15, 15) from the tie corner.
        for corner, expected, violations in ((12, 19.209, 0), (15, 21.213, 1)):
            with self.subTest(corner=corner):
                drawing = Drawing()
                drawing.tie(-2, -2, 0, 0)
                drawing.nplus(corner - 1, 14, corner, 15)
                result = self.latchup(drawing)
                self.assertEqual(result.violations, violations)
                self.assertAlmostEqual(result.worst_um, expected, delta=0.003)

    def test_worst_area_reported_in_either_order(self):
        for order in ((21, 24), (24, 21)):
            with self.subTest(order=order):
                drawing = Drawing()
                drawing.tie(-2, 0, 0, 40)
                for row, far in enumerate(order):
                    drawing.nplus(far - 1, 20 * row + 2, far, 20 * row + 8)
                result = self.latchup(drawing)
                self.assertEqual(result.areas, 2)
                self.assertEqual(result.violations, 2)
                self.assertAlmostEqual(result.worst_um, 24.0, delta=0.002)

    def test_placed_cells_are_flattened(self):
        drawing = Drawing()
        drawing.tie(-2, 0, 0, 10)
        child = drawing.layout.create_cell("device")
        drawing.nplus(0, 0, 1, 6, cell=child)
        for x in (5, 23):
            drawing.top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(x, 2))))
        result = self.latchup(drawing)
        self.assertEqual(result.areas, 2)
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.worst_um, 24.0, delta=0.002)

    def test_nplus_in_nwell_is_not_judged(self):
        drawing = self.strip(5, 6)
        drawing.box("NWell", 30, 0, 40, 10)
        drawing.nplus(33, 2, 37, 8)
        result = self.latchup(drawing)
        self.assertEqual(result.areas, 1)
        self.assertEqual(result.violations, 0)

    def test_pplus_in_nwell_is_no_tie(self):
        drawing = Drawing()
        drawing.tie(-2, 0, 0, 10)
        drawing.box("NWell", 19, -1, 25, 11)
        drawing.tie(20, 0, 24, 10)
        drawing.nplus(26, 2, 27, 8)
        result = self.latchup(drawing)
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.worst_um, 27.0, delta=0.002)

    def test_reach_lies_between_two_minkowski_sums(self):
        ring = kdb.Region(kdb.Box(0, 0, 30000, 20500)) - kdb.Region(kdb.Box(500, 500, 29500, 20000))
        triangle = kdb.Region(kdb.Polygon([kdb.Point(0, 0), kdb.Point(7000, 3000), kdb.Point(2000, 9000)]))
        outer = round(20000 / math.cos(math.pi / check_rules.DISK_VERTICES)) + 2
        for ties in (ring, triangle):
            grown = check_rules.reach(ties, 20000)
            self.assertTrue((ties.minkowski_sum(check_rules.disk(19998)) - grown).is_empty())
            self.assertTrue((grown - ties.minkowski_sum(check_rules.disk(outer))).is_empty())

    def test_no_nplus_is_not_judged(self):
        drawing = Drawing()
        drawing.tie(-2, 0, 0, 10)
        result = self.latchup(drawing)
        self.assertFalse(result.judged)
        self.assertIsNone(result.worst_um)

    def test_no_tie_fails(self):
        drawing = Drawing()
        drawing.nplus(0, 0, 1, 1)
        result = self.latchup(drawing)
        self.assertEqual(result.violations, 1)


# ---------------------------------------------------------------- wide metal
class WideMetalSpace(DrawnCase):
    def pair(self, layer, width, space, neighbour=0.2, length=5.0, run=None):
        drawing = Drawing()
        drawing.box(layer, 0, 0, width, length)
        drawing.box(layer, width + space, 0, width + space + neighbour, length if run is None else run)
        return drawing

    def test_metal1_space_beside_a_wide_line(self):
        for space, violations in ((0.23, 0), (0.21, 1)):
            with self.subTest(space=space):
                result = self.wide(self.pair("Metal1", 0.31, space), "M1.e")
                self.assertEqual(result.violations, violations)
                self.assertAlmostEqual(result.smallest_um, space, delta=0.0005)

    def test_narrow_metal1_lines_are_not_judged_wide(self):
        for width in (0.29, 0.30):
            with self.subTest(width=width):
                result = self.wide(self.pair("Metal1", width, 0.19), "M1.e")
                self.assertEqual(result.wide_lines, 0)
                self.assertEqual(result.violations, 0)
                self.assertIsNone(result.smallest_um)

    def test_short_run_is_not_judged(self):
        for run, violations in ((0.9, 0), (1.0, 0), (1.1, 1)):
            with self.subTest(run=run):
                result = self.wide(self.pair("Metal1", 1.0, 0.2, run=run), "M1.e")
                self.assertEqual(result.violations, violations)

    def test_two_wide_lines_count_once(self):
        result = self.wide(self.pair("Metal1", 1.0, 0.21, neighbour=1.0), "M1.e")
        self.assertEqual(result.violations, 1)
        self.assertAlmostEqual(result.smallest_um, 0.21, delta=0.0005)

    def test_worst_space_reported_in_either_order(self):
        for order in ((0.21, 0.20), (0.20, 0.21)):
            with self.subTest(order=order):
                drawing = Drawing()
                for row, space in enumerate(order):
                    drawing.box("Metal1", 0, 10 * row, 0.31, 10 * row + 5)
                    drawing.box("Metal1", 0.31 + space, 10 * row, 0.51 + space, 10 * row + 5)
                result = self.wide(drawing, "M1.e")
                self.assertEqual(result.violations, 2)
                self.assertAlmostEqual(result.smallest_um, 0.20, delta=0.0005)

    def test_metal1_ten_micron_rule(self):
        for space, violations in ((0.59, 1), (0.61, 0)):
            with self.subTest(space=space):
                result = self.wide(self.pair("Metal1", 10.5, space, neighbour=0.5, length=12), "M1.f")
                self.assertEqual(result.violations, violations)
                self.assertAlmostEqual(result.smallest_um, space, delta=0.0005)

    def test_ten_micron_rule_needs_both_width_and_run(self):
        for width, run in ((9.9, 12), (10.5, 9.9)):
            with self.subTest(width=width, run=run):
                result = self.wide(self.pair("Metal2", width, 0.59, neighbour=0.5, length=12, run=run), "M2.f")
                self.assertEqual(result.violations, 0)

    def test_upper_metal_thresholds(self):
        for layer, rule in (("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")):
            with self.subTest(layer=layer):
                self.assertEqual(self.wide(self.pair(layer, 0.40, 0.23), rule).violations, 1)
                self.assertEqual(self.wide(self.pair(layer, 0.40, 0.25), rule).violations, 0)
                # Wide by the Metal1 limit, narrow by the Metal2 to Metal5 one.
                self.assertEqual(self.wide(self.pair(layer, 0.35, 0.215), rule).violations, 0)

    def test_topmetal2_rule(self):
        for space, violations in ((4.9, 1), (5.1, 0)):
            with self.subTest(space=space):
                result = self.wide(self.pair("TopMetal2", 5.5, space, neighbour=2.0, length=60), "TM2.bR")
                self.assertEqual(result.violations, violations)
                self.assertAlmostEqual(result.smallest_um, space, delta=0.0005)

    def test_topmetal2_short_run_is_not_judged(self):
        result = self.wide(self.pair("TopMetal2", 5.5, 4.9, neighbour=2.0, length=60, run=49), "TM2.bR")
        self.assertEqual(result.violations, 0)

    def test_other_layers_are_not_mixed_in(self):
        drawing = Drawing()
        drawing.box("Metal1", 0, 0, 1, 5)
        drawing.box("Metal2", 1.1, 0, 1.3, 5)
        self.assertEqual(self.wide(drawing, "M1.e").violations, 0)
        self.assertEqual(self.wide(drawing, "M2.e").violations, 0)


# ---------------------------------------------------------------- command line
class CommandLine(DrawnCase):
    def clean(self):
        drawing = Drawing()
        drawing.tie(-2, 0, 0, 10)
        drawing.nplus(5, 2, 6, 8)
        drawing.box("Metal1", 0, 0, 1, 5)
        drawing.box("Metal1", 1.3, 0, 1.5, 5)
        return drawing

    def test_clean_layout_passes(self):
        run = self.run_script(self.clean().write(self.directory), "top")
        self.assertEqual(run.returncode, 0, run.stderr)
        found = figures(run.stdout)
        self.assertEqual(found["lub_violations"], "0")
        self.assertEqual(found["lub_worst_um"], "6.000")
        self.assertEqual(found["wide_space_violations"], "0")
        self.assertEqual(found["m1_e_space_um"], "0.300")
        self.assertEqual(found["tm2_br_space_um"], "none")

    def test_latchup_violation_fails(self):
        drawing = self.clean()
        drawing.nplus(20, 2, 21, 8)
        run = self.run_script(drawing.write(self.directory), "top")
        self.assertEqual(run.returncode, 1)
        self.assertEqual(figures(run.stdout)["lub_violations"], "1")

    def test_spacing_violation_fails(self):
        drawing = self.clean()
        drawing.box("Metal1", 0, 10, 0.31, 15)
        drawing.box("Metal1", 0.52, 10, 0.72, 15)
        run = self.run_script(drawing.write(self.directory), "top")
        self.assertEqual(run.returncode, 1)
        self.assertEqual(figures(run.stdout)["wide_space_violations"], "1")
        self.assertEqual(figures(run.stdout)["m1_e_space_um"], "0.210")

    def test_layout_without_nplus_fails(self):
        drawing = Drawing()
        drawing.box("Metal1", 0, 0, 1, 5)
        run = self.run_script(drawing.write(self.directory), "top")
        self.assertEqual(run.returncode, 1)
        found = figures(run.stdout)
        self.assertEqual(found["lub_violations"], "none")
        self.assertEqual(found["lub_worst_um"], "none")
        self.assertIn("no N+ Activ", run.stderr)

    def test_layout_without_metal_fails(self):
        drawing = Drawing()
        drawing.tie(-2, 0, 0, 10)
        drawing.nplus(5, 2, 6, 8)
        run = self.run_script(drawing.write(self.directory), "top")
        self.assertEqual(run.returncode, 1)
        self.assertEqual(figures(run.stdout)["wide_space_violations"], "none")
        self.assertIn("wide-metal spacing not judged", run.stderr)

    def test_missing_file_fails(self):
        run = self.run_script(Path(self.directory) / "absent.gds", "top")
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("no layout file", run.stderr)

    def test_unreadable_file_fails(self):
        path = Path(self.directory) / "broken.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
        run = self.run_script(path, "top")
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("cannot read", run.stderr)

    def test_missing_top_cell_fails(self):
        run = self.run_script(self.clean().write(self.directory), "aldref_amp")
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("no cell aldref_amp", run.stderr)


if __name__ == "__main__":
    unittest.main()
