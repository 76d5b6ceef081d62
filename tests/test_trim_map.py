# ============================================================================
# test_trim_map.py    Search settings of the final trim codes
# ============================================================================

import sys
import unittest
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_trim_map as gen  # noqa: E402


def search_steps(code, half):
    return 2 * code - gen.STEPS - gen.SHIFT_UNITS - half


class SearchTable(unittest.TestCase):

    def test_zero_kappa_sets_the_threshold_exactly(self):
        # Without the current error each threshold sits one u below the
        # final code's own correction, up to the top of the shifted grid.
        for final in range(1, 60):
            code, half = gen.search_setting(final, Fraction(0))
            self.assertEqual(search_steps(code, half), 2 * final - 64)

    def test_mid_code_threshold_is_zero(self):
        self.assertEqual(gen.search_setting(32, Fraction("0.002")), (36, 1))

    def test_low_end_reaches_past_code_zero(self):
        # -62 u at the nominal current is -70.8 u at the search current.
        code, half = gen.search_setting(1, Fraction("0.002"))
        self.assertEqual(search_steps(code, half), -71)

    def test_high_end_shrinks(self):
        code, half = gen.search_setting(63, Fraction("0.002"))
        self.assertEqual(search_steps(code, half), 55)

    def test_thresholds_rise_with_the_code(self):
        table = gen.search_table(Fraction("0.002"))
        steps = [search_steps(code, half) for code, half in table]
        self.assertEqual(steps, sorted(steps))
        self.assertEqual(len(set(steps[1:])), 63)

    def test_rounding_error_is_under_half_a_u(self):
        kappa = Fraction("0.002")
        for final in range(1, 64):
            code, half = gen.search_setting(final, kappa)
            error = search_steps(code, half) - gen.search_threshold(final, kappa)
            self.assertLessEqual(abs(error), Fraction(1, 2))

    def test_swapped_sign_clamps_at_the_top(self):
        code, half = gen.search_setting(63, Fraction("-0.010"))
        self.assertEqual((code, half), (63, 0))

    def test_committed_table_matches_generator(self):
        text = (ROOT / "rtl" / "aldref_trim_map.svh").read_text()
        kappa_line = next(line for line in text.splitlines() if "kappa =" in line)
        kappa_text = kappa_line.split("=")[1].split(",")[0].strip()
        self.assertEqual(text, gen.render(kappa_text, gen.search_table(Fraction(kappa_text))))

    def test_kappa_out_of_range_fails(self):
        with self.assertRaises(SystemExit):
            gen.main(["--kappa", "0.02", "--print"])

    def test_garbled_kappa_fails(self):
        with self.assertRaises(SystemExit):
            gen.main(["--kappa", "two", "--print"])


if __name__ == "__main__":
    unittest.main()
