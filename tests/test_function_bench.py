import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import function_bench as bench  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class State(unittest.TestCase):
    def test_last_point(self):
        state = bench.last_point(case("state_small.raw"))
        self.assertEqual(state["xdut.vdda"], 1.19)
        self.assertEqual(state["xdut.xarray.xc0_0.q"], 0.003)
        self.assertNotIn("vsupply#branch", state)

    def test_initial_conditions_skip_device_nodes(self):
        lines = bench.initial_conditions(bench.last_point(case("state_small.raw")))
        self.assertIn("v(xdut.vdda)=1.19", lines)
        self.assertIn("v(xdut.xarray.xc0_0.q)=0.003", lines)
        self.assertNotIn("#", lines)

    def test_bad_raw_files_fail(self):
        for name in ("state_no_values.raw", "state_garbled.raw"):
            with self.subTest(name=name), self.assertRaises(bench.BenchError):
                bench.last_point(case(name), name)
        with self.assertRaises(bench.BenchError):
            bench.last_point("not a raw file\n")


class Figures(unittest.TestCase):
    log = "Circuit: x\nerrors = 0\nvdda_at_read_mv = 1187.5\nsupply_current = 3\n"

    def test_known(self):
        found = bench.figures(self.log, ["errors", "vdda_at_read_mv"], "log")
        self.assertEqual(found, {"errors": 0.0, "vdda_at_read_mv": 1187.5})

    def test_missing_twice_and_garbled_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.figures(self.log, ["errors", "ones_pct"], "log")
        with self.assertRaises(bench.BenchError):
            bench.figures(self.log + "errors = 1\n", ["errors"], "log")
        with self.assertRaises(bench.BenchError):
            bench.figures("errors = \n", ["errors"], "log")


if __name__ == "__main__":
    unittest.main()
