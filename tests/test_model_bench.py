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


# the edge columns' Q nodes carry 0.09 fF more to ground, as in the extracted array
EDGE_RAMP = [0.09 if i % 16 in (0, 15) else 0.0 for i in range(256)]

# a ramp term spread over every cell, so that a fit can tell its weight
SPREAD_RAMP = [draw.gauss(0, 0.3) for draw in [random.Random(7)] for _ in range(256)]


class DcTerms(unittest.TestCase):
    def test_known_log(self):
        terms, split = bench.parse_dc(case("model_dc_small.txt"), levels=(0.4,))
        # pull-down log slope 20 /V: a cell current ratio of exp((index - 128) / 100) is (index - 128) * 0.5 mV
        self.assertAlmostEqual(terms["pull_down", 0.4][0], -0.064, places=9)
        self.assertAlmostEqual(terms["pull_down", 0.4][255], 0.0635, places=9)
        self.assertAlmostEqual(terms["pull_down", 0.4][16 * 8 + 1], 0.0005, places=9)
        # pull-up log slope -10 /V and a ratio of exp(0.01): a stronger Q side pull-up of 1 mV
        self.assertTrue(all(abs(value - 0.001) < 1e-9 for value in terms["pull_up", 0.4]))
        self.assertAlmostEqual(split[0.4], 0.002, places=9)
        bench.check_split(split, 0.4, "dc")
        with self.assertRaises(bench.ModelError):
            bench.check_split({0.4: 0.25}, 0.4, "dc")

    def test_reference_current_does_not_scale(self):
        # the reference cell's own mismatch scales its currents, not its logarithmic slope
        text = case("model_dc_small.txt")
        scaled = text.replace("i(vref_bl) = 1.105170918e-07", "i(vref_bl) = 5.525854590e-07")
        scaled = scaled.replace("i(vref_bl) = 9.048374180e-08", "i(vref_bl) = 4.524187090e-07")
        self.assertNotEqual(scaled, text)
        self.assertEqual(bench.parse_dc(scaled, levels=(0.4,))[0], bench.parse_dc(text, levels=(0.4,))[0])

    def test_sign_changes_fail(self):
        text = case("model_dc_small.txt")
        for old, new in (("i(vref_bl) = 9.048374180e-08", "i(vref_bl) = -9.048374180e-08"),
                         ("i(vblb0) = 1.000000000e-07", "i(vblb0) = -1.000000000e-07")):
            with self.subTest(line=new), self.assertRaises(bench.ModelError):
                bench.parse_dc(text.replace(old, new, 1), levels=(0.4,))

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


