import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import sequencer_bench as bench  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ParseLog(unittest.TestCase):
    def test_known_log(self):
        self.assertEqual(bench.parse_log(case("sequencer_log_good.txt")),
                         {"unknown_outputs": 3, "failures": 12})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "no line 'failures = N'"):
            bench.parse_log(case("sequencer_log_missing.txt"))

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "garbled"):
            bench.parse_log(case("sequencer_log_garbled.txt"))

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "2 lines"):
            bench.parse_log(case("sequencer_log_twice.txt"))

    def test_fatal_fails_despite_figures(self):
        with self.assertRaisesRegex(bench.BenchError, "time-out"):
            bench.parse_log(case("sequencer_log_fatal.txt"))

    def test_empty_log_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_log("")


class ExpectedWords(unittest.TestCase):
    def test_sign_and_skew(self):
        values = {(2, 5): 0.003, (2, 6): -0.003, (2, 7): 0.007, (2, 8): -0.007,
                  (9, 0): 0.0045, (9, 15): -0.0055}
        reference, flags = bench.expected_words(values, 0.005)
        self.assertEqual(reference[2], (1 << 5) | (1 << 7))
        self.assertEqual(flags[2], (1 << 5) | (1 << 6))
        self.assertEqual(reference[9], 1 << 0)
        self.assertEqual(flags[9], 1 << 0)
        self.assertEqual(sum(reference) + sum(flags), reference[2] + flags[2] + reference[9] + flags[9])

    def test_tie_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.expected_words({(0, 0): 0.005}, 0.005)
        with self.assertRaises(bench.BenchError):
            bench.expected_words({(0, 0): 0.0}, 0.005)

    def test_bench_imbalances(self):
        values = {(row, column): bench.imbalance(row, column) for row in range(16) for column in range(16)}
        self.assertAlmostEqual(min(values.values()), -0.0195)
        self.assertAlmostEqual(max(values.values()), 0.0205)
        reference, flags = bench.expected_words(values, bench.SKEW)
        ones = sum(bin(word).count("1") for word in reference)
        flagged = sum(bin(word).count("1") for word in flags)
        self.assertEqual((ones, flagged), (131, 60))
        self.assertAlmostEqual(values[(0, 1)], -0.0035)
        self.assertEqual((reference[0], flags[0]), (0x664C, 0x0222))


class ImbalanceFile(unittest.TestCase):
    def test_every_cell_once(self):
        cells = [tuple(line.split()[:2]) for line in bench.imbalance_text().splitlines()
                 if line and not line.startswith("#")]
        self.assertEqual(len(cells), 256)
        self.assertEqual(len(set(cells)), 256)


class Main(unittest.TestCase):
    def test_no_folder_fails(self):
        environment = dict(os.environ)
        os.environ.pop("SIGNOFF_DIR", None)
        try:
            with self.assertRaises(SystemExit):
                bench.main([])
        finally:
            os.environ.clear()
            os.environ.update(environment)

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            saved = bench.SOURCES
            bench.SOURCES = [os.path.join(HERE, "cases", "sequencer_log_good.txt")]
            try:
                self.assertEqual(bench.main(["--dir", folder]), 1)
            finally:
                bench.SOURCES = saved


if __name__ == "__main__":
    unittest.main()
