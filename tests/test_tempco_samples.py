# ============================================================================
# test_tempco_samples.py    Tempco sample record on made-up run logs
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tempco_samples  # noqa: E402

TEMPERATURES = (-40, -15, 10, 35, 60, 85)


def write_run(root, name, code, vref, offset, printed=True):
    folder = root / name
    folder.mkdir(parents=True)
    lines = []
    for celsius, level, left in zip(TEMPERATURES, vref, offset):
        lines.append(f"point {celsius} C at 1.2E-05 s: {level + 1e-5:.6g} {level:.6g} {level:.6g}")
        lines.append(f"Q1 VBE at {celsius} C: 0.6 V")
        lines.append(f"B - A at {celsius} C: {left:.6e} V")
    if printed:
        box = 1e6 * (max(vref) - min(vref)) / (0.5 * (max(vref) + min(vref))) / 125
        lines += [f"trim_code = {code:.10e}", f"vref_max = {max(vref):.10e}",
                  f"vref_min = {min(vref):.10e}", f"tc_ppm = {box:.10e}"]
    else:
        lines.append("Error: 1 points stopped early or did not settle")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def ramp(start, rise):
    return [start + rise * index / 5 for index in range(6)]


class Record(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        write_run(self.root, "ss_cold", 31, ramp(0.603, 0.002), [1e-5] * 6)

    def test_known_box(self):
        write_run(self.root, "ss_cold_sample_1", 23, ramp(0.6044, 0.005), ramp(2e-5, 5e-4))
        run = tempco_samples.read_run(self.root / "ss_cold_sample_1" / "run.log")
        self.assertEqual(run["code"], 23)
        self.assertAlmostEqual(run["tc_ppm"], 1e6 * 0.005 / 0.6069 / 125, places=3)
        self.assertAlmostEqual(run["vref"][85], 0.6094, places=9)
        self.assertAlmostEqual((run["offset"][85] - run["offset"][-40]) * 1e6, 500.0, places=3)

    def test_worst_in_both_orders(self):
        low = {"tc_ppm": 12.0}
        high = {"tc_ppm": 61.5}
        self.assertEqual(tempco_samples.worst([("a", low), ("b", high)]), ("b", 61.5))
        self.assertEqual(tempco_samples.worst([("b", high), ("a", low)]), ("b", 61.5))

    def test_first_sample_worst_over_budget(self):
        write_run(self.root, "ss_cold_sample_1", 40, ramp(0.609, -0.004), [0.0] * 6)
        write_run(self.root, "ss_cold_sample_2", 30, ramp(0.603, 0.001), [0.0] * 6)
        lines, failed = tempco_samples.record(self.root, "ss_cold", 2, 48, 60)
        self.assertIn("worst sample: ss_cold_sample_1, 52.7", "\n".join(lines))
        self.assertIn("above 48 ppm/C (budget): ss_cold_sample_1 52.7", "\n".join(lines))
        self.assertFalse(failed)

    def test_over_limit_fails(self):
        write_run(self.root, "ss_cold_sample_1", 23, ramp(0.6044, 0.005), [0.0] * 6)
        lines, failed = tempco_samples.record(self.root, "ss_cold", 1, 48, 60)
        self.assertTrue(failed)
        self.assertIn("above 60 ppm/C (limit): ss_cold_sample_1 65.", "\n".join(lines))

    def test_stopped_sample_is_listed(self):
        write_run(self.root, "ss_cold_sample_1", 30, ramp(0.603, 0.001), [0.0] * 6)
        write_run(self.root, "ss_cold_sample_2", 30, ramp(0.603, 0.001), [0.0] * 6, printed=False)
        lines, failed = tempco_samples.record(self.root, "ss_cold", 3, 48, 60)
        text = "\n".join(lines)
        self.assertTrue(failed)
        self.assertIn("stopped: ss_cold_sample_2, ss_cold_sample_3", text)
        self.assertIn("stopped: Error: 1 points stopped early", text)
        self.assertIn("stopped: not run", text)
        self.assertIn("over 1 of 3 samples", text)

    def test_garbled_figure_is_stopped(self):
        write_run(self.root, "ss_cold_sample_1", 30, ramp(0.603, 0.001), [0.0] * 6)
        log = self.root / "ss_cold_sample_1" / "run.log"
        log.write_text(log.read_text().replace("tc_ppm = ", "tc_ppm = nanx"))
        run = tempco_samples.read_run(log)
        self.assertIsNone(run["tc_ppm"])
        self.assertIn("tc_ppm unreadable", run["stopped"])

    def test_missing_folder_fails(self):
        with self.assertRaises(tempco_samples.RunLogError):
            tempco_samples.record(self.root / "absent", "ss_cold", 30, 48, 60)
        with self.assertRaises(tempco_samples.RunLogError):
            tempco_samples.record(self.root, "ff_hot", 30, 48, 60)


if __name__ == "__main__":
    unittest.main()
