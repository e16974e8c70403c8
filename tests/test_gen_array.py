import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import gen_array  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "gen_array.py")


class Netlist(unittest.TestCase):
    def setUp(self):
        self.lines = gen_array.netlist().split("\n")

    def test_ports_in_order(self):
        head = self.lines[1].split()
        self.assertEqual(head[:4], [".subckt", "keyram_array", "BL0", "BL1"])
        self.assertEqual(head[-4:], ["WL14", "WL15", "VDDA", "VSS"])
        self.assertEqual(len(head), 2 + 16 + 16 + 16 + 2)

    def test_cells_only(self):
        cells = [line for line in self.lines if line.startswith("x")]
        self.assertEqual(len(cells), 256)
        self.assertIn("xc15_3 BL3 BLB3 WL15 VDDA VSS keyram_bitcell", cells)
        self.assertFalse([line for line in self.lines if line[:1].lower() in ("c", "r")])


class Nodesets(unittest.TestCase):
    def test_checkerboard(self):
        text = gen_array.nodesets("xdut")
        self.assertEqual(text.count(".nodeset"), 32)
        self.assertIn("v(xdut.xc0_0.q)=0 v(xdut.xc0_0.qb)={vdd}", text)
        self.assertIn("v(xdut.xc0_1.q)={vdd} v(xdut.xc0_1.qb)=0", text)
        self.assertIn("v(xdut.xc15_15.q)=0 v(xdut.xc15_15.qb)={vdd}", text)

    def test_initial_conditions(self):
        text = gen_array.nodesets("xarray", ".ic")
        self.assertEqual(text.count("\n.ic "), 32)
        self.assertNotIn(".nodeset", text)
        self.assertIn(".ic v(xarray.xc0_0.q)=0 v(xarray.xc0_0.qb)={vdd}", text)
        self.assertIn("v(xarray.xc15_14.q)={vdd} v(xarray.xc15_14.qb)=0", text)

    def test_extracted_names(self):
        text = gen_array.nodesets("xdut.xcore.xarray", ".ic", flat=True)
        self.assertIn("v(xdut.xcore.xarray.xc0_1_q)={vdd} v(xdut.xcore.xarray.xc0_1_qb)=0", text)
        self.assertNotIn(".q)", text)

    def test_column_opposite_to_read_row(self):
        text = gen_array.nodesets("xarray", ".ic", opposite_to=15)
        self.assertIn("v(xarray.xc15_15.q)=0 v(xarray.xc15_15.qb)={vdd}", text)
        self.assertIn("v(xarray.xc15_14.q)={vdd} v(xarray.xc15_14.qb)=0", text)
        for row in (0, 7, 14):
            self.assertIn(f"v(xarray.xc{row}_15.q)={{vdd}} v(xarray.xc{row}_15.qb)=0", text)
            self.assertIn(f"v(xarray.xc{row}_14.q)=0 v(xarray.xc{row}_14.qb)={{vdd}}", text)

    def test_read_row_outside_array_fails(self):
        with self.assertRaises(ValueError):
            gen_array.nodesets("xarray", ".ic", opposite_to=16)
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "start.inc")
            done = subprocess.run([sys.executable, SCRIPT, target, "--nodeset", "xarray", "--opposite-to", "-1"],
                                  capture_output=True, text=True)
            self.assertFalse(os.path.exists(target))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("rows are 0 to 15", done.stderr)


class Output(unittest.TestCase):
    def test_unwritable_path_fails_clearly(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "missing", "array.spice")
            done = subprocess.run([sys.executable, SCRIPT, target], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot write", done.stderr)


if __name__ == "__main__":
    unittest.main()
