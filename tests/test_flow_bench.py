import os
import sys
import time
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow_bench as bench  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class Slacks(unittest.TestCase):
    def test_known_reports(self):
        self.assertEqual(bench.slacks(case("flow_timing_slow.log")), (1.1916, 0.2861))
        self.assertEqual(bench.slacks(case("flow_timing_fast.log")), (1.6775, 0.1218))

    def test_negative_slack_keeps_its_sign(self):
        self.assertEqual(bench.slacks("worst slack max -0.25\nworst slack min -1.5\n"), (-0.25, -1.5))

    def test_bad_reports_fail(self):
        for name in ("flow_timing_garbled.log", "flow_timing_missing.log", "flow_timing_unconstrained.log"):
            with self.subTest(name=name), self.assertRaises(bench.FlowError):
                bench.slacks(case(name))

    def test_twice_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.slacks(case("flow_timing_slow.log") + case("flow_timing_fast.log"))


class Worst(unittest.TestCase):
    def test_lowest_of_each_in_both_orders(self):
        for slow, fast in (((1.19, 0.29), (1.68, 0.12)), ((1.68, 0.12), (1.19, 0.29))):
            with self.subTest(slow=slow):
                self.assertEqual(bench.worst({"slow": slow, "fast": fast}), (1.19, 0.12))

    def test_negative_wins(self):
        self.assertEqual(bench.worst({"slow": (-0.4, 0.3), "fast": (2.0, -0.05)}), (-0.4, -0.05))
        self.assertEqual(bench.worst({"slow": (2.0, -0.05), "fast": (-0.4, 0.3)}), (-0.4, -0.05))

    def test_missing_corner_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.worst({"slow": (1.0, 0.1)})


class Route(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(bench.route_violations(case("flow_route_clean.json"), ""), 0)

    def test_three(self):
        self.assertEqual(bench.route_violations(case("flow_route_three.json"), case("flow_route_three_drc.rpt")), 3)

    def test_disagreeing_report_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.route_violations(case("flow_route_three.json"), "")
        with self.assertRaises(bench.FlowError):
            bench.route_violations(case("flow_route_clean.json"), case("flow_route_three_drc.rpt"))

    def test_bad_metrics_fail(self):
        for name in ("flow_route_missing.json", "flow_route_garbled.json"):
            with self.subTest(name=name), self.assertRaises(bench.FlowError):
                bench.route_violations(case(name), "")


class Files(unittest.TestCase):
    def test_design_size(self):
        cells, area = bench.design_size(case("flow_final.json"))
        self.assertEqual(cells, 2599)
        self.assertAlmostEqual(area, 54813.0, places=1)

    def test_no_size_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.design_size(case("flow_route_clean.json"))

    def test_missing_file_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.read(os.path.join(HERE, "cases", "flow_timing_none.log"))


class Folder(unittest.TestCase):
    def test_repository_and_flow_refused(self):
        for path in (os.path.join(HERE, "flow_run"), os.path.join(HERE, "..", "build", "..", "flow_run")):
            with self.subTest(path=path), self.assertRaises(bench.FlowError):
                bench.run_folder(path, "/nonexistent/flow")
        with self.assertRaises(bench.FlowError):
            bench.run_folder("/opt/flow/run", "/opt/flow")


class Run(unittest.TestCase):
    def test_failed_step_fails(self):
        with self.assertRaises(bench.FlowError):
            bench.run(["sh", "-c", "exit 2"], "step", os.devnull, HERE, dict(os.environ), time.monotonic() + 60)

    def test_time_limit_fails(self):
        start = time.monotonic()
        with self.assertRaises(bench.FlowError):
            bench.run(["sleep", "30"], "step", os.devnull, HERE, dict(os.environ), start + 0.5)
        self.assertLess(time.monotonic() - start, 10)


if __name__ == "__main__":
    unittest.main()
