import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import cell_margins as bench  # noqa: E402
import sensitivity  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def steps(first_threshold, second_threshold, supply=1.2):
    """Two near-ideal inverters, 1 mV wide transitions, on a 1 mV grid."""
    inputs = [number * 0.001 for number in range(round(supply * 1000) + 1)]

    def inverter(x, threshold):
        return supply * min(1.0, max(0.0, (threshold + 0.0005 - x) / 0.001))
    return inputs, [inverter(x, first_threshold) for x in inputs], [inverter(x, second_threshold) for x in inputs]


class Butterfly(unittest.TestCase):
    def test_ideal_inverters(self):
        lobes = bench.noise_margins(*steps(0.6, 0.6))
        self.assertAlmostEqual(lobes[0], 0.6, delta=0.005)
        self.assertAlmostEqual(lobes[1], 0.6, delta=0.005)

    def test_unequal_lobes_in_both_orders(self):
        lobes = bench.noise_margins(*steps(0.4, 0.7))
        self.assertAlmostEqual(lobes[0], 0.4, delta=0.005)
        self.assertAlmostEqual(lobes[1], 0.7, delta=0.005)
        lobes = bench.noise_margins(*steps(0.7, 0.4))
        self.assertAlmostEqual(lobes[0], 0.7, delta=0.005)
        self.assertAlmostEqual(lobes[1], 0.4, delta=0.005)

    def test_worst_lobe_in_both_orders(self):
        self.assertEqual(bench.worst_lobe((0.16, 0.17), (0.0001, 0.0001)), 0)
        self.assertEqual(bench.worst_lobe((0.17, 0.16), (0.0001, 0.0001)), 1)
        self.assertEqual(bench.worst_lobe((0.16, 0.17), (0.0001, 0.0009)), 1)
        self.assertEqual(bench.worst_lobe((0.17, 0.16), (0.0009, 0.0001)), 0)

    def test_curves_file(self):
        rows = bench.read_curves("".join(f"{x:.3f} {x:.3f} {1.2 - x:.3f} {1.2 - x:.3f}\n"
                                         for x in [n * 0.1 for n in range(13)]))
        self.assertEqual(len(rows), 13)
        self.assertAlmostEqual(rows[2][1], 1.0)

    def test_bad_curves_fail(self):
        for text in ("0 0.1 1.1\n" * 20, "0 0.1 x 1.1\n" * 20, "0 0 1.2 1.2\n" * 3, ""):
            with self.subTest(text=text[:12]), self.assertRaises(bench.MarginError):
                bench.read_curves(text)


class OpenLoop(unittest.TestCase):
    def test_inverter_inputs_move_to_in(self):
        text = bench.open_loop(sensitivity.Cell(case("bitcell_small.spice")), {"pull_up_q": 3.0})
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt keyram_bitcell_open BL BLB WL VDDA VSS IN")
        self.assertIn("vshift_pull_up_q IN shifted_gate_pull_up_q -0.003", lines)
        self.assertIn("vshift_pull_down_qb IN shifted_gate_pull_down_qb 0", lines)
        self.assertIn("vshift_access_q WL shifted_gate_access_q 0", lines)
        self.assertTrue(any(line.startswith("xd N2 shifted_gate_pull_down_qb VSS VSS") for line in lines))
        self.assertEqual(lines[-1], ".ends keyram_bitcell_open")


class Figures(unittest.TestCase):
    def test_figure(self):
        self.assertAlmostEqual(bench.figure("a\nwrite_ns = 1.25\n", "write_ns"), 1.25)
        for log in ("a\n", "write_ns = 1\nwrite_ns = 2\n", "write_ns = x\n"):
            with self.subTest(log=log), self.assertRaises(bench.MarginError):
                bench.figure(log, "write_ns")


if __name__ == "__main__":
    unittest.main()
