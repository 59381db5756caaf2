#!/usr/bin/env python3
"""Unit tests of tools/bench_cpu.py's folder keys and table."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import bench_cpu  # noqa: E402


class RunKey(unittest.TestCase):
    def test_spec_run(self):
        key = bench_cpu.run_key("/ci/clean/build/signoff/grainlock/spec/lock/slow")
        self.assertEqual(key, ("grainlock", "lock", "slow"))

    def test_sample_keeps_its_corner(self):
        key = bench_cpu.run_key("/x/build/signoff/charge_pump/spec/pump_charge/fast_sample_7")
        self.assertEqual(key, ("charge_pump", "pump_charge", "fast_sample_7"))
        self.assertEqual(bench_cpu.corner_of(key[2]), "fast")

    def test_fault_and_extraction(self):
        fault = bench_cpu.run_key("/x/build/signoff/grainlock/faults/preset_wait_short/run/spec/logic/-")
        self.assertEqual(fault, ("grainlock", "fault preset_wait_short", "-"))
        cells = bench_cpu.run_key("/x/build/signoff/charge_pump/cells/cp_core")
        self.assertEqual(cells, ("charge_pump", "extract cp_core", "-"))

    def test_other_folder(self):
        self.assertIsNone(bench_cpu.run_key("/work/main"))
        self.assertIsNone(bench_cpu.run_key("/x/build/signoff/grainlock"))


class Summary(unittest.TestCase):
    def test_minutes_and_runs(self):
        # 100 ticks a second: 6000 ticks are one minute
        seen = {
            (1, 10): (("grainlock", "lock", "tt"), 6000),
            (2, 11): (("grainlock", "lock", "tt"), 12000),
            (3, 12): (("grainlock", "pump", "tt_sample_1"), 3000),
            (4, 13): (("grainlock", "pump", "tt_sample_2"), 3000),
            (5, 14): (("charge_pump", "pump_charge", "slow"), 24000),
        }
        lines = bench_cpu.summary(seen, 100)
        self.assertIn("grainlock lock tt 1 3.0", lines)
        self.assertIn("grainlock pump tt 2 1.0", lines)
        self.assertIn("charge_pump pump_charge slow 1 4.0", lines)
        self.assertIn("grainlock total - - 4.0", lines)
        self.assertIn("charge_pump total - - 4.0", lines)


if __name__ == "__main__":
    unittest.main()
