import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import drop_dummies  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class DropDummies(unittest.TestCase):
    def test_known_netlist(self):
        text, dropped = drop_dummies.drop_dummies(case("extracted_small.spice"))
        self.assertEqual(dropped, 3)
        self.assertNotIn("X0 ", text)
        self.assertNotIn("X2 ", text)
        self.assertNotIn("X4 ", text)
        self.assertIn("X1 xc0_0_qb xc0_0_q VSS VSS", text)
        self.assertIn("X3 BL0 WL0 xc0_0_q VSS", text)
        self.assertIn("Cw0 BL0 VSS 6.5e-15", text)

    def test_a_device_with_one_terminal_apart_stays(self):
        line = "X9 VSS WL0 VSS VSS sg13_lv_nmos w=1u l=1u".split()
        self.assertFalse(drop_dummies.is_shorted_dummy(line))
        self.assertFalse(drop_dummies.is_shorted_dummy("R1 VSS VSS VSS 1k".split()))

    def test_garbled_netlists_fail(self):
        with self.assertRaises(drop_dummies.NetlistError):
            drop_dummies.drop_dummies("X0 VSS VSS VSS VSS sg13_lv_nmos\n")
        with self.assertRaises(drop_dummies.NetlistError):
            drop_dummies.drop_dummies(".subckt a b\nX0 VSS VSS VSS\n+ VSS sg13_lv_nmos\n.ends\n")

    def test_missing_file_fails(self):
        saved = sys.argv
        sys.argv = ["drop_dummies.py", os.path.join(HERE, "cases", "no_such.spice"), os.devnull]
        try:
            with self.assertRaises(SystemExit) as caught:
                drop_dummies.main()
            self.assertIn("no_such.spice", str(caught.exception.code))
        finally:
            sys.argv = saved


if __name__ == "__main__":
    unittest.main()
