import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import function_bench as bench  # noqa: E402

VDD = 1.2


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def startup_bits():
    return [(row * 7 + column * 3) % 5 < 2 for row in range(16) for column in range(16)]


def waveforms(accesses, startup, flips=(), ready_edge=2, vdda=1.19, invert=False):
    """Ideal outputs for a schedule: Q takes each read word 2 ns after its edge.

    flips holds (edge, column) pairs whose output bit is wrong.
    """
    stop = bench.stop_time(accesses)
    times = [index * 0.5e-9 for index in range(int(stop / 0.5e-9) + 1)]
    words = []
    memory = {row: startup[row * 16:(row + 1) * 16] for row in range(16)}
    for edge, kind, row, data in sorted(accesses):
        if kind == "write":
            memory[row] = [(data >> (15 - column)) & 1 for column in range(16)]
            continue
        word = [bit ^ ((edge, column) in flips) ^ invert for column, bit in enumerate(memory[row])]
        words.append((bench.edge_time(edge) + 2e-9, word))
    vectors = {"time": times, "ready": [], bench.VDDA.lower(): []}
    for column in range(16):
        vectors[f"q{column}"] = []
    ready_time = bench.edge_time(ready_edge) + 1e-9
    for time in times:
        vectors["ready"].append(VDD if time >= ready_time else 0.0)
        vectors[bench.VDDA.lower()].append(vdda)
        word = [0] * 16
        for start, value in words:
            if time >= start:
                word = value
        for column in range(16):
            vectors[f"q{column}"].append(VDD * word[column])
    return vectors


class Raw(unittest.TestCase):
    def test_known_vectors_and_interpolation(self):
        vectors = bench.read_raw(case("accesses_small.txt"))
        self.assertEqual(vectors["ready"], [0.0, 1.2, 1.2])
        self.assertAlmostEqual(bench.at(vectors, "ready", 0.5e-9), 0.6)
        self.assertAlmostEqual(bench.at(vectors, "xdut.xcore.vdda", 2e-9), 1.145)
        self.assertAlmostEqual(bench.at(vectors, "XDUT.XCORE.VDDA", 3e-9), 1.19)

    def test_outside_the_run_or_missing_vector_fails(self):
        vectors = bench.read_raw(case("accesses_small.txt"))
        with self.assertRaises(bench.BenchError):
            bench.at(vectors, "ready", 3.1e-9)
        with self.assertRaises(bench.BenchError):
            bench.at(vectors, "q0", 1e-9)

    def test_bad_raw_files_fail(self):
        for name in ("accesses_garbled.txt", "accesses_truncated.txt", "state_garbled.raw",
                     "state_no_values.raw"):
            with self.subTest(name=name), self.assertRaises(bench.BenchError):
                bench.read_raw(case(name), name)
        with self.assertRaises(bench.BenchError):
            bench.read_raw("not a raw file\n")

    def test_initial_conditions_skip_device_nodes_and_currents(self):
        lines = bench.initial_conditions(bench.read_raw(case("state_small.raw")))
        self.assertIn("v(xdut.vdda)=1.19", lines)
        self.assertIn("v(xdut.xarray.xc0_0.q)=0.003", lines)
        self.assertNotIn("#", lines)
        self.assertNotIn("time", lines)


class Startup(unittest.TestCase):
    def state(self, bits, unresolved=None):
        state = {"time": [0.0]}
        for index, bit in enumerate(bits):
            row, column = divmod(index, 16)
            q, qb = (1.19, 0.001) if bit else (0.002, 1.19)
            if (row, column) == unresolved:
                q, qb = 0.6, 0.58
            state[bench.CELL.format(row=row, column=column, side="q")] = [q]
            state[bench.CELL.format(row=row, column=column, side="qb")] = [qb]
        return state

    def test_known_values(self):
        bits = [int(bit) for bit in startup_bits()]
        self.assertEqual(bench.startup_values(self.state(bits), VDD), bits)

    def test_unresolved_or_missing_cell_fails(self):
        bits = [int(bit) for bit in startup_bits()]
        with self.assertRaises(bench.BenchError):
            bench.startup_values(self.state(bits, unresolved=(3, 4)), VDD)
        state = self.state(bits)
        del state[bench.CELL.format(row=15, column=15, side="qb")]
        with self.assertRaises(bench.BenchError):
            bench.startup_values(state, VDD)

    def test_hex_order(self):
        first = [1] + [0] * 255
        last = [0] * 255 + [1]
        self.assertEqual(bench.bits_hex(first), "8" + "0" * 63)
        self.assertEqual(bench.bits_hex(last), "0" * 63 + "1")
        row_one = [0] * 16 + [1] * 16 + [0] * 224
        self.assertEqual(bench.bits_hex(row_one), "0000ffff" + "0" * 56)

    def test_hex_of_wrong_length_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.bits_hex([1] * 255)
        with self.assertRaises(bench.BenchError):
            bench.bits_hex([2] + [0] * 255)


