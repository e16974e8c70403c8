import os
import random
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_bench as bench  # noqa: E402
import model_train as train  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def synthetic_terms(seed=5):
    draw = random.Random(seed)
    terms = {}
    for level in bench.LEVELS:
        terms["pull_up", level] = [draw.gauss(0, 0.01) for _ in range(256)]
        terms["pull_down", level] = [draw.gauss(0, 0.04) for _ in range(256)]
    return terms


class DcTerms(unittest.TestCase):
    def test_known_log(self):
        terms, split = bench.parse_dc(case("model_dc_small.txt"), levels=(0.4,))
        # pull-down slope 2 uA/V: a cell current difference of (index - 128) nA is (index - 128) * 0.5 mV
        self.assertAlmostEqual(terms["pull_down", 0.4][0], -0.064, places=9)
        self.assertAlmostEqual(terms["pull_down", 0.4][255], 0.0635, places=9)
        self.assertAlmostEqual(terms["pull_down", 0.4][16 * 8 + 1], 0.0005, places=9)
        # pull-up slope -2 uA/V and a difference of 2 nA: a stronger Q side pull-up of 1 mV
        self.assertTrue(all(abs(value - 0.001) < 1e-9 for value in terms["pull_up", 0.4]))
        self.assertAlmostEqual(split[0.4], 0.002, places=9)
        bench.check_split(split, 0.4, "dc")
        with self.assertRaises(bench.ModelError):
            bench.check_split({0.4: 0.25}, 0.4, "dc")

    def test_bad_logs_fail(self):
        for name in ("model_dc_missing_row.txt", "model_dc_garbled.txt"):
            with self.subTest(name=name), self.assertRaises(bench.ModelError):
                bench.parse_dc(case(name), name, levels=(0.4,))

    def test_missing_level_fails(self):
        with self.assertRaises(bench.ModelError):
            bench.parse_dc(case("model_dc_small.txt"), levels=(0.4, 0.45))

    def test_empty_log_fails(self):
        with self.assertRaises(bench.ModelError):
            bench.parse_dc("", levels=(0.4,))


class Agreement(unittest.TestCase):
    def test_signs(self):
        self.assertEqual(bench.signs([0.002, -0.001, 0.0005, -0.003] * 64)[:4], [1, 0, 1, 0])
        self.assertEqual(bench.signs([0.002, -0.001] * 128, skew=0.0015)[:2], [1, 1])

    def test_known_agreement(self):
        imbalance = [(-1) ** i * (1 + i) * 1e-4 for i in range(256)]
        bits = bench.signs(imbalance)
        self.assertAlmostEqual(bench.agreement_pct(bits, bits), 100.0)
        # eight cells wrong of 256
        wrong = list(bits)
        for i in range(0, 64, 8):
            wrong[i] = 1 - wrong[i]
        self.assertAlmostEqual(bench.agreement_pct(wrong, bits), 96.875)
        # a swapped sign agrees on no cell
        self.assertAlmostEqual(bench.agreement_pct(bench.signs([-value for value in imbalance]), bits), 0.0)

    def test_wrong_length_fails(self):
        with self.assertRaises(bench.stats.BitsError):
            bench.agreement_pct([1] * 255, [1] * 256)

    def test_noise_flips_near_ties_only(self):
        imbalance = [0.05 if i % 2 else -0.05 for i in range(256)]
        self.assertEqual(bench.signs(imbalance, sigma=0.001, seed=3), bench.signs(imbalance))
        near = [0.0001 if i % 2 else -0.0001 for i in range(256)]
        self.assertGreater(bench.agreement_pct(bench.signs(near), bench.signs(near, sigma=0.01, seed=3)), 0)
        self.assertLess(bench.agreement_pct(bench.signs(near), bench.signs(near, sigma=0.01, seed=3)), 80)


