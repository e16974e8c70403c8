import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import cell_case  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def device(netlist, name):
    return re.search(rf"^{name} .*$", netlist, flags=re.MULTILINE).group(0)


def value(line, parameter):
    return float(re.search(rf"\b{parameter}=(\S+)", line).group(1))


class Parse(unittest.TestCase):
    def test_known_case(self):
        parsed = cell_case.parse_case(case("margining_cell_tt_r3c11.txt"))
        self.assertEqual((parsed["process"], parsed["row"], parsed["column"]), ("tt", 3, 11))
        pulldown = parsed["devices"]["pulldown_q"]
        self.assertAlmostEqual(pulldown["w"], 141.60e-9, delta=1e-12)
        self.assertAlmostEqual(pulldown["l"], 131.86e-9, delta=1e-12)
        self.assertAlmostEqual(pulldown["delvto"], -17.48e-3, delta=1e-7)
        self.assertAlmostEqual(pulldown["factuo"], 0.98669, delta=1e-7)
        self.assertAlmostEqual(parsed["devices"]["access_q"]["delvto"], 44.18e-3, delta=1e-7)
        self.assertAlmostEqual(parsed["devices"]["pullup_qb"]["w"], 1.50220e-6, delta=1e-12)

    def test_both_cases_parse(self):
        parsed = cell_case.parse_case(case("margining_cell_ff_r4c10.txt"))
        self.assertEqual((parsed["process"], parsed["row"], parsed["column"]), ("ff", 4, 10))
        self.assertAlmostEqual(parsed["devices"]["pulldown_qb"]["factuo"], 1.11078, delta=1e-7)

    def test_bad_cases_fail(self):
        good = case("margining_cell_tt_r3c11.txt")
        bad = {
            "missing role": re.sub(r"^access_qb .*\n", "", good, flags=re.MULTILINE),
            "role twice": good + "access_qb 1u 1u 0 1\n",
            "garbled number": good.replace("-17.48m", "-17.48x"),
            "row outside the array": good.replace("row 3", "row 16"),
            "unknown process": good.replace("process tt", "process nokit"),
            "unknown key": good + "colour 3\n",
            "short device line": good.replace("0.98669", ""),
            "factuo outside its range": good.replace("0.98669", "9.8669"),
            "empty": "",
        }
        for name, text in bad.items():
            with self.subTest(name=name), self.assertRaises(cell_case.CaseError):
                cell_case.parse_case(text, name)

    def test_missing_file_fails(self):
        with self.assertRaises(cell_case.CaseError):
            cell_case.read_case(os.path.join(HERE, "cases", "no_such_case.txt"))


class Apply(unittest.TestCase):
    def setUp(self):
        self.library = case("cell_case_nokit.lib")
        self.case = cell_case.parse_case(case("cell_case_r7c7.txt"))
        self.netlist = cell_case.apply_case(case("array_flat_small.spice"), self.case, self.library, "/models")

    def test_each_role_gets_its_own_values(self):
        # X2 pulls Q down (gate QB), X3 pulls QB down; swapped roles would swap the values
        expected = {"X2": ("nmos", -17.48e-3, 141.60e-9), "X3": ("nmos", -35.23e-3, 153.27e-9),
                    "X4": ("nmos", 44.18e-3, 149.08e-9), "X5": ("nmos", 8.75e-3, 155.87e-9),
                    "X1": ("pmos", 3.68e-3, 1.50038e-6), "X0": ("pmos", 0.54e-3, 1.50220e-6)}
        for name, (kind, delvto, width) in expected.items():
            with self.subTest(device=name):
                line = device(self.netlist, name)
                self.assertIn(f" keyram_case_{kind} ", line)
                self.assertAlmostEqual(value(line, "case_delvto"), delvto, delta=1e-8)
                self.assertAlmostEqual(value(line, "case_w"), width, delta=1e-13)
                self.assertIn(" w=", line)

    def test_other_cells_untouched(self):
        self.assertNotIn("keyram_case", device(self.netlist, "X6"))

    def test_subcircuits_replace_every_draw(self):
        self.assertEqual(self.netlist.count(".subckt keyram_case_"), 2)
        self.assertNotIn("agauss", self.netlist)
        self.assertIn("factuo='case_factuo'", self.netlist)
        self.assertIn(".include /models/nokit_parm.lib", self.netlist)

    def test_cell_without_its_devices_fails(self):
        other = dict(self.case, row=6)
        with self.assertRaises(cell_case.CaseError):
            cell_case.apply_case(case("array_flat_small.spice"), other, self.library, "/models")

    def test_library_without_a_draw_fails(self):
        with self.assertRaises(cell_case.CaseError):
            cell_case.kit_subcircuits(self.library.replace("agauss(1,", "(1,"), "/models")

    def test_kit_library_gives_both_subcircuits(self):
        library, models = cell_case.kit_library()
        text = cell_case.kit_subcircuits(library, models)
        self.assertEqual(text.count(".subckt keyram_case_"), 2)
        self.assertNotIn("agauss", text)
        self.assertIn(os.path.join(models, "sg13g2_moslv_parm.lib"), text)

    def test_netlist_without_array_fails(self):
        with self.assertRaises(cell_case.CaseError):
            cell_case.apply_case("* nothing\n", self.case, self.library, "/models")


if __name__ == "__main__":
    unittest.main()
