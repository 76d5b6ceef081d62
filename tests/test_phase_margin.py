# ============================================================================
# test_phase_margin.py    Phase-margin measurement on known loops
# ============================================================================

import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import phase_margin as pm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def two_pole(a0, p1, p2, points_per_decade=100):
    frequency = p1 * np.logspace(-2, 8, 10 * points_per_decade + 1)
    s = 1j * frequency
    return frequency, a0 / ((1 + s / p1) * (1 + s / p2))


def write(rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(rows)
    handle.close()
    return handle.name


# ---------------------------------------------------------------- known loops
class TwoPoleLoop(unittest.TestCase):
    a0, p1 = 1e4, 10.0

    @property
    def gb(self):
        return self.a0 * self.p1

    def test_second_pole_at_one_and_a_half_gb(self):
        margin, crossing = pm.phase_margin(*two_pole(self.a0, self.p1, 1.5 * self.gb))
        self.assertAlmostEqual(margin, 60.0, delta=1.0)
        self.assertAlmostEqual(crossing / self.gb, 0.866, delta=0.01)

    def test_second_pole_halved_fails_the_row(self):
        margin, _ = pm.phase_margin(*two_pole(self.a0, self.p1, 0.75 * self.gb))
        self.assertAlmostEqual(margin, 46.1, delta=1.0)
        self.assertLess(margin, 55)

    def test_swapped_phase_sign_is_refused(self):
        frequency, gain = two_pole(self.a0, self.p1, 1.5 * self.gb)
        with self.assertRaises(pm.LoopGainError):
            pm.phase_margin(frequency, np.conj(gain))

    def test_inverted_feedback_is_refused(self):
        frequency, gain = two_pole(self.a0, self.p1, 1.5 * self.gb)
        with self.assertRaises(pm.LoopGainError):
            pm.phase_margin(frequency, -gain)

    def test_record_that_never_reaches_unity(self):
        frequency, gain = two_pole(self.a0, self.p1, 1.5 * self.gb)
        with self.assertRaises(pm.LoopGainError):
            pm.phase_margin(frequency[:100], gain[:100])


# ---------------------------------------------------------------- several crossings
class SeveralCrossings(unittest.TestCase):
    """|T| falls through one at 10^0.5 Hz, rises at 10^1.5 Hz and falls again at 10^2.5 Hz."""

    decades = np.linspace(0, 3, 301)

    def margin(self, dip_at):
        magnitude = 10 ** (0.3 * np.cos(np.pi * self.decades))
        phase = -10 - 140 * np.exp(-(((self.decades - dip_at) / 0.3) ** 2))
        return pm.phase_margin(10 ** self.decades, magnitude * np.exp(1j * np.radians(phase)))

    def test_worse_crossing_first(self):
        margin, crossing = self.margin(dip_at=0.5)
        self.assertAlmostEqual(margin, 30, delta=1)
        self.assertAlmostEqual(np.log10(crossing), 0.5, delta=0.02)

    def test_worse_crossing_last(self):
        margin, crossing = self.margin(dip_at=2.5)
        self.assertAlmostEqual(margin, 30, delta=1)
        self.assertAlmostEqual(np.log10(crossing), 2.5, delta=0.02)


# ---------------------------------------------------------------- bad records
GOOD = "1 -0.9999 1e-5 1e-7 1e-8\n10 -0.999 1e-4 1e-6 1e-7\n100 -0.99 1e-3 1e-5 1e-6\n"


class BadRecords(unittest.TestCase):
    def test_good_rows_are_read(self):
        frequency, gain = pm.read_tian(write(GOOD))
        self.assertEqual(len(frequency), 3)
        self.assertGreater(abs(gain[0]), 1000)

    def test_missing_file(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(pm.main(["phase_margin.py", str(CASES / "no_such_record.txt")]), 1)

    def test_garbled_line(self):
        with self.assertRaises(pm.LoopGainError):
            pm.read_tian(write(GOOD.replace("-0.999 ", "-0.9x9 ")))

    def test_wrong_column_count(self):
        with self.assertRaises(pm.LoopGainError):
            pm.read_tian(write(GOOD.replace("1e-8\n", "1e-8 0\n")))

    def test_empty_file(self):
        with self.assertRaises(pm.LoopGainError):
            pm.read_tian(write(""))

    def test_not_finite(self):
        frequency, gain = two_pole(1e4, 10.0, 1.5e5)
        gain[50] = np.nan
        with self.assertRaises(pm.LoopGainError):
            pm.phase_margin(frequency, gain)

    def test_falling_frequency(self):
        frequency, gain = two_pole(1e4, 10.0, 1.5e5)
        with self.assertRaises(pm.LoopGainError):
            pm.phase_margin(frequency[::-1], gain[::-1])


# ---------------------------------------------------------------- injection in ngspice
class TianInNgspice(unittest.TestCase):
    """The two-run injection of the loop bench, on a loop whose margin is 60 deg."""

    def test_two_pole_loop(self):
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is needed for this test")
        with tempfile.TemporaryDirectory() as folder:
            subprocess.run([ngspice, "-b", str(CASES / "tian_two_pole.cir")], cwd=folder, check=True,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            output = io.StringIO()
            with redirect_stdout(output):
                self.assertEqual(pm.main(["phase_margin.py", str(Path(folder) / "tian.txt")]), 0)
        figure = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(figure["pm_deg"]), 60.0, delta=1.0)
        self.assertAlmostEqual(float(figure["crossover_khz"]), 86.5, delta=1.0)


if __name__ == "__main__":
    unittest.main()
