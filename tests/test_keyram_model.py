import os
import re
import shutil
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SOURCES = [os.path.join(ROOT, "rtl", "keyram_model.sv"), os.path.join(HERE, "cases", "keyram_model_top.sv")]


def imbalance_lines(value):
    return [f"{row} {column} {value(row, column):.6f}" for row in range(16) for column in range(16)]


class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not installed")
        cls.folder = tempfile.mkdtemp()
        cls.program = os.path.join(cls.folder, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.program, *SOURCES], check=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def simulate(self, lines, *plusargs):
        path = os.path.join(self.folder, "imbalance.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return subprocess.run(["vvp", "-n", self.program, f"+imbalance={path}", *plusargs],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def words(self, lines, *plusargs):
        result = self.simulate(lines, *plusargs)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("misuse = 0", result.stdout)
        words = dict(re.findall(r"^row (\d+) = (\S+)$", result.stdout, flags=re.MULTILINE))
        self.assertEqual(len(words), 16, result.stdout)
        return [int(words[str(row)], 16) for row in range(16)]

    def test_sign_of_imbalance(self):
        lines = ["# checkerboard with one odd cell", ""] + imbalance_lines(
            lambda row, column: 0.002 if (row + column) % 2 == 0 else -0.002)
        lines[2 + 16 * 3 + 4] = "3 4 0.0001"
        words = self.words(lines)
        self.assertEqual(words[0], 0x5555)
        self.assertEqual(words[1], 0xAAAA)
        self.assertEqual(words[3], 0xAABA)

    def test_skew_polarity(self):
        lines = imbalance_lines(lambda row, column: -0.003 if column < 8 else 0.003)
        self.assertEqual(self.words(lines, "+skew=0.005", "+margin=1", "+polarity=0"), [0xFFFF] * 16)
        self.assertEqual(self.words(lines, "+skew=0.005", "+margin=1", "+polarity=1"), [0x0000] * 16)
        self.assertEqual(self.words(lines, "+skew=0.005", "+margin=0"), [0xFF00] * 16)
        self.assertEqual(self.words(lines, "+skew=0.002", "+margin=1", "+polarity=0"), [0xFF00] * 16)

    def test_noise_sigma(self):
        # P(N < -1) = 15.9% gives 41 of 256 flips; a sigma off by 2 gives 6 or 79
        lines = imbalance_lines(lambda row, column: 0.010)
        words = self.words(lines, "+noise_sigma=0.010", "+seed=7")
        flips = sum(16 - bin(word).count("1") for word in words)
        self.assertTrue(23 <= flips <= 59, flips)
        self.assertEqual(self.words(lines, "+noise_sigma=0.010", "+seed=7"), words)
        self.assertNotEqual(self.words(lines, "+noise_sigma=0.010", "+seed=8"), words)

    def test_power_up_without_clear_is_unknown(self):
        result = self.simulate(imbalance_lines(lambda row, column: 0.010), "+no_clear")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("power-up without a settled clear", result.stdout)
        self.assertEqual(len(re.findall(r"^row \d+ = xxxx$", result.stdout, flags=re.MULTILINE)), 16)

    def test_missing_file_fails(self):
        result = subprocess.run(["vvp", "-n", self.program, "+imbalance=" + os.path.join(self.folder, "none.txt")],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot open", result.stdout)

    def test_missing_cell_fails(self):
        with open(os.path.join(HERE, "cases", "model_imbalance_missing_cell.txt")) as handle:
            result = self.simulate(handle.read().splitlines())
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no line for row 0 column 2", result.stdout)

    def test_repeated_cell_fails(self):
        result = self.simulate(imbalance_lines(lambda row, column: 0.001) + ["3 4 0.002"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("repeats row 3 column 4", result.stdout)

    def test_garbled_line_fails(self):
        lines = imbalance_lines(lambda row, column: 0.001)
        lines[40] = "2 x 0.004"
        result = self.simulate(lines)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("line 41 is not", result.stdout)

    def test_cell_outside_array_fails(self):
        lines = imbalance_lines(lambda row, column: 0.001)
        lines[0] = "16 0 0.001"
        result = self.simulate(lines)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("outside", result.stdout)


if __name__ == "__main__":
    unittest.main()
