# ============================================================================
# test_tempco_compare.py    Tempco bench comparison on known logs
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "runs" / "tempco_dc"))
import compare  # noqa: E402

WALK = (35, 60, 85, 10, -15, -40)


def vref(celsius, offset=0.0):
    """A straight VREF(T) of 8 uV/C through 0.6 V at 0 C."""
    return 0.6 + 8e-6 * celsius + offset


# ---------------------------------------------------------------- logs
def previous_log(walk=WALK, readings=2, code=27):
    lines = ["level_a             =  5.418288e-01 from=  2.900000e-05 to=  3.000000e-05"]
    for celsius in walk:
        for reading in range(readings):
            level = vref(celsius, 5e-6 * (readings - 1 - reading))
            lines.append(f"vref_point          =  {level:.6e} from=  7.000000e-06 to=  8.000000e-06")
            lines.append(f"point {celsius} C at {8 + reading}E-06 s: {level:.6g} {level:.6g} {level:.6g}")
        lines.append(f"Q1 VBE at {celsius} C: 0.5 V")
    lines += [f"trim_code = {code:.6e}", "vref_max = 6.006800e-01", "vref_min = 5.996800e-01", "tc_ppm = 1.333556e+01"]
    return "\n".join(lines) + "\n"


def current_log(order=None, offset=1e-6, code=27):
    grid = list(range(-40, 90, 5))
    rows = list(enumerate(grid))
    if order == "reversed":
        rows.reverse()
    lines = ["trial 32: B - A = 1.9696E-05 V, VREF 0.600384 V",
             "Index   grid_celsius    grid_vref       grid_vbe        ",
             "-" * 80]
    for index, celsius in rows:
        lines.append(f"{index}\t{celsius:.10e}\t{vref(celsius, offset):.10e}\t{0.6 - 0.002 * celsius:.10e}\t")
    top, bottom = vref(85, offset), vref(-40, offset)
    tc = 1e6 * (top - bottom) / (0.5 * (top + bottom)) / 125
    lines += [f"trim_code = {code:.10e}", f"vref_max = {top:.10e}", f"vref_min = {bottom:.10e}",
              f"tc_ppm = {tc:.10e}", f"tc_ppm_six_point = {tc:.10e}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- known answer
class KnownAnswer(unittest.TestCase):
    def test_previous(self):
        figures = compare.read_previous(previous_log())
        self.assertEqual(figures["trim_code"], 27)
        self.assertAlmostEqual(figures["tc_ppm"], 13.33556)
        for celsius in compare.COMMON:
            self.assertAlmostEqual(figures["vref"][celsius], vref(celsius), places=9)

    def test_current(self):
        figures = compare.read_current(current_log())
        self.assertEqual(figures["trim_code"], 27)
        self.assertAlmostEqual(figures["vref"][60], vref(60, 1e-6), places=12)

    def test_differences_and_box(self):
        row = compare.compare("tt", compare.read_previous(previous_log()), compare.read_current(current_log()))
        self.assertEqual(row["codes"], (27, 27))
        for difference in row["differences"]:
            self.assertAlmostEqual(difference, 1.0, places=3)
        expected = 1e6 * 1e-3 / (0.5 * (vref(85) + vref(-40))) / 125
        self.assertAlmostEqual(row["tc"][1], expected, places=4)
        self.assertAlmostEqual(row["tc"][1], 13.3293, places=3)

    def test_report_lists_codes(self):
        text, failed = compare.report([("tt_sample_1", previous_log(code=31), current_log(code=32))])
        self.assertEqual(failed, [])
        self.assertIn("31/32", text)


# ---------------------------------------------------------------- order
class Order(unittest.TestCase):
    def test_walk_order_does_not_matter(self):
        upward = compare.read_previous(previous_log(walk=(-40, -15, 10, 35, 60, 85)))
        walked = compare.read_previous(previous_log())
        self.assertEqual(upward["vref"], walked["vref"])

    def test_last_reading_is_taken(self):
        figures = compare.read_previous(previous_log(readings=3))
        self.assertAlmostEqual(figures["vref"][85], vref(85), places=9)

    def test_table_rows_in_any_order(self):
        self.assertEqual(compare.read_current(current_log("reversed"))["vref"],
                         compare.read_current(current_log())["vref"])

    def test_swapped_logs_change_the_sign(self):
        row = compare.compare("tt", compare.read_previous(previous_log()), compare.read_current(current_log(offset=-1e-6)))
        for difference in row["differences"]:
            self.assertAlmostEqual(difference, -1.0, places=3)


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):
    def test_empty_logs_fail(self):
        with self.assertRaises(compare.LogError):
            compare.read_previous("")
        with self.assertRaises(compare.LogError):
            compare.read_current("")

    def test_missing_point_fails(self):
        with self.assertRaises(compare.LogError):
            compare.read_previous(previous_log(walk=(35, 60, 85, 10, -15)))

    def test_point_without_measure_fails(self):
        text = previous_log().replace("vref_point", "vref_early")
        with self.assertRaises(compare.LogError):
            compare.read_previous(text)

    def test_missing_figure_fails(self):
        text = "\n".join(line for line in current_log().split("\n") if not line.startswith("trim_code"))
        with self.assertRaises(compare.LogError):
            compare.read_current(text)

    def test_garbled_table_fails(self):
        text = current_log().replace("\t3.5000000000e+01\t", "\t3.5x00000000e+01\t")
        with self.assertRaises(compare.LogError):
            compare.read_current(text)

    def test_garbled_figure_fails(self):
        text = current_log().replace("tc_ppm = ", "tc_ppm = 1.3x")
        with self.assertRaises(compare.LogError):
            compare.read_current(text)

    def test_failed_run_is_listed(self):
        text, failed = compare.report([("tt", previous_log(), ""), ("ss_cold", previous_log(), current_log())])
        self.assertEqual(failed, ["tt"])
        self.assertIn("tt             no comparison: DC sweep: no VREF table", text)
        self.assertIn("tt             transient 599.6800", text)

    def test_run_without_figures_on_either_side(self):
        text, failed = compare.report([("tt_sample_4", "", "")])
        self.assertEqual(failed, ["tt_sample_4"])
        self.assertIn("tt_sample_4    no figures", text)

    def test_main_fails_on_a_missing_log(self):
        with tempfile.TemporaryDirectory() as folder:
            previous = Path(folder) / "run.log"
            previous.write_text(previous_log())
            self.assertEqual(compare.main(["compare.py", "tt", str(previous), str(Path(folder) / "none.log")]), 1)
            self.assertEqual(compare.main(["compare.py", "tt", str(previous)]), 2)


if __name__ == "__main__":
    unittest.main()
