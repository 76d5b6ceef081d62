# ============================================================================
# test_trim_map.py    Found-code to applied-code table
# ============================================================================

import sys
import unittest
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_trim_map as gen  # noqa: E402


class TrimMap(unittest.TestCase):

    def test_zero_kappa_is_identity(self):
        self.assertEqual(gen.trim_map(Fraction(0)), list(range(64)))

    def test_low_current_side_shrinks(self):
        # A found code below mid was searched with the core current low, so
        # the unit was small and the applied step count is smaller.
        kappa = Fraction("0.002")
        self.assertEqual(gen.applied_code(0, kappa), 4)
        self.assertEqual(gen.applied_code(10, kappa), 12)

    def test_high_current_side_grows(self):
        kappa = Fraction("0.002")
        self.assertEqual(gen.applied_code(53, kappa), 55)
        self.assertEqual(gen.applied_code(62, kappa), 63)

    def test_swapped_sign_moves_the_other_way(self):
        kappa = Fraction("-0.002")
        self.assertEqual(gen.applied_code(63, kappa), 59)
        self.assertEqual(gen.applied_code(0, kappa), 0)

    def test_mid_codes_are_kept(self):
        kappa = Fraction("0.002")
        for found in (30, 31, 32, 33):
            self.assertEqual(gen.applied_code(found, kappa), found)

    def test_committed_table_matches_generator(self):
        text = (ROOT / "rtl" / "aldref_trim_map.svh").read_text()
        kappa_line = next(line for line in text.splitlines() if "kappa =" in line)
        kappa_text = kappa_line.split("=")[1].split(",")[0].strip()
        self.assertEqual(text, gen.render(kappa_text, gen.trim_map(Fraction(kappa_text))))

    def test_kappa_out_of_range_fails(self):
        with self.assertRaises(SystemExit):
            gen.main(["--kappa", "0.02", "--print"])

    def test_garbled_kappa_fails(self):
        with self.assertRaises(SystemExit):
            gen.main(["--kappa", "two", "--print"])


if __name__ == "__main__":
    unittest.main()
