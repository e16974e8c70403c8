import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import startup_bench as bench  # noqa: E402
import startup_stats as stats  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class Cells(unittest.TestCase):
    def test_known_log(self):
        bits = bench.parse_cells(case("cells_log_rows0to3.txt"))
        self.assertEqual(sum(bits), 64)
        self.assertEqual(bits[:16], [1] * 16)
        self.assertEqual(bits[-16:], [0] * 16)
        self.assertAlmostEqual(stats.fraction_ones_pct(bits), 25.0)

    def test_bad_logs_fail(self):
        for name in ("cells_log_missing.txt", "cells_log_garbled.txt", "cells_log_twice.txt"):
            with self.subTest(name=name), self.assertRaises(bench.BenchError):
                bench.parse_cells(case(name), name)

    def test_empty_log_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_cells("")


class Log(unittest.TestCase):
    def test_figures_and_batch_note_pass(self):
        self.assertFalse(bench.failed("errors = 3\nError: incomplete or empty netlist\n"))

    def test_errors_fail(self):
        self.assertTrue(bench.failed("Error: measure  t90  when(WHEN) : out of interval\n"))
        self.assertTrue(bench.failed("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"))


class Header(unittest.TestCase):
    def test_supply_temperature_and_seed(self):
        header = bench.header_at(case("header_small.spice"), vdd=1.08, temp=-40, seed=99991)
        self.assertIn(".param vdd=1.08\n", header)
        self.assertIn(".temp -40\n", header)
        self.assertIn("seed=99991 reltol=1e-4", header)
        self.assertNotIn("20002", header)

    def test_missing_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.header_at("* no header lines\n", vdd=1.0)


class Netlist(unittest.TestCase):
    def test_without_margin_drops_only_the_margin(self):
        text = bench.without_margin(case("body_small.cir"))
        self.assertNotIn("xmargin", text)
        self.assertNotIn("+ blb0 keyram_margin", text)
        self.assertIn("cmid mid 0 5f", text)
        self.assertLess(text.index("xarray"), text.index("xswitch"))
        self.assertLess(text.index("rwltap_open wltap 0"), text.index(".control"))

    def test_without_margin_needs_one_instance(self):
        with self.assertRaises(bench.BenchError):
            bench.without_margin("xarray a keyram_array\n.control\n.endc\n")

    def test_zero_skew_ties_the_tap(self):
        netlist = bench.zero_skew(case("netlist_small.spice"))
        margin = netlist[:netlist.index(".ends keyram_margin")]
        self.assertIn("xtap BLB0 off VDDA VDDA sg13_lv_pmos", margin)
        self.assertIn("xtop VDDA BLTAP VSS rppd", margin)
        self.assertIn("xmiddle BLTAP WLTAP VSS rppd", margin)

    def test_zero_skew_needs_a_tap(self):
        with self.assertRaises(bench.BenchError):
            bench.zero_skew(".subckt keyram_margin A\n.ends keyram_margin\n")


if __name__ == "__main__":
    unittest.main()