class Counting(unittest.TestCase):
    def setUp(self):
        self.startup = [int(bit) for bit in startup_bits()]
        self.accesses = bench.schedule("function")

    def count(self, **options):
        return bench.count_errors(waveforms(self.accesses, self.startup, **options), self.accesses,
                                  self.startup, VDD)

    def test_schedule(self):
        reads = [access for access in self.accesses if access[1] == "read"]
        self.assertEqual([row for _, _, row, _ in reads], list(range(16)))
        self.assertEqual(reads[0][0], bench.FIRST_ACCESS)
        self.assertEqual(len(bench.schedule("function_margin")), 16)
        columns = set()
        for _, kind, _, data in self.accesses:
            if kind == "write":
                columns |= {(column, (data >> column) & 1) for column in range(16)}
        self.assertEqual(len(columns), 32, "every column must be written with both values")

    def test_clean_run(self):
        figures = self.count()
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["vdda_at_read_mv"], 1190)

    def test_start_up_and_pattern_errors(self):
        first_write = bench.FIRST_ACCESS + 16
        readback = first_write + len(bench.PATTERN)
        flips = {(bench.FIRST_ACCESS, 0), (bench.FIRST_ACCESS + 7, 15), (bench.FIRST_ACCESS + 15, 3),
                 (readback, 2), (readback + 1, 9)}
        figures = self.count(flips=flips)
        self.assertEqual(figures["startup_errors"], 3)
        self.assertEqual(figures["pattern_errors"], 2)
        self.assertEqual(figures["errors"], 5)

    def test_inverted_outputs(self):
        figures = self.count(invert=True)
        self.assertEqual(figures["startup_errors"], 256)
        self.assertEqual(figures["pattern_errors"], 16 * len(bench.PATTERN))

    def test_read_before_ready(self):
        self.assertEqual(self.count(ready_edge=bench.FIRST_ACCESS - 1)["ready_errors"], 1)
        self.assertEqual(self.count(ready_edge=bench.FIRST_ACCESS + 2)["ready_errors"], 4)
        self.assertEqual(self.count(ready_edge=bench.FIRST_ACCESS + 2)["errors"], 4)

    def test_low_supply_at_first_read(self):
        self.assertAlmostEqual(self.count(vdda=1.05)["vdda_at_read_mv"], 1050)

    def test_missing_output_fails(self):
        vectors = waveforms(self.accesses, self.startup)
        del vectors["q7"]
        with self.assertRaises(bench.BenchError):
            bench.count_errors(vectors, self.accesses, self.startup, VDD)

    def test_short_run_fails(self):
        vectors = waveforms(self.accesses, self.startup)
        keep = len(vectors["time"]) - 100
        vectors = {name: values[:keep] for name, values in vectors.items()}
        with self.assertRaises(bench.BenchError):
            bench.count_errors(vectors, self.accesses, self.startup, VDD)


class Stimulus(unittest.TestCase):
    def test_late_address_and_data(self):
        accesses = [(4, "read", 1, None), (5, "write", 2, 0x8001), (6, "read", 3, None)]
        lines = {line.split()[0]: line for line in bench.stimulus(accesses).splitlines()}
        # a0 rises 0.5 ns after edge 3, falls 0.5 ns after edge 4, rises again after edge 5
        self.assertIn("pwl(0 0 70.5n 0 70.6n {vdd} 90.5n {vdd} 90.6n 0 110.5n 0 110.6n {vdd}", lines["va0"])
        self.assertIn("pwl(0 0 90.5n 0 90.6n {vdd} 110.5n {vdd} 110.6n 0)", lines["vwe"])
        self.assertIn("pwl(0 0 90.5n 0 90.6n {vdd})", lines["vd0"])
        self.assertIn("pwl(0 0 90.5n 0 90.6n {vdd})", lines["vd15"])
        self.assertEqual(lines["vd1"], "vd1 d1_in 0 pwl(0 0)")
        self.assertIn("pwl(0 0 70.5n 0 70.6n {vdd} 130.5n {vdd} 130.6n 0)", lines["vcs"])


class Control(unittest.TestCase):
    def test_clocked_run_ends_after_the_last_access(self):
        control = bench.clocked_control(bench.schedule("function"))
        self.assertIn("tran 0.1n 490n 0 5n\n", control)
        self.assertIn("tran 0.1n 410n 0 5n\n", bench.clocked_control(bench.schedule("function_margin")))

    def test_written_vectors_are_saved(self):
        control = bench.clocked_control(bench.schedule("function"), cells=["xdut.xcore.bl0"])
        save, write = [line for line in control.splitlines() if line.startswith(("save", "write"))]
        for node in ["ready", bench.VDDA, "q0", "q15", "xdut.xcore.bl0"]:
            self.assertIn(f"v({node})", save.split())
        self.assertEqual(save.split()[1:], write.split()[2:])


if __name__ == "__main__":
    unittest.main()
