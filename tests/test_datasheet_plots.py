import os
import sys
import tempfile
import unittest
from pathlib import Path

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import datasheet_plots as plots  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_reads_named_numbers(self):
        log = write(self.folder / "run.log", "t_access_ns = 2.5\nTotal iterations = 1001\nnoise\n")
        self.assertEqual(plots.figure(log, "t_access_ns"), 2.5)

    def test_missing_figure_fails(self):
        log = write(self.folder / "run.log", "split_mv = 1096\n")
        with self.assertRaises(plots.PlotError):
            plots.figure(log, "t_access_ns")

    def test_garbled_figure_is_not_read(self):
        log = write(self.folder / "run.log", "t_access_ns = 2.5ns?\n")
        with self.assertRaises(plots.PlotError):
            plots.figure(log, "t_access_ns")

    def test_nan_fails(self):
        log = write(self.folder / "run.log", "t_access_ns = nan\n")
        with self.assertRaises(plots.PlotError):
            plots.figure(log, "t_access_ns")

    def test_missing_log_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.figure(self.folder / "absent.log", "t_access_ns")


class Ramp(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_time_counts_from_pwr_en(self):
        rows = [(0.0, 0.0, 0.0), (1e-6, 0.0, 1.2), (2e-6, 0.6, 1.2), (3e-6, 1.2, 1.2)]
        path = write(self.folder / "ramp.txt",
                     "".join(f"{t} {vdda} {t} {enable}\n" for t, vdda, enable in rows))
        time, supply = plots.ramp(path)
        self.assertEqual([round(value, 9) for value in time], [-1.0, 0.0, 1.0, 2.0])
        self.assertEqual(supply, [0.0, 0.0, 0.6, 1.2])

    def test_wrong_columns_fail(self):
        path = write(self.folder / "ramp.txt", "0 0 0\n1e-6 0.5 1e-6\n")
        with self.assertRaises(plots.PlotError):
            plots.ramp(path)

    def test_enable_that_never_rises_fails(self):
        path = write(self.folder / "ramp.txt", "0 0 0 0\n1e-6 0 1e-6 0\n")
        with self.assertRaises(plots.PlotError):
            plots.ramp(path)

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.ramp(self.folder / "ramp.txt")


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_access_by_corner_and_temperature(self):
        write(self.folder / "ss_temp_-40" / "run.log", "t_access_ns = 4.1\n")
        write(self.folder / "ff_temp_125" / "run.log", "t_access_ns = 1.6\n")
        table = plots.access_table(self.folder)
        self.assertEqual(table, {("ss", -40.0): 4.1, ("ff", 125.0): 1.6})

    def test_no_access_runs_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.access_table(self.folder)

    def test_fhd_over_samples(self):
        corners = "".join(f"fhd_{name}_pct = {value}\n" for name, value in
                          (("lc", 0.4), ("lh", 2.7), ("hc", 0.0), ("hh", 2.3)))
        write(self.folder / "tt_sample_1" / "command.log", corners)
        write(self.folder / "tt_sample_2" / "command.log", corners.replace("2.7", "1.2"))
        table = plots.fhd_table([self.folder])
        self.assertEqual(table["lh"], [2.7, 1.2])
        self.assertEqual(table["hc"], [0.0, 0.0])

    def test_fhd_run_without_a_corner_fails(self):
        write(self.folder / "tt_sample_1" / "command.log", "fhd_lc_pct = 0.4\n")
        with self.assertRaises(plots.PlotError):
            plots.fhd_table([self.folder])


if __name__ == "__main__":
    unittest.main()
