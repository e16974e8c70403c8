import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "layout_rules.py")
WRITER = os.path.join(HERE, "write_layouts.py")
CASES = os.path.join(HERE, "cases")
TOP = "dut"

# gds layer and datatype, from the kit's layer map
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}


def klayout_python():
    for python in (sys.executable, os.environ.get("PYTHON_EXE")):
        if python and shutil.which(python) and subprocess.run(
                [python, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return python
    return None


PYTHON = klayout_python()


def box(layer, x1, y1, x2, y2):
    return [*LAYERS[layer], x1, y1, x2, y2]


def tie(x1, y1, x2, y2):
    return [box("Activ", x1, y1, x2, y2), box("pSD", x1 - 200, y1 - 200, x2 + 200, y2 + 200)]


# far from every case, so no case depends on it: a substrate tie and a small Metal1 square
QUIET = tie(-200000, -200000, -199000, -199000) + [box("Metal1", -200000, 200000, -199800, 200200)]


def pair(layer, width, run, space, narrow=200, narrow_first=False):
    """A line of the given width and a narrow line beside it, space apart over run."""
    length = run + 4000
    wide_line = box(layer, 0, 0, length, width)
    start = (length - run) // 2
    narrow_line = box(layer, start, width + space, start + run, width + space + narrow)
    return [narrow_line, wide_line] if narrow_first else [wide_line, narrow_line]


LAYOUTS = {
    # LU.b, one N+ square of 1 um with its far edge exactly 20 um, then 20.01 um, from a tie
    "lu_within": [box("Activ", 0, 0, 1000, 1000), *tie(20000, 0, 21000, 1000)],
    "lu_beyond": [box("Activ", 0, 0, 1000, 1000), *tie(20010, 0, 21010, 1000)],
    # corner to corner: 21.2 um and 18.5 um, where a square reach would pass both
    "lu_diagonal_beyond": [box("Activ", 0, 0, 100, 100), *tie(15100, 15100, 16100, 16100)],
    "lu_diagonal_within": [box("Activ", 0, 0, 100, 100), *tie(13100, 13100, 14100, 14100)],
    # 19.5 um and 20.05 um at 22.5 degrees, where a coarse polygon for the circle would err
    "lu_off_axis_within": [box("Activ", -100, -100, 0, 0), *tie(18016, 7462, 19016, 8462)],
    "lu_off_axis_beyond": [box("Activ", -100, -100, 0, 0), *tie(18524, 7673, 19524, 8673)],
    # one 60 um N+ stripe with a tie above its middle: both ends are parts beyond reach
    "lu_two_parts": [box("Activ", -30000, 0, 30000, 1000), *tie(-500, 2000, 500, 3000)],
    "lu_tie_order": [*tie(20010, 0, 21010, 1000), box("Activ", 0, 0, 1000, 1000)],
    "lu_in_nwell": [box("Activ", 0, 0, 1000, 1000), box("NWell", -500, -500, 1500, 1500)],
    "lu_pwell_block": [box("Activ", 0, 0, 1000, 1000), box("PWell.block", -500, -500, 1500, 1500)],
    "lu_nsd_block": [box("Activ", 0, 0, 1000, 1000), box("nSD.block", -500, -500, 1500, 1500)],
    # P+ in an NWell is no substrate tie
    "lu_tie_in_nwell": [box("Activ", 0, 0, 1000, 1000), *tie(3000, 0, 4000, 1000),
                        box("NWell", 2000, -1000, 5000, 2000)],

    # M1.e: wider than 0.3 um, run above 1 um, space 0.22 um
    "m1_clean": pair("Metal1", 310, 1100, 220),
    "m1_space": pair("Metal1", 310, 1100, 210),
    "m1_narrow_first": pair("Metal1", 310, 1100, 210, narrow_first=True),
    "m1_width_limit": pair("Metal1", 300, 1100, 210),
    "m1_run_limit": pair("Metal1", 310, 1000, 210),
    "m1_both_sides": pair("Metal1", 310, 1100, 210) + [box("Metal1", 1500, -410, 2600, -210)],
    "m1_two_wide": [box("Metal1", 0, 0, 5000, 310), box("Metal1", 0, 520, 5000, 830)],
    "m1_mn_space": pair("Metal1", 400, 1100, 230),
    # a neighbour 0.21 um away over one run and 0.20 um over the next, and the same turned by 180
    # degrees, which reverses the order in which the two distances are found
    "m1_stair": [box("Metal1", 0, 0, 5100, 310),
                 [*LAYERS["Metal1"], 1000, 520, 2100, 520, 2100, 510, 3200, 510, 3200, 720, 1000, 720]],
    "m1_stair_turned": [box("Metal1", -5100, -310, 0, 0),
                        [*LAYERS["Metal1"], -1000, -520, -2100, -520, -2100, -510, -3200, -510, -3200, -720,
                         -1000, -720]],
    # U shape, a 0.4 um arm 0.21 um from a 0.2 um arm over 2 um
    "m1_notch": [[*LAYERS["Metal1"], 0, 0, 810, 0, 810, 2400, 610, 2400, 610, 400, 400, 400, 400, 2400, 0, 2400]],
    # single shapes with wide and narrow parts, none of them a notch
    "m1_shapes": [
        [*LAYERS["Metal1"], 0, 0, 5000, 0, 5000, 400, 2600, 400, 2600, 3000, 2400, 3000, 2400, 400, 0, 400],
        [*LAYERS["Metal1"], 10000, 0, 15000, 0, 15000, 400, 10200, 400, 10200, 3000, 10000, 3000],
        [*LAYERS["Metal1"], 20000, 0, 22000, 0, 22000, 1000, 21100, 1000, 21100, 2000, 22000, 2000,
         22000, 3000, 20000, 3000, 20000, 2000, 20900, 2000, 20900, 1000, 20000, 1000],
    ],

    # M1.f: wider than 10 um, run above 10 um, space 0.6 um
    "m1_ten_space": pair("Metal1", 10010, 10100, 590),
    "m1_ten_clean": pair("Metal1", 10010, 10100, 600),
    "m1_ten_width_limit": pair("Metal1", 10000, 10100, 590),
    "m1_ten_run_limit": pair("Metal1", 10010, 10000, 590),
    "m1_ten_both_rules": pair("Metal1", 10010, 10100, 210),

    # Mn.e and Mn.f on Metal2 to Metal5
    "m2_space": pair("Metal2", 400, 1100, 230),
    "m2_clean": pair("Metal2", 400, 1100, 240),
    "m2_width_limit": pair("Metal2", 390, 1100, 230),
    "m2_m1_width": pair("Metal2", 310, 1100, 230),
    "m2_ten_space": pair("Metal2", 10010, 10100, 590),
    "m2_ten_run_limit": pair("Metal2", 10010, 10000, 590),
    "m3_to_m5": pair("Metal3", 400, 1100, 230) + pair("Metal4", 400, 1100, 230) + pair("Metal5", 400, 1100, 230),
    "topmetal1": pair("TopMetal1", 400, 1100, 230),

    # TM2.bR: wider than 5 um, run above 50 um, space 5 um
    "tm2_space": pair("TopMetal2", 5010, 50100, 4990, narrow=2000),
    "tm2_clean": pair("TopMetal2", 5010, 50100, 5000, narrow=2000),
    "tm2_width_limit": pair("TopMetal2", 5000, 50100, 4990, narrow=2000),
    "tm2_run_limit": pair("TopMetal2", 5010, 50000, 4990, narrow=2000),
    "tm2_narrow_first": pair("TopMetal2", 5010, 50100, 4990, narrow=2000, narrow_first=True),
}

EXPECTED = {
    "lu_within": (0, 0), "lu_beyond": (1, 0), "lu_diagonal_beyond": (1, 0), "lu_diagonal_within": (0, 0),
    "lu_off_axis_within": (0, 0), "lu_off_axis_beyond": (1, 0),
    "lu_two_parts": (2, 0), "lu_tie_order": (1, 0), "lu_in_nwell": (0, 0), "lu_pwell_block": (0, 0),
    "lu_nsd_block": (0, 0), "lu_tie_in_nwell": (1, 0),
    "m1_clean": (0, 0), "m1_space": (0, 1), "m1_narrow_first": (0, 1), "m1_width_limit": (0, 0),
    "m1_run_limit": (0, 0), "m1_both_sides": (0, 2), "m1_two_wide": (0, 1), "m1_mn_space": (0, 0),
    "m1_notch": (0, 1), "m1_shapes": (0, 0), "m1_stair": (0, 1), "m1_stair_turned": (0, 1),
    "m1_ten_space": (0, 1), "m1_ten_clean": (0, 0), "m1_ten_width_limit": (0, 0), "m1_ten_run_limit": (0, 0),
    "m1_ten_both_rules": (0, 1),
    "m2_space": (0, 1), "m2_clean": (0, 0), "m2_width_limit": (0, 0), "m2_m1_width": (0, 0),
    "m2_ten_space": (0, 1), "m2_ten_run_limit": (0, 0), "m3_to_m5": (0, 3), "topmetal1": (0, 0),
    "tm2_space": (0, 1), "tm2_clean": (0, 0), "tm2_width_limit": (0, 0), "tm2_run_limit": (0, 0),
    "tm2_narrow_first": (0, 1),
}

FOLDER = None


def write_layouts(layouts):
    subprocess.run([PYTHON, WRITER, FOLDER], input=json.dumps(layouts), text=True, check=True)


def setUpModule():
    global FOLDER
    if PYTHON is None:
        raise RuntimeError(f"neither {sys.executable} nor $PYTHON_EXE ({os.environ.get('PYTHON_EXE', 'unset')}) "
                           "has the klayout module, so the layout rules cannot be tested")
    FOLDER = tempfile.mkdtemp(prefix="layout_rules_")
    layouts = {f"{name}.gds": {"cell": TOP, "shapes": shapes + QUIET} for name, shapes in LAYOUTS.items()}
    layouts["other_top.gds"] = {"cell": "other", "shapes": QUIET}
    layouts["no_metal1.gds"] = {"cell": TOP, "shapes": tie(0, 0, 1000, 1000) + pair("Metal2", 400, 1100, 230)}
    layouts["no_activ.gds"] = {"cell": TOP, "shapes": pair("Metal1", 310, 1100, 210)}
    write_layouts(layouts)


def tearDownModule():
    if FOLDER:
        shutil.rmtree(FOLDER)


def run_rules(path, *extra):
    return subprocess.run([PYTHON, SCRIPT, path, TOP, *extra], capture_output=True, text=True)


def figures(output):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", output)}


class Counts(unittest.TestCase):
    def test_known_counts(self):
        for name, (latchup, wide) in EXPECTED.items():
            with self.subTest(name):
                done = run_rules(os.path.join(FOLDER, f"{name}.gds"))
                self.assertEqual(done.returncode, 0, done.stderr)
                self.assertEqual(figures(done.stdout),
                                 {"latchup_violations": latchup, "wide_spacing_violations": wide}, done.stdout)

    def test_every_case_has_an_answer(self):
        self.assertEqual(sorted(LAYOUTS), sorted(EXPECTED))

    def test_listing_names_the_rule(self):
        done = run_rules(os.path.join(FOLDER, "m2_space.gds"))
        self.assertRegex(done.stdout, r"Mn\.e Metal2 two shapes, 0\.230 um apart")
        done = run_rules(os.path.join(FOLDER, "m1_ten_space.gds"))
        self.assertIn("\n  M1.f Metal1 two shapes, 0.590 um apart", done.stdout)
        done = run_rules(os.path.join(FOLDER, "m1_ten_both_rules.gds"))
        self.assertIn("\n  M1.e M1.f Metal1 two shapes, 0.210 um apart", done.stdout)
        for name in ("m1_stair", "m1_stair_turned"):
            done = run_rules(os.path.join(FOLDER, f"{name}.gds"))
            self.assertIn("\n  M1.e Metal1 two shapes, 0.200 um apart", done.stdout)
        done = run_rules(os.path.join(FOLDER, "m1_notch.gds"))
        self.assertIn("\n  M1.e Metal1 notch of one shape, 0.210 um apart", done.stdout)
        done = run_rules(os.path.join(FOLDER, "lu_beyond.gds"))
        self.assertIn("\n  N+ part 0.010 x 1.000 um at (0.005, 0.500) um", done.stdout)

    def test_matching_netlist(self):
        netlist = os.path.join(FOLDER, "dut.spice")
        with open(netlist, "w") as handle:
            handle.write("* cells\n.SUBCKT dut a b\nr1 a b 1k\n.ends\n")
        done = run_rules(os.path.join(FOLDER, "m1_space.gds"), "--netlist", netlist)
        self.assertEqual(done.returncode, 0, done.stderr)


class BadInput(unittest.TestCase):
    def assertFails(self, done, message):
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(message, done.stderr)
        self.assertNotIn("violations =", done.stdout)

    def test_missing_file(self):
        self.assertFails(run_rules(os.path.join(FOLDER, "absent.gds")), "no such file")

    def test_empty_file(self):
        path = os.path.join(FOLDER, "empty.gds")
        open(path, "wb").close()
        self.assertFails(run_rules(path), "empty file")

    def test_garbled_file(self):
        self.assertFails(run_rules(os.path.join(CASES, "layout_garbled.txt")), "not a readable layout")

    def test_truncated_file(self):
        with open(os.path.join(FOLDER, "m1_space.gds"), "rb") as handle:
            data = handle.read()
        path = os.path.join(FOLDER, "truncated.gds")
        with open(path, "wb") as handle:
            handle.write(data[:len(data) // 2])
        self.assertFails(run_rules(path), "not a readable layout")

    def test_missing_top_cell(self):
        self.assertFails(run_rules(os.path.join(FOLDER, "other_top.gds")), "no cell dut (top cells: other)")

    def test_no_metal1(self):
        self.assertFails(run_rules(os.path.join(FOLDER, "no_metal1.gds")), "no shapes on Metal1 8/0")

    def test_no_activ(self):
        self.assertFails(run_rules(os.path.join(FOLDER, "no_activ.gds")), "no shapes on Activ 1/0")

    def test_netlist_without_cell(self):
        netlist = os.path.join(FOLDER, "other.spice")
        with open(netlist, "w") as handle:
            handle.write("* cells\n.subckt dut_other a b\nr1 a b 1k\n.ends\n")
        self.assertFails(run_rules(os.path.join(FOLDER, "m1_space.gds"), "--netlist", netlist),
                         "has no subcircuit dut")

    def test_missing_netlist(self):
        self.assertFails(run_rules(os.path.join(FOLDER, "m1_space.gds"), "--netlist",
                                   os.path.join(FOLDER, "absent.spice")), "No such file")


if __name__ == "__main__":
    unittest.main()
