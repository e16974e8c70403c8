import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import startup_stats as stats  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "startup_stats.py")


def case(name):
    return os.path.join(CASES, name)


def with_cells(cells):
    bits = [0] * stats.CELLS
    for cell in cells:
        bits[cell] = 1
    return bits


class FractionOnes(unittest.TestCase):
    def test_quarter(self):
        self.assertAlmostEqual(stats.fraction_ones_pct(stats.read_bits(case("bits_rows0to3.txt"))), 25.0)

    def test_inverted_is_three_quarters(self):
        bits = [1 - bit for bit in stats.read_bits(case("bits_rows0to3.txt"))]
        self.assertAlmostEqual(stats.fraction_ones_pct(bits), 75.0)

    def test_volts_threshold(self):
        volts = [1.19] * 10 + [0.01] * 246
        self.assertEqual(sum(stats.bits_from_volts(volts, 1.2)), 10)


class Distance(unittest.TestCase):
    def test_fhd_known(self):
        a = stats.read_bits(case("bits_rows0to3.txt"))
        b = stats.read_bits(case("bits_rows2to5.txt"))
        self.assertAlmostEqual(stats.fhd_pct(a, b), 25.0)
        self.assertAlmostEqual(stats.fhd_pct(b, a), 25.0)
        self.assertAlmostEqual(stats.agreement_pct(a, b), 75.0)

    def test_fhd_identical(self):
        a = stats.read_bits(case("bits_rows0to3.txt"))
        self.assertEqual(stats.fhd_pct(a, a), 0.0)

    def test_worst_in_both_orders(self):
        enrollment = with_cells([])
        low = with_cells(range(10))
        high = with_cells(range(20))
        self.assertEqual(stats.worst_fhd(enrollment, {"cold": low, "hot": high}), ("hot", 100.0 * 20 / 256))
        self.assertEqual(stats.worst_fhd(enrollment, {"hot": high, "cold": low}), ("hot", 100.0 * 20 / 256))
        self.assertEqual(stats.worst_fhd(enrollment, {"cold": high, "hot": low}), ("cold", 100.0 * 20 / 256))


class Margining(unittest.TestCase):
    def test_no_flip_is_full_coverage(self):
        self.assertEqual(stats.coverage_pct(set(), {1, 2}), 100.0)

    def test_one_flip_caught_or_missed(self):
        self.assertEqual(stats.coverage_pct({5}, {5, 9}), 100.0)
        self.assertEqual(stats.coverage_pct({5}, {9}), 0.0)

    def test_several_flips(self):
        self.assertEqual(stats.coverage_pct({1, 2, 3, 4}, {1, 2, 3, 8, 9}), 75.0)

    def test_flips_union_over_corners(self):
        enrollment = with_cells([])
        corners = [with_cells([1, 2]), with_cells([2, 3])]
        self.assertEqual(stats.flipped_cells(enrollment, corners), {1, 2, 3})

    def test_flagged_union_over_passes(self):
        normal = with_cells([0, 1])
        toward_zero = with_cells([0])
        toward_one = with_cells([0, 1, 7])
        flagged = stats.flagged_cells(normal, [toward_zero, toward_one])
        self.assertEqual(flagged, {1, 7})
        self.assertAlmostEqual(stats.flagged_pct(flagged), 100.0 * 2 / 256)


class MaskedFhd(unittest.TestCase):
    def test_known_answer(self):
        enrollment = with_cells([])
        corners = {"hot": with_cells([1, 2, 3, 4])}
        name, pct = stats.masked_fhd(enrollment, corners, {1, 2, 9, 10, 11, 12})
        self.assertEqual(name, "hot")
        self.assertAlmostEqual(pct, 100.0 * 2 / 250)

    def test_worst_in_both_orders(self):
        enrollment = with_cells([])
        few = with_cells([1, 2, 3])
        many = with_cells([1, 2, 3, 4, 5])
        flagged = {1, 2}
        self.assertEqual(stats.masked_fhd(enrollment, {"cold": few, "hot": many}, flagged),
                         ("hot", 100.0 * 3 / 254))
        self.assertEqual(stats.masked_fhd(enrollment, {"hot": many, "cold": few}, flagged),
                         ("hot", 100.0 * 3 / 254))
        self.assertEqual(stats.masked_fhd(enrollment, {"cold": many, "hot": few}, flagged)[0], "cold")

    def test_worst_is_taken_after_the_mask(self):
        enrollment = with_cells([])
        covered = with_cells(range(10))
        missed = with_cells([20])
        name, pct = stats.masked_fhd(enrollment, {"cold": covered, "hot": missed}, set(range(10)))
        self.assertEqual(name, "hot")
        self.assertAlmostEqual(pct, 100.0 / 246)

    def test_every_flip_flagged(self):
        enrollment = with_cells([0, 5])
        corner = with_cells([5, 6])
        self.assertEqual(stats.masked_fhd(enrollment, {"lh": corner}, {0, 6, 7}), ("lh", 0.0))

    def test_no_unflagged_cell(self):
        enrollment = with_cells([])
        corner = with_cells(range(40))
        self.assertEqual(stats.masked_fhd(enrollment, {"lh": corner}, set(range(stats.CELLS))), ("lh", 0.0))

    def test_garbled_input_fails(self):
        enrollment = with_cells([])
        corner = with_cells([1])
        for flagged in ({-1}, {stats.CELLS}, {"3"}):
            with self.subTest(flagged=flagged), self.assertRaises(stats.BitsError):
                stats.masked_fhd(enrollment, {"lh": corner}, flagged)
        with self.assertRaises(stats.BitsError):
            stats.masked_fhd(enrollment, {}, {1})
        with self.assertRaises(stats.BitsError):
            stats.masked_fhd(enrollment, {"lh": corner[:-1]}, {1})

    def test_command_prints_masked_fhd(self):
        result = subprocess.run([sys.executable, SCRIPT, "margining", "--enrollment", case("bits_rows0to3.txt"),
                                 "--corner", case("bits_rows2to5.txt"), "--skewed", case("bits_rows0to3.txt")],
                                capture_output=True, text=True, check=True)
        self.assertIn("masked_fhd_pct = 25\n", result.stdout)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(stats.BitsError):
            stats.read_bits(case("no_such_file.txt"))

    def test_garbled_files(self):
        for name in ("bits_short_row.txt", "bits_bad_character.txt", "bits_fifteen_rows.txt"):
            with self.subTest(name=name), self.assertRaises(stats.BitsError):
                stats.read_bits(case(name))

    def test_wrong_length(self):
        with self.assertRaises(stats.BitsError):
            stats.fraction_ones_pct([1] * 255)

    def test_command_fails_on_garbled(self):
        result = subprocess.run([sys.executable, SCRIPT, "ones", case("bits_bad_character.txt")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("ones_pct", result.stdout)

    def test_command_prints_figure(self):
        result = subprocess.run([sys.executable, SCRIPT, "ones", case("bits_rows0to3.txt")],
                                capture_output=True, text=True, check=True)
        self.assertEqual(result.stdout.strip(), "ones_pct = 25")


if __name__ == "__main__":
    unittest.main()
