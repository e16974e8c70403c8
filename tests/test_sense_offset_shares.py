import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import sense_offset_shares as shares  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def switched_off(text):
    """Names of the devices that carry mm_ok=0."""
    return {line.split()[0] for line in text.splitlines() if "mm_ok=0" in line}


SENSE_DEVICES = {"xtail", "xin_bl", "xin_blb", "xrst_dil", "xrst_dir", "xtop_l", "xtop_r", "xlatch_pl",
                 "xlatch_pr", "xlatch_nl", "xlatch_nr", "xhold_l", "xhold_r", "xout_p", "xout_n"}


class MismatchGroups(unittest.TestCase):
    def test_one_group_keeps_its_mismatch(self):
        text = shares.with_mismatch_only(case("sense_cells_small.spice"), "hold")
        self.assertEqual(switched_off(text), SENSE_DEVICES - {"xhold_l", "xhold_r"})

    def test_output_group_is_the_rest(self):
        text = shares.with_mismatch_only(case("sense_cells_small.spice"), "output")
        self.assertEqual(switched_off(text), SENSE_DEVICES - {"xout_p", "xout_n"})

    def test_all_leaves_the_netlist_unchanged(self):
        text = shares.with_mismatch_only(case("sense_cells_small.spice"), "all")
        self.assertEqual(text, case("sense_cells_small.spice"))

    def test_other_cells_untouched(self):
        text = shares.with_mismatch_only(case("sense_cells_small.spice"), "tail")
        self.assertIn("xin_bl A B 0 0 sg13_lv_nmos w=1u l=0.13u\n", text)

    def test_switch_goes_before_a_comment(self):
        text = shares.with_mismatch_only(case("sense_cells_small.spice"), "hold")
        self.assertIn("w=1.25u l=0.4u mm_ok=0 $ input pair", text)

    def test_project_cells(self):
        with open(os.path.join(HERE, "..", "cells", "keyram_sense_input.spice")) as handle:
            cells = handle.read()
        with open(os.path.join(HERE, "..", "cells", "keyram_sense.spice")) as handle:
            cells += handle.read()
        text = shares.with_mismatch_only(cells, "input_pair")
        self.assertNotIn("xin_bl", " ".join(switched_off(text)))
        self.assertIn("xhold_l", switched_off(text))

    def test_missing_device_fails(self):
        with self.assertRaises(shares.SharesError):
            shares.with_mismatch_only(case("sense_cells_no_hold_r.spice"), "hold")

    def test_unknown_group_fails(self):
        with self.assertRaises(shares.SharesError):
            shares.with_mismatch_only(case("sense_cells_small.spice"), "latch")


class Figures(unittest.TestCase):
    def test_known_log(self):
        figures = shares.parse_figures(case("sense_offset_log.txt"))
        self.assertEqual(figures["offset_sigma_mv"], 16.8195)
        self.assertEqual(figures["offset_mean_mv"], 0.634766)

    def test_garbled_log_fails(self):
        with self.assertRaises(shares.SharesError):
            shares.parse_figures(case("sense_offset_log_garbled.txt"))

    def test_undecided_read_fails(self):
        with self.assertRaises(shares.SharesError):
            shares.parse_figures(case("sense_offset_log_undecided.txt"))

    def test_error_fails(self):
        with self.assertRaises(shares.SharesError):
            shares.parse_figures("Error: no such vector\n" + case("sense_offset_log.txt"))

    def test_root_sum_square(self):
        self.assertAlmostEqual(shares.root_sum_square([3.0, 4.0]), 5.0)
        self.assertAlmostEqual(shares.root_sum_square([4.0, 3.0]), 5.0)

    def test_largest_in_both_orders(self):
        self.assertEqual(shares.largest([("hold", 7.2), ("latch_pmos", 10.9)]), "latch_pmos")
        self.assertEqual(shares.largest([("latch_pmos", 10.9), ("hold", 7.2)]), "latch_pmos")

    def test_no_shares_fails(self):
        with self.assertRaises(shares.SharesError):
            shares.largest([])


if __name__ == "__main__":
    unittest.main()