class Fit(unittest.TestCase):
    def check(self, pull_up, offset_mv, level):
        terms = synthetic_terms()
        truth = bench.Weights("tt", 1.2, 27, level, pull_up, 1.0, offset_mv)
        bits = bench.signs(truth.imbalance(terms))
        found_level, found_pull_up, found_pull_down, found_offset = bench.fit(terms, bits)
        self.assertEqual(found_level, level)
        self.assertEqual(found_pull_down, 1.0)
        self.assertLess(abs(found_pull_up - pull_up), 0.3)
        self.assertLess(abs(found_offset - offset_mv), 1.5)
        fitted = bench.Weights("tt", 1.2, 27, found_level, found_pull_up, 1.0, found_offset)
        self.assertEqual(bench.agreement_pct(bench.signs(fitted.imbalance(terms)), bits), 100.0)

    def test_positive_pull_up(self):
        self.check(1.5, 3.0, 0.4)

    def test_negative_pull_up(self):
        self.check(-1.5, -3.0, 0.45)

    def test_wrong_length_fails(self):
        with self.assertRaises(bench.stats.BitsError):
            bench.fit(synthetic_terms(), [1] * 100)


class WeightsTable(unittest.TestCase):
    def test_known_table(self):
        table = bench.parse_weights(case("model_weights_good.txt"))
        weights = bench.weights_for(table, "ss", 1.08, -40, "corner")
        self.assertEqual((weights.level, weights.pull_up, weights.offset_mv), (0.45, -0.2, -1.5))
        terms = {("pull_up", 0.45): [0.01] * 256, ("pull_down", 0.45): [0.004] * 256}
        self.assertAlmostEqual(weights.imbalance(terms)[0], -0.002 + 0.004 - 0.0015)

    def test_round_trip(self):
        table = bench.parse_weights(case("model_weights_good.txt"))
        again = bench.parse_weights(bench.format_weights(table.values()))
        self.assertEqual(sorted(again), sorted(table))

    def test_missing_condition_fails(self):
        table = bench.parse_weights(case("model_weights_good.txt"))
        with self.assertRaises(bench.ModelError):
            bench.weights_for(table, "ff", 1.32, 125, "corner")

    def test_bad_tables_fail(self):
        for name in ("model_weights_garbled.txt", "model_weights_short.txt", "model_weights_twice.txt",
                     "model_weights_level.txt"):
            with self.subTest(name=name), self.assertRaises(bench.ModelError):
                bench.parse_weights(case(name), name)
        with self.assertRaises(bench.ModelError):
            bench.parse_weights("# nothing\n")


class Reads(unittest.TestCase):
    def test_bit_order(self):
        bits = bench.parse_reads(case("model_reads_diagonal.txt"))
        self.assertEqual([i for i, bit in enumerate(bits) if bit], [17 * r for r in range(16)])

    def test_bad_reads_fail(self):
        for name in ("model_reads_unknown.txt", "model_reads_missing_row.txt", "model_reads_misuse.txt",
                     "model_reads_timeout.txt"):
            with self.subTest(name=name), self.assertRaises(bench.ModelError):
                bench.parse_reads(case(name), name)

    def test_imbalance_file(self):
        lines = bench.format_imbalance([i * 1e-4 for i in range(256)]).splitlines()
        self.assertEqual(len(lines), 256)
        self.assertEqual(lines[17].split()[:2], ["1", "1"])
        self.assertAlmostEqual(float(lines[17].split()[2]), 0.0017)
        with self.assertRaises(bench.ModelError):
            bench.format_imbalance([float("nan")] * 256)


class Sensitivity(unittest.TestCase):
    def test_recorded_weights(self):
        table = train.parse_sensitivity(case("model_sensitivity_small.txt"))
        # the pull-up term counts a stronger Q side pull-up, the sensitivity run a weaker one
        self.assertAlmostEqual(train.sensitivity_pull_up(table, 1.08, 125), 0.2219)
        self.assertAlmostEqual(train.sensitivity_pull_up(table, 1.2, 125), (0.2219 + 0.2014) / 2)
        self.assertAlmostEqual(train.sensitivity_pull_up(table, 1.2, -40), -0.1838)

    def test_outside_fails(self):
        table = train.parse_sensitivity(case("model_sensitivity_small.txt"))
        with self.assertRaises(train.TrainError):
            train.sensitivity_pull_up(table, 1.4, 27)
        with self.assertRaises(train.TrainError):
            train.parse_sensitivity("temp_c  vdd_v  pull_up_q\n")

    def test_conditions(self):
        self.assertEqual(train.needed(["tt", "ff"]), [("tt", 1.2, 27), ("ff", 1.32, 125), ("tt", 1.2, 125),
                                                       ("ff", 1.2, 27)])


if __name__ == "__main__":
    unittest.main()