class RampTerm(unittest.TestCase):
    def test_known_netlist(self):
        ramp = bench.ramp_term(case("model_ramp_small.spice"))
        self.assertEqual(len(ramp), 256)
        # 90 aF from Q and 10 aF from QB to VSS
        self.assertAlmostEqual(ramp[0], 0.08, places=9)
        # a wordline holds QB of row 3, column 15
        self.assertAlmostEqual(ramp[16 * 3 + 15], -0.05, places=9)
        # coupling to VDDA, a bitline or another cell's node rises with the ramp
        self.assertEqual(ramp[16 * 5 + 5], 0.0)
        self.assertEqual(ramp[16 * 5 + 6], 0.0)
        self.assertEqual(ramp[16 * 9 + 2], 0.0)
        self.assertEqual(sum(1 for value in ramp if value), 2)

    def test_numbers(self):
        self.assertAlmostEqual(bench.spice_number("95a"), 9.5e-17)
        self.assertAlmostEqual(bench.spice_number("0.05f"), 5e-17)
        self.assertAlmostEqual(bench.spice_number("1.2e-15"), 1.2e-15)
        self.assertAlmostEqual(bench.spice_number("2meg"), 2e6)
        with self.assertRaises(ValueError):
            bench.spice_number("tiny")

    def test_bad_netlists_fail(self):
        for name in ("model_ramp_missing_cell.spice", "model_ramp_garbled.spice"):
            with self.subTest(name=name), self.assertRaises(bench.ModelError):
                bench.ramp_term(case(name), name)
        with self.assertRaises(bench.ModelError):
            bench.ramp_term(case("array_flat_small.spice"))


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
    def check(self, pull_up, ramp, offset_mv, level):
        terms = synthetic_terms()
        truth = bench.Weights("tt", 1.2, 27, level, pull_up, 1.0, ramp, offset_mv)
        bits = bench.signs(truth.imbalance(terms, SPREAD_RAMP))
        found_level, found_pull_up, found_pull_down, found_ramp, found_offset = bench.fit(terms, bits, SPREAD_RAMP)
        self.assertEqual(found_level, level)
        self.assertEqual(found_pull_down, 1.0)
        self.assertLess(abs(found_pull_up - pull_up), 0.3)
        self.assertLess(abs(found_ramp - ramp), abs(ramp) / 2)
        self.assertLess(abs(found_offset - offset_mv), 1.5)
        fitted = bench.Weights("tt", 1.2, 27, found_level, found_pull_up, 1.0, found_ramp, found_offset)
        self.assertEqual(bench.agreement_pct(bench.signs(fitted.imbalance(terms, SPREAD_RAMP)), bits), 100.0)

    def test_positive_weights(self):
        self.check(1.5, 60.0, 3.0, 0.4)

    def test_negative_weights(self):
        self.check(-1.5, -60.0, -3.0, 0.45)

    def test_misses_known(self):
        # ones at -2 and +1 mV, zeros at -1 and +3 mV: at no offset one of each side is wrong
        values = [-0.002, 0.001, -0.001, 0.003]
        bits = [1, 1, 0, 0]
        (wrong, distance), (wrong_shifted, _) = bench.misses(values, bits, (0.0, -2.5))
        self.assertEqual(wrong, 2)
        self.assertAlmostEqual(distance, 0.005)
        self.assertEqual(wrong_shifted, 3)

    def test_wrong_length_fails(self):
        with self.assertRaises(bench.stats.BitsError):
            bench.fit(synthetic_terms(), [1] * 100, EDGE_RAMP[:100])
        with self.assertRaises(bench.ModelError):
            bench.fit(synthetic_terms(), [1] * 256, EDGE_RAMP[:100])


class WeightsTable(unittest.TestCase):
    def test_known_table(self):
        table = bench.parse_weights(case("model_weights_good.txt"))
        weights = bench.weights_for(table, "ss", 1.08, -40, "corner")
        self.assertEqual((weights.level, weights.pull_up, weights.ramp, weights.offset_mv), (0.45, -0.2, 25.0, -1.5))
        terms = {("pull_up", 0.45): [0.01] * 256, ("pull_down", 0.45): [0.004] * 256}
        imbalance = weights.imbalance(terms, EDGE_RAMP)
        self.assertAlmostEqual(imbalance[1], -0.002 + 0.004 - 0.0015)
        self.assertAlmostEqual(imbalance[0], -0.002 + 0.004 + 0.00225 - 0.0015)
        with self.assertRaises(bench.ModelError):
            weights.imbalance(terms, EDGE_RAMP[:16])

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

    def test_training_records(self):
        samples = train.load(os.path.join(HERE, "cases", "model_training_good"))
        terms, bits, ramp = train.joined(samples)
        self.assertEqual(len(ramp), 256)
        self.assertAlmostEqual(ramp[15], 0.09)
        weights = bench.Weights("tt", 1.2, 27, 0.3, 1.0, 1.0, 0.0, 0.0)
        self.assertEqual(train.agreement(weights, samples), [100.0])
        turned = bench.Weights("tt", 1.2, 27, 0.3, -1.0, -1.0, 0.0, 0.0)
        self.assertEqual(train.agreement(turned, samples), [0.0])
        with self.assertRaises(train.TrainError):
            train.load(os.path.join(HERE, "cases", "model_training_no_ramp"))
        with self.assertRaises(train.TrainError):
            train.load(os.path.join(HERE, "cases", "missing_folder"))

    def test_conditions(self):
        self.assertEqual(train.needed(["tt", "ff"]), [("tt", 1.2, 27), ("ff", 1.32, 125), ("tt", 1.2, 125),
                                                       ("ff", 1.2, 27)])


if __name__ == "__main__":
    unittest.main()
