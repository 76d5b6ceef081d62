# ============================================================================
# test_bench_time.py    Bench time accounting on made-up run folders
# ============================================================================

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_time  # noqa: E402


def run(root, relative, start, seconds, log="run.log"):
    folder = root / relative
    folder.mkdir(parents=True, exist_ok=True)
    command, done = folder / f"{log}.cmd", folder / log
    command.write_text("ngspice -b run.sp\n")
    done.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(done, (start + seconds, start + seconds))


class Accounting(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())

    def test_sums_and_order(self):
        run(self.root, "spec/powerup/tt", 1000, 190)
        run(self.root, "spec/powerup/ss_cold", 1000, 210)
        run(self.root, "spec/loop/tt", 1000, 100, "command.log")
        run(self.root, "faults/sense_ratio/spec/startup/ss_cold", 1000, 500)
        rows, whole = bench_time.table(bench_time.runs(self.root))
        self.assertEqual(whole, 1000)
        self.assertEqual([(part, bench, count, seconds) for part, bench, count, seconds, _ in rows],
                         [("faults/sense_ratio", "startup", 1, 500), ("spec", "powerup", 2, 400), ("spec", "loop", 1, 100)])
        self.assertAlmostEqual(rows[1][4], 40.0)

    def test_order_follows_time_not_name(self):
        run(self.root, "spec/alpha/tt", 1000, 10)
        run(self.root, "spec/omega/tt", 1000, 90)
        rows, _ = bench_time.table(bench_time.runs(self.root))
        self.assertEqual([row[1] for row in rows], ["omega", "alpha"])

    def test_run_that_never_ended_fails(self):
        run(self.root, "spec/powerup/tt", 1000, 190)
        (self.root / "spec/powerup/tt/run.log").unlink()
        with self.assertRaises(bench_time.RunFolderError):
            bench_time.runs(self.root)

    def test_log_older_than_its_command_fails(self):
        run(self.root, "spec/powerup/tt", 1000, -5)
        with self.assertRaises(bench_time.RunFolderError):
            bench_time.runs(self.root)

    def test_empty_folder_fails(self):
        with self.assertRaises(bench_time.RunFolderError):
            bench_time.runs(self.root)

    def test_missing_folder_fails(self):
        with self.assertRaises(bench_time.RunFolderError):
            bench_time.runs(self.root / "nothing")


if __name__ == "__main__":
    unittest.main()
