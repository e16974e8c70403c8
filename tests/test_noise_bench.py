import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import noise_bench as bench  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class Cut(unittest.TestCase):
    def test_flat_array(self):
        lines, q, qb = bench.target(case("array_flat_small.spice"))
        self.assertEqual((q, qb), ("xc7_7_q", "xc7_7_qb"))
        elements = bench.cut(lines, q, qb)
        self.assertEqual(elements[:6], [
            "X0 other out vdda vdda sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=1.5u",
            "X1 vdda in out vdda sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=1.5u",
            "X2 0 in out 0 sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u",
            "X3 other out 0 0 sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u",
            "X4 bitline 0 out 0 sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.2u",
            "X5 other 0 bitline 0 sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.2u"])
        self.assertEqual(elements[6:], ["Cw1 bitline out 9.7e-17", "Cw2 vdda out 7.87e-16",
                                        "Cw3 vdda other 7.87e-16", "Cw4 0 other 2.5e-16",
                                        "Cw5 0 out 6.3e-18", "Cw6 out other 4.0e-17"])

    def test_schematic_cell(self):
        lines, q, qb = bench.target(case("array_schematic_small.spice"))
        self.assertEqual((q, qb), ("q", "qb"))
        elements = bench.cut(lines, q, qb)
        self.assertEqual(len(elements), 6)
        self.assertTrue(elements[0].startswith("xpu_q out in vdda vdda sg13_lv_pmos w=1.5u l=1.5u"))
        self.assertTrue(elements[5].startswith("xpg_qb bitline 0 other 0 sg13_lv_nmos"))

    def test_missing_pull_up_fails(self):
        lines, q, qb = bench.target(case("array_flat_no_pull_up.spice"))
        with self.assertRaises(bench.NoiseError):
            bench.cut(lines, q, qb)

    def test_no_array_fails(self):
        with self.assertRaises(bench.NoiseError):
            bench.target(case("bitcell_small.spice"))

    def test_deck_drops_klu_and_keeps_the_header(self):
        text = bench.deck(".param vdd=1.2\n.options klu method=gear\n", ["X0 a b c d sg13_lv_nmos w=1u l=1u"])
        self.assertNotIn("klu", text.lower().replace("because klu", ""))
        self.assertIn(".options sparse", text)
        self.assertIn(".param vdd=1.2", text)


class Figures(unittest.TestCase):
    def test_known_log(self):
        values = bench.figures(case("noise_log_good.txt"))
        self.assertAlmostEqual(values["vn_mv"], 1.234)
        self.assertAlmostEqual(values["trip_mv"], 493.0)
        self.assertAlmostEqual(values["gain_db"], 18.1)

    def test_bad_logs_fail(self):
        for name in ("noise_log_missing.txt", "noise_log_garbled.txt"):
            with self.subTest(name=name), self.assertRaises(bench.NoiseError):
                bench.figures(case(name))

    def test_twice_fails(self):
        with self.assertRaises(bench.NoiseError):
            bench.figures(case("noise_log_good.txt") + case("noise_log_good.txt"))


if __name__ == "__main__":
    unittest.main()
