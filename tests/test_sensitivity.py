import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import sensitivity as bench  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class CellParsing(unittest.TestCase):
    def test_devices_found_by_their_connections(self):
        cell = bench.Cell(case("bitcell_small.spice"))
        names = {label: fields[0] for label, fields in cell.devices.items()}
        self.assertEqual(names, {"pull_up_q": "xa", "pull_up_qb": "xb", "pull_down_q": "xc",
                                 "pull_down_qb": "xd", "access_q": "xe", "access_qb": "xf"})
        self.assertEqual(cell.node, {"q": "n1", "qb": "n2"})
        self.assertEqual(cell.size("pull_down_q"), (0.2, 0.13))

    def test_project_cell(self):
        cell = bench.Cell(case("../../cells/keyram_bitcell.spice"))
        self.assertEqual(cell.devices["pull_up_q"][0], "xpu_q")
        self.assertEqual(cell.devices["access_qb"][0], "xpg_qb")

    def test_sigma_from_the_kit_coefficient(self):
        cell = bench.Cell(case("bitcell_small.spice"))
        self.assertAlmostEqual(cell.sigma_mv("pull_down_q"), 3.9 / (0.2 * 0.13) ** 0.5, places=6)
        self.assertAlmostEqual(cell.sigma_mv("pull_up_qb"), 2.2 / 0.4, places=6)

    def test_bad_cells_fail(self):
        for name in ("bitcell_five_devices.spice", "bitcell_crossed_gate.spice", "decision_high.txt"):
            with self.subTest(name=name), self.assertRaises(bench.SensitivityError):
                bench.Cell(case(name))

    def test_missing_file_fails(self):
        with self.assertRaises(bench.SensitivityError):
            bench.read(os.path.join(HERE, "cases", "no_such_cell.spice"))


class Shift(unittest.TestCase):
    def test_offsets_weaken_both_kinds(self):
        text = bench.Cell(case("bitcell_small.spice")).shifted({"pull_down_q": 5.0, "pull_up_qb": 2.0})
        lines = text.splitlines()
        self.assertIn("vshift_pull_down_q N2 shifted_gate_pull_down_q 0.005", lines)
        self.assertIn("vshift_pull_up_qb N1 shifted_gate_pull_up_qb -0.002", lines)
        self.assertIn("vshift_access_q WL shifted_gate_access_q 0", lines)
        device = [line for line in lines if line.startswith("xc ")][0]
        self.assertTrue(device.startswith("xc N1 shifted_gate_pull_down_q VSS VSS sg13_lv_nmos w=0.2u"))
        self.assertIn("ps=1u", device)
        self.assertEqual(lines[0], ".subckt keyram_bitcell BL BLB WL VDDA VSS")
        self.assertEqual(lines[-1], ".ends keyram_bitcell")

    def test_unknown_device_fails(self):
        with self.assertRaises(bench.SensitivityError):
            bench.Cell(case("bitcell_small.spice")).shifted({"pull_down_x": 1.0})


class Decision(unittest.TestCase):
    def test_known_logs(self):
        self.assertEqual(bench.parse_decision(case("decision_high.txt"), 1.08), 1)
        self.assertEqual(bench.parse_decision(case("decision_low.txt"), 1.32), -1)

    def test_bad_logs_fail(self):
        for name in ("decision_undecided.txt", "decision_garbled.txt", "decision_nan.txt", "decision_missing.txt"):
            with self.subTest(name=name), self.assertRaises(bench.SensitivityError):
                bench.parse_decision(case(name), 1.2)

    def test_twice_fails(self):
        with self.assertRaises(bench.SensitivityError):
            bench.parse_decision(case("decision_high.txt") + case("decision_low.txt"), 1.2)


class Bisection(unittest.TestCase):
    def test_rising_and_falling(self):
        self.assertAlmostEqual(bench.bisect(lambda x: x > 3.217, -60, 60), 3.217, delta=0.02)
        self.assertAlmostEqual(bench.bisect(lambda x: x < -7.5, -60, 60), -7.5, delta=0.02)

    def test_no_tie_fails(self):
        with self.assertRaises(bench.SensitivityError):
            bench.bisect(lambda x: True, -60, 60)

    def test_known_linear_cell(self):
        known = {"pull_down_q": 1.0, "pull_down_qb": -1.0, "pull_up_q": -0.25, "access_qb": 0.04}
        for label, value in known.items():
            if label == bench.REFERENCE:
                continue
            with self.subTest(label=label):
                def decides(offset):
                    return known[label] * bench.SHIFT_MV + offset > 0
                tie = bench.bisect(decides, -bench.BRACKET_MV, bench.BRACKET_MV)
                self.assertAlmostEqual(bench.weight(tie), value, delta=0.005)

    def test_weight_sign(self):
        self.assertAlmostEqual(bench.weight(10.0), -1.0)
        self.assertAlmostEqual(bench.weight(-2.5), 0.25)


if __name__ == "__main__":
    unittest.main()
