import contextlib
import io
import os
import re
import shutil
import tempfile
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import startup_bench as bench  # noqa: E402
import startup_stats as stats  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class Cells(unittest.TestCase):
    def test_known_log(self):
        bits = bench.parse_cells(case("cells_log_rows0to3.txt"))
        self.assertEqual(sum(bits), 64)
        self.assertEqual(bits[:16], [1] * 16)
        self.assertEqual(bits[-16:], [0] * 16)
        self.assertAlmostEqual(stats.fraction_ones_pct(bits), 25.0)

    def test_bad_logs_fail(self):
        for name in ("cells_log_missing.txt", "cells_log_garbled.txt", "cells_log_twice.txt"):
            with self.subTest(name=name), self.assertRaises(bench.BenchError):
                bench.parse_cells(case(name), name)

    def test_empty_log_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.parse_cells("")


class Log(unittest.TestCase):
    def test_figures_and_batch_note_pass(self):
        self.assertFalse(bench.failed("errors = 3\nError: incomplete or empty netlist\n"))

    def test_errors_fail(self):
        self.assertTrue(bench.failed("Error: measure  t90  when(WHEN) : out of interval\n"))
        self.assertTrue(bench.failed("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"))

    def test_singular_matrix_gmin_and_internal_errors_fail(self):
        for line in ("Warning: singular matrix:  check node xdut.bl3",
                     "Note: Starting dynamic gmin stepping",
                     "Error: no such vector q0",
                     "ERROR: (internal)  This can't happen"):
            with self.subTest(line=line):
                self.assertTrue(bench.failed(f"Circuit: x\n{line}\n"))


class Header(unittest.TestCase):
    def test_supply_temperature_and_seed(self):
        header = bench.header_at(case("header_small.spice"), vdd=1.08, temp=-40, seed=99991)
        self.assertIn(".param vdd=1.08\n", header)
        self.assertIn(".temp -40\n", header)
        self.assertIn("seed=99991 reltol=1e-4", header)
        self.assertNotIn("20002", header)

    def test_missing_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.header_at("* no header lines\n", vdd=1.0)


class Netlist(unittest.TestCase):
    def test_without_margin_drops_only_the_margin(self):
        text = bench.without_margin(case("core_small.spice"))
        self.assertNotIn("xmargin", text)
        self.assertNotIn("+ BLB0 keyram_margin", text)
        self.assertIn("xswitch VDD VSS", text)
        self.assertLess(text.index("xarray"), text.index("xswitch"))
        self.assertLess(text.index("rwltap_open WLTAP VSS"), text.index(".ends keyram_core"))

    def test_without_margin_needs_one_instance(self):
        with self.assertRaises(bench.BenchError):
            bench.without_margin(".subckt keyram_core A\nxarray a keyram_array\n.ends keyram_core\n")
        twice = case("core_small.spice").replace("xswitch", "xmargin", 1)
        with self.assertRaises(bench.BenchError):
            bench.without_margin(twice)

    def test_zero_skew_ties_the_tap(self):
        netlist = bench.zero_skew(case("netlist_small.spice"))
        margin = netlist[:netlist.index(".ends keyram_margin")]
        self.assertIn("xtap BLB0 off VDDA VDDA sg13_lv_pmos", margin)
        self.assertIn("xtop VDDA BLTAP VSS rppd", margin)
        self.assertIn("xmiddle BLTAP WLTAP VSS rppd", margin)
        self.assertIn("xdiv_track WLTAP VG BLTAP VSS sg13_lv_nmos", margin)

    def test_zero_skew_needs_a_tap(self):
        with self.assertRaises(bench.BenchError):
            bench.zero_skew(".subckt keyram_margin A\n.ends keyram_margin\n")


class Margining(unittest.TestCase):
    """The margining figures from known start-up values: enrollment all 0, cell 3 flips at lh and
    cell 40 at hh, polarity 0 moves cells 3 and 7, polarity 1 moves cell 9."""

    def results(self, moved0=(3, 7), moved1=(9,)):
        def bits(ones):
            return [1 if cell in ones else 0 for cell in range(stats.CELLS)]
        results = {"enrollment": (bits(()), {}), "lc": (bits(()), {}), "lh": (bits((3,)), {}),
                   "hc": (bits(()), {}), "hh": (bits((40,)), {})}
        results["skew_pol0"] = (bits(moved0), {})
        results["skew_pol1"] = (bits(moved1), {})
        return results

    def printed(self, results):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            bench.print_margining(results)
        return dict(line.split(" = ") for line in out.getvalue().splitlines())

    def test_known_figures(self):
        figures = self.printed(self.results())
        self.assertEqual(figures["flips"], "2")
        self.assertEqual(figures["flips_lh"], "1")
        self.assertEqual(figures["moved_pol0"], "2")
        self.assertEqual(figures["moved_pol1"], "1")
        self.assertAlmostEqual(float(figures["flagged_pct"]), 100 * 3 / 256, places=3)
        self.assertAlmostEqual(float(figures["coverage_pct"]), 50.0)
        self.assertEqual(figures["unflagged_flip_row2_col8"], "1")
        self.assertNotIn("unflagged_flip_row0_col3", figures)
        self.assertAlmostEqual(float(figures["masked_fhd_pct"]), 100 / 253, places=3)  # over the 253 unflagged cells

    def test_either_polarity_flags(self):
        one = self.printed(self.results(moved0=(3, 40), moved1=()))
        other = self.printed(self.results(moved0=(), moved1=(3, 40)))
        for figures in (one, other):
            self.assertAlmostEqual(float(figures["coverage_pct"]), 100.0)
            self.assertFalse(any(name.startswith("unflagged_flip") for name in figures))

    def test_missing_power_up_fails(self):
        results = self.results()
        del results["skew_pol1"]
        with self.assertRaises(KeyError):
            bench.print_margining(results)

    def test_die_with_fixed_fraction_taps(self):
        """ff, sample 1, with the divider's taps at fixed fractions of VDDA: margining flags 114 of
        the 256 cells (44.53%), and the 10 cells that flip are all among them."""
        folder = os.path.join(HERE, "cases", "margining_ff_sample1_fixed_taps")
        results = {name: (stats.read_bits(os.path.join(folder, f"{name}.bits")), {})
                   for name in ["enrollment", *bench.CORNERS, "skew_pol0", "skew_pol1"]}
        figures = self.printed(results)
        self.assertAlmostEqual(float(figures["flagged_pct"]), 44.53, places=2)
        self.assertEqual(figures["flips"], "10")
        self.assertAlmostEqual(float(figures["coverage_pct"]), 100.0)
        self.assertEqual((figures["moved_pol0"], figures["moved_pol1"]), ("54", "60"))

    def test_skews_print_the_sag_only_against_an_unloaded_divider(self):
        taps = {f"tap_{tap}_{moment}": value for moment in bench.MOMENTS for tap, value in (("m", 0.6), ("k", 0.2))}
        results = {f"skew_pol{polarity}": ([], dict(taps, vdda_release_mv=550.0)) for polarity in (0, 1)}
        unloaded = {f"tap_k_{moment}": 0.3 for moment in bench.MOMENTS}
        for given, sags in ((None, 0), (unloaded, 6)):
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                bench.print_skews(results, given)
            figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
            self.assertEqual(figures["vdda_release_pol1_mv"], "550")
            self.assertEqual(figures["tap_k_450_pol0"], "0.2")
            self.assertEqual(sum(name.startswith("tap_sag") for name in figures), sags)
        self.assertAlmostEqual(float(figures["tap_sag_350_pol1_pct"]), 100 * 0.1 / 0.7, places=1)

    def case_printed(self, results, row, column):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            bench.print_case(results, row, column)
        return dict(line.split(" = ") for line in out.getvalue().splitlines())

    def test_case_cell(self):
        # cell 3 is row 0, column 3: it flips at lh and polarity 0 moves it; cell 40 (row 2,
        # column 8) flips at hh and neither polarity moves it; cell 9 moves but never flips
        flagged = self.case_printed(self.results(), 0, 3)
        self.assertEqual((flagged["case_flipped_corners"], flagged["case_flagged"]), ("1", "1"))
        self.assertEqual((flagged["case_lh"], flagged["case_hh"], flagged["case_skew_pol0"]), ("1", "0", "1"))
        missed = self.case_printed(self.results(), 2, 8)
        self.assertEqual((missed["case_flipped_corners"], missed["case_flagged"]), ("1", "0"))
        steady = self.case_printed(self.results(), 0, 9)
        self.assertEqual((steady["case_flipped_corners"], steady["case_flagged"]), ("0", "1"))
        # row and column not swapped: row 3, column 0 is cell 48, which nothing moves
        swapped = self.case_printed(self.results(), 3, 0)
        self.assertEqual((swapped["case_flipped_corners"], swapped["case_flagged"]), ("0", "0"))

    def test_case_at_another_process_fails(self):
        path = os.path.join(HERE, "cases", "margining_cell_tt_r3c11.txt")
        with self.assertRaises(bench.BenchError):
            bench.margining_case(tempfile.gettempdir(), "", "", "ff", path)

    def test_margining_stop_by_process(self):
        self.assertEqual(bench.margining_stop("ss"), bench.SLOW_STOP)
        self.assertEqual(bench.margining_stop("sf"), bench.SLOW_STOP)
        self.assertEqual(bench.margining_stop("ff"), bench.STARTUP_STOP)
        self.assertGreater(bench.nanoseconds(bench.SLOW_STOP, "slow"), bench.nanoseconds(bench.STARTUP_STOP, "start-up"))
        power_ups = bench.margining_power_ups(".param vdd=1.2\n.temp 27\n.option seed=3 klu\n", bench.SLOW_STOP)
        self.assertEqual({power_up.stop for power_up in power_ups}, {bench.SLOW_STOP})
        with self.assertRaises(bench.BenchError):
            bench.margining_stop(None)

    def test_margining_power_ups(self):
        power_ups = bench.margining_power_ups(".param vdd=1.2\n.temp 27\n.option seed=3 klu\n")
        self.assertEqual([power_up.name for power_up in power_ups],
                         ["enrollment", "lc", "lh", "hc", "hh", "skew_pol0", "skew_pol1"])
        self.assertEqual([(power_up.margin_en, power_up.margin_pol) for power_up in power_ups[-2:]], [(1, 0), (1, 1)])
        self.assertIn(".temp -40", power_ups[1].header)
        self.assertIn(".param vdd=1.32", power_ups[4].header)


class Divider(unittest.TestCase):
    def lengths(self, netlist):
        found = {}
        for line in netlist.splitlines():
            if line.startswith("xdiv_") and " rppd " in line:
                found[line.split()[0]] = float(line.split(" l=")[1].split("u")[0])
        return found

    def test_known_taps(self):
        netlist = bench.set_divider(case("margin_small.spice"), 0.9, 0.5)
        lengths = self.lengths(netlist)
        total = 9.12 + 12.2 + 34.18 + bench.STACK_LENGTH
        self.assertAlmostEqual(lengths["xdiv_top"], 0.1 * total, places=1)
        self.assertAlmostEqual(lengths["xdiv_bottom"], 0.5 * total - bench.STACK_LENGTH, places=1)
        self.assertAlmostEqual(sum(lengths.values()), 9.12 + 12.2 + 34.18, places=1)
        self.assertIn("xtap BLB0 off BLTAP VDDA", netlist)

    def test_swapped_or_missing_taps_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.set_divider(case("margin_small.spice"), 0.5, 0.9)
        with self.assertRaises(bench.BenchError):
            bench.set_divider(case("margin_small.spice").replace("xdiv_top", "xtop"), 0.9, 0.5)

    def test_grid(self):
        self.assertEqual(bench.parse_grid("0.85:0.65 0.9:0.5"), [(0.85, 0.65), (0.9, 0.5)])
        for text in ("", "0.45", "0.45:x"):
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.parse_grid(text)


class UnloadedDivider(unittest.TestCase):
    def test_known_log(self):
        taps = bench.parse_divider(case("divider_log_good.txt"))
        self.assertEqual(taps["tap_m_350"], 0.7486)
        self.assertEqual(taps["tap_k_450"], 0.3009)
        self.assertEqual(taps["tap_k_release"], 0.3012)
        self.assertEqual(taps["divider_on_ua"], 133.9)
        self.assertEqual(taps["track_gate_v"], 0.4713)
        self.assertEqual(taps["divider_vdd_ua"], 29.4)

    def test_bad_logs_fail(self):
        for name in ("divider_log_swapped.txt", "divider_log_missing.txt", "divider_log_garbled.txt"):
            with self.subTest(name=name), self.assertRaises(bench.BenchError):
                bench.parse_divider(case(name), name)

    def test_measures_are_not_echoed_under_their_own_names(self):
        """ngspice prints every measure as 'NAME = value', so an echo under the same name would
        print the figure twice and fail the parse."""
        for name, template in (("DIVIDER", bench.DIVIDER), ("CONTROL", bench.CONTROL),
                               ("RELEASE", bench.RELEASE), ("IMPRINT", bench.IMPRINT)):
            measures = set(re.findall(r"^\s*meas tran (\w+)", template, flags=re.MULTILINE))
            echoed = set(re.findall(r'^\s*echo "(\w+) =', template, flags=re.MULTILINE))
            with self.subTest(template=name):
                self.assertTrue(measures)
                self.assertFalse(measures & echoed, measures & echoed)

    def test_log_without_the_tracking_gate_fails(self):
        text = case("divider_log_good.txt").replace("track_gate_v = 0.4713\n", "")
        with self.assertRaises(bench.BenchError):
            bench.parse_divider(text)

    def test_sag_known_answer(self):
        unloaded = {"tap_k_450": 0.30, "tap_k_release": 0.30}
        measured = {"tap_k_450": 0.286, "tap_k_release": 0.23}
        self.assertAlmostEqual(bench.sag(measured, unloaded, "450"), 2.0)
        self.assertAlmostEqual(bench.sag(measured, unloaded, "release"), 10.0)

    def test_sag_sign(self):
        self.assertAlmostEqual(bench.sag({"tap_k_350": 0.35}, {"tap_k_350": 0.30}, "350"), -100.0 * 0.05 / 0.7)


class Inline(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "controls.inc")
        with open(self.path, "w") as handle:
            handle.write(".options chgtol=1e-18\n")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_include_replaced_by_the_file(self):
        text = bench.inline("* deck\n.include controls.inc\nvdd vdd 0 1\n", self.path, "deck")
        self.assertEqual(text, "* deck\n.options chgtol=1e-18\n\nvdd vdd 0 1\n")

    def test_missing_or_repeated_include_fails(self):
        for text in ("* deck\n", ".include controls.inc\n.include controls.inc\n", ".include other.inc\n"):
            with self.subTest(text=text):
                with self.assertRaises(bench.BenchError):
                    bench.inline(text, self.path, "deck")

    def test_shared_clocked_controls_reach_both_decks(self):
        accesses = bench.inline(bench.read(os.path.join(bench.ROOT, "benches", "function_access.cir")),
                                os.path.join(bench.ROOT, "benches", "clocked_controls.inc"), "accesses")
        self.assertEqual(accesses.count("chgtol=3e-16"), 1)
        self.assertNotIn(".include", accesses)
        with open(os.path.join(bench.ROOT, "benches", "power.sp")) as handle:
            self.assertIn(".include clocked_controls.inc\n", handle.read())

    def test_phased_run_reaches_the_power_ups_written_from_zero(self):
        """The start-up power-ups inline the phased run in place of 'run', once, and the powerup
        deck includes it; the function power-up includes it too, saves every node and keeps the
        last nanosecond of its 3.6 us."""
        import function_bench
        control = bench.inline(function_bench.POWER_UP_CONTROL, bench.RUN, "power-up control")
        self.assertEqual(control.count("\nrun\n"), 1)
        self.assertEqual(re.findall(r"^option .*trtol=(\S+)$", control, flags=re.MULTILINE), ["2"])
        self.assertLess(control.index("save all"), control.index("\nrun\n"))
        self.assertIn("let lin-tstart = 3599n\nlet lin-tstop = 3600n\n", control)
        self.assertLess(control.index("\nrun\n"), control.index("linearize"))
        self.assertRegex(bench.stimulus(macro=True), r"\n\.tran 1n 3600n 0 5n\n")
        deck = bench.PowerUp("enrollment", "* header").deck("* cells\n")
        self.assertRegex(deck, r"\n\.tran 1n \S+ 0 5n\n")
        control = deck[deck.index(".control"):]
        self.assertEqual(control.count("\nrun\n"), 1)
        self.assertEqual(re.findall(r"^option chgtol=(\S+)", control, flags=re.MULTILINE),
                         ["1e-16", "1e-18", "1e-16", "1e-18"])
        self.assertEqual(re.findall(r"^option .*trtol=(\S+)$", control, flags=re.MULTILINE), ["2"])
        self.assertLess(control.index("option chgtol=1e-16"), control.index("\nrun\n"))
        self.assertNotIn(".include", control)
        with open(os.path.join(bench.ROOT, "benches", "powerup.sp")) as handle:
            deck = handle.read()
        self.assertEqual(deck.count("\n.include powerup_run.inc\n"), 1)
        self.assertNotIn("\nrun\n", deck)

    def test_phases_bracket_the_stimulus_edges(self):
        """The relaxed phases of powerup_run.inc cover the supply ramp and the PWR_EN edge of
        startup.inc and end before the clear release and before VDDA can rise."""
        stops = [float(t) for t in re.findall(r"^stop when time > (\S+)n$", bench.read(bench.RUN), flags=re.MULTILINE)]
        self.assertEqual(stops, [15, 290, 330])
        stimulus = bench.read(bench.STIMULUS)
        supply = re.search(r"^vsupply vdd 0 pwl\(0 0 (\S+)n \{vdd\}\)$", stimulus, flags=re.MULTILINE)
        clear = re.search(r"^vclear clear_in 0 pwl\(.* (\S+)n \{vdd\} (\S+)n 0\)$", stimulus, flags=re.MULTILINE)
        enable = re.search(r"^vpwr pwr_en_in 0 pwl\(0 0 (\S+)n 0 (\S+)n \{vdd\}\)$", stimulus, flags=re.MULTILINE)
        self.assertIsNotNone(supply)
        self.assertIsNotNone(clear)
        self.assertIsNotNone(enable)
        self.assertLess(float(supply.group(1)), stops[0])
        self.assertLess(stops[0], float(clear.group(1)))
        self.assertLess(float(clear.group(2)), stops[1])
        self.assertLess(stops[1], float(enable.group(1)))
        self.assertLess(float(enable.group(2)), stops[2])


class Stimulus(unittest.TestCase):
    def setUp(self):
        self.saved = bench.STIMULUS, bench.CONTROLS
        bench.STIMULUS = os.path.join(HERE, "cases", "stimulus_small.inc")
        bench.CONTROLS = os.path.join(HERE, "..", "benches", "powerup_controls.inc")
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        bench.STIMULUS, bench.CONTROLS = self.saved
        shutil.rmtree(self.folder)

    def test_controls_inlined_and_step_set(self):
        text = bench.stimulus("2n")
        self.assertIn(".options chgtol=", text)
        self.assertNotIn(".include", text)
        self.assertIn(f".tran 1n {bench.STOP} 0 2n\n", text)
        self.assertNotIn("rd0 ", text)
        self.assertIn("rpull_bl0 pull_bl0 0 500\n", text)
        self.assertIn("rpull_blb0 pull_blb0 0 500\n", text)

    def test_macro_replaces_core_and_control(self):
        text = bench.stimulus(macro=True)
        self.assertNotIn("keyram_core", text)
        self.assertNotIn("keyram_control", text)
        self.assertEqual(text.count(" keyram\n"), 1)
        self.assertIn("+ q0 q1 q2", text)
        self.assertIn("cq15 q15 0 10f", text)
        self.assertIn("cmid mid 0 10f", text)
        self.assertIn("rd1 d1 0 500\n", text)
        self.assertNotIn("rpull_", text)

    def test_missing_tie_offs_fail(self):
        for macro in (False, True):
            with self.subTest(macro=macro):
                bench.STIMULUS = os.path.join(HERE, "cases", "stimulus_small.inc")
                text = bench.read(bench.STIMULUS)
                cut = os.path.join(self.folder, "cut.inc")
                prefix = "rpull_" if macro else "rd"
                with open(cut, "w") as handle:
                    handle.write("".join(line for line in text.splitlines(True) if not line.startswith(prefix)))
                bench.STIMULUS = cut
                with self.assertRaises(bench.BenchError):
                    bench.stimulus(macro=macro)

    def test_halved_step(self):
        self.assertEqual(bench.halved("4n"), "2n")
        self.assertEqual(bench.halved("1.5n"), "0.75n")
        with self.assertRaises(bench.BenchError):
            bench.halved("4e-9")


class Figures(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(bench.parse_figure("residue_mv = 1.25\nsplit_mv = 0.5\n", "residue_mv"), 1.25)

    def test_missing_twice_or_garbled_fails(self):
        for log in ("split_mv = 0.5\n", "residue_mv = 1\nresidue_mv = 2\n", "residue_mv = one\n"):
            with self.subTest(log=log), self.assertRaises(bench.BenchError):
                bench.parse_figure(log, "residue_mv")

    def test_singular_matrix_and_gmin_fail(self):
        self.assertTrue(bench.failed("Warning: singular matrix:  check node xcore.bl3\n"))
        self.assertTrue(bench.failed("Note: Starting dynamic gmin stepping\n"))


def cell_state(value=0.6):
    return {f"xcore.xarray.xc{r}_{c}_{side}": value for r in range(16) for c in range(16) for side in ("q", "qb")}


class Remanence(unittest.TestCase):
    def test_enable_edges_of_both_stimuli(self):
        self.assertEqual(bench.enable_edge(bench.read(bench.STIMULUS), "startup.inc"), 300)
        self.assertEqual(bench.enable_edge(bench.read(bench.REMANENCE), "remanence.inc"), 1020)
        self.assertEqual(bench.enable_edge("vpwr pwr_en_in 0 pwl(0 {vdd} 10n 0 50.5n 0 51n {vdd})\n", "case"), 50.5)

    def test_enable_edge_needs_a_rising_pwl(self):
        for text in ("* none\n", "vpwr pwr_en_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)\n",
                     "vpwr pwr_en_in 0 pwl(0 0 300n)\n", "vpwr pwr_en_in 0 pwl(0 0 3e-7 0 301n {vdd})\n"):
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.enable_edge(text, "case")

    def test_sequencer_timing(self):
        """PWR_EN falls, CLEAR rises 500 ns later for 100 ns, and PWR_EN rises 320 ns after CLEAR falls."""
        text = bench.read(bench.REMANENCE)
        enable = re.search(r"^vpwr pwr_en_in 0 pwl\(0 \{vdd\} (\S+)n \{vdd\} (\S+)n 0 (\S+)n 0 (\S+)n \{vdd\}\)$", text, flags=re.MULTILINE)
        clear = re.search(r"^vclear clear_in 0 pwl\(0 0 (\S+)n 0 (\S+)n \{vdd\} (\S+)n \{vdd\} (\S+)n 0\)$", text, flags=re.MULTILINE)
        enable = [float(value) for value in enable.groups()]
        clear = [float(value) for value in clear.groups()]
        self.assertAlmostEqual(sum(clear[:2]) / 2 - sum(enable[:2]) / 2, 500)
        self.assertAlmostEqual(sum(clear[2:]) / 2 - sum(clear[:2]) / 2, 100)
        self.assertAlmostEqual(sum(enable[2:]) / 2 - sum(clear[2:]) / 2, 320)

    def test_read_as_long_after_the_edge_as_the_other_power_ups(self):
        self.assertEqual(bench.remanence_stop(), "2920n")

    def test_stimulus_with_and_without_the_clear(self):
        cleared = bench.remanence_stimulus(stop="2920n")
        kept = bench.remanence_stimulus(clear=False, stop="2920n")
        self.assertIn("\nvsupply vdd 0 {vdd}\n", cleared)
        self.assertIn("\nvpwr pwr_en_in 0 pwl(0 {vdd} 100n {vdd} 101n 0 1020n 0 1021n {vdd})\n", cleared)
        self.assertIn("\nvclear clear_in 0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0)\n", cleared)
        self.assertIn("\nvclear clear_in 0 0\n", kept)
        self.assertIn("\n.tran 1n 2920n 0 5n\n", cleared)
        self.assertTrue(cleared.endswith("\n.options itl1=400\n"))
        self.assertTrue(kept.endswith("\n.options itl1=400\n"))
        different = [(a, b) for a, b in zip(cleared.splitlines(), kept.splitlines()) if a != b]
        self.assertEqual(len(cleared.splitlines()), len(kept.splitlines()))
        self.assertEqual([a.split()[0] for a, _ in different], ["vclear"])

    def test_stimulus_without_operating_point_options_fails(self):
        saved = bench.REMANENCE
        bench.REMANENCE = os.path.join(HERE, "cases", "remanence_no_options.inc")
        try:
            with self.assertRaises(bench.BenchError):
                bench.remanence_stimulus(stop="2920n")
        finally:
            bench.REMANENCE = saved

    def test_phases_of_the_shared_run(self):
        self.assertEqual(bench.phases(bench.read(bench.RUN), "run"),
                         [("chgtol=1e-16", 15), ("chgtol=1e-18", 290), ("chgtol=1e-16", 330), ("chgtol=1e-18 trtol=2", None)])

    def test_shifted_run_follows_the_edge_both_ways(self):
        run = bench.read(bench.RUN)
        later = bench.shifted_run(run, 300, 1020, "run")
        self.assertEqual(later, "option chgtol=1e-18\nstop when time > 1050n\nrun\n"
                                "option chgtol=1e-18 trtol=2\ndelete all\nresume\n")
        earlier = bench.shifted_run(run, 300, 200, "run")
        self.assertEqual(re.findall(r"time > (\S+)n", earlier), ["230"])

    def test_remanence_run_stays_tight_through_the_edge(self):
        """The power-down, the clear release and the PWR_EN edge run at the tight tolerance, and the
        truncation error factor of the shared run follows the edge."""
        run = bench.shifted_run(bench.read(bench.RUN), 300, 1020, "run")
        found = bench.phases(run, "remanence run")
        self.assertEqual([option for option, _ in found], ["chgtol=1e-18", "chgtol=1e-18 trtol=2"])
        self.assertLess(1021, found[0][1])
        self.assertEqual(found[0][1] - 1020, bench.phases(bench.read(bench.RUN), "run")[2][1] - 300)

    def test_run_without_a_bracketing_phase_fails(self):
        run = bench.read(bench.RUN)
        for text, edge in ((run, 10), (run, 400), ("option a\nrun\n", 300), ("stop when time > 5n\nrun\n", 300)):
            with self.subTest(edge=edge, text=text[:20]), self.assertRaises(bench.BenchError):
                bench.shifted_run(text, edge, 1020, "run")

    def test_imprint_holds_cells_and_guesses_the_rest(self):
        bits = [1] + [0] * 255
        state = cell_state()
        state["xcore.vdda"] = 1.19972
        lines = bench.imprint_lines(bits, state, "xcore.xarray")
        self.assertIn("v(xcore.xarray.xc0_0_q)={vdd} v(xcore.xarray.xc0_0_qb)=0 ", lines)
        self.assertIn("v(xcore.xarray.xc0_1_qb)={vdd} v(xcore.xarray.xc0_1_q)=0 ", lines)
        self.assertIn(".nodeset v(xcore.vdda)=1.19972\n", lines)
        self.assertNotIn("xc0_0_q)=0.6", lines)
        self.assertEqual(lines.count(".ic "), 64)

    def test_imprint_needs_every_cell_node_and_binary_values(self):
        state = cell_state()
        del state["xcore.xarray.xc15_15_qb"]
        with self.assertRaises(bench.BenchError):
            bench.imprint_lines([0] * 256, state, "xcore.xarray")
        for bits in ([0] * 255, [2] + [0] * 255):
            with self.subTest(length=len(bits)), self.assertRaises((bench.BenchError, stats.BitsError)):
                bench.imprint_lines(bits, cell_state(), "xcore.xarray")

    def test_end_state_keeps_node_voltages(self):
        state = bench.end_state(case("state_small.raw"))
        self.assertEqual(state, {"xdut.vdda": 1.19, "xdut.xarray.xc0_0.q": 0.003})

    def test_end_state_of_a_bad_file_fails(self):
        for name in ("state_garbled.raw", "state_no_values.raw"):
            with self.subTest(name=name), self.assertRaises(bench.BenchError):
                bench.end_state(case(name), name)
        currents = case("state_small.raw").replace("v(xdut.vdda)", "i(vsupply)").replace("xdut.xarray.xc0_0.q", "vdd#branch")
        with self.assertRaises(bench.BenchError):
            bench.end_state(currents)

    def test_imprint_held_or_lost(self):
        imprint = [1] * 64 + [0] * 192
        output = case("cells_log_rows0to3.txt").replace("cell ", "imprint ") + "imprint_split_mv = 1199.8\n"
        self.assertEqual(bench.held_imprint(output, imprint, "case"), {"imprint_bits": 256, "imprint_split_mv": 1199.8})
        for bits in ([0] * 256, [1] * 63 + [0] * 193):
            with self.assertRaises(bench.BenchError):
                bench.held_imprint(output, bits, "case")
        with self.assertRaises(bench.BenchError):
            bench.held_imprint(output.replace("imprint_split_mv", "split"), imprint, "case")
        self.assertEqual(bench.parse_cells(output + case("cells_log_rows0to3.txt").replace("1\n", "0\n")), [0] * 256)

    def test_remanence_deck(self):
        bits = [0, 1] * 128
        state = cell_state()
        state["xcore.vdda"] = 1.2
        deck = bench.remanence_power_up("* header", bits, state).deck("* cells\n")
        self.assertIn("\n.tran 1n 2920n 0 5n\n", deck)
        self.assertIn("v(xcore.xarray.xc0_0_q)={vdd} v(xcore.xarray.xc0_0_qb)=0", deck)
        self.assertIn("v(xcore.xarray.xc0_1_qb)={vdd} v(xcore.xarray.xc0_1_q)=0", deck)
        control = deck[deck.index(".control"):]
        self.assertEqual(control.count("\nrun\n"), 1)
        self.assertIn("option chgtol=1e-18\nstop when time > 1050n\nrun\n", control)
        self.assertIn("meas tran t_disable when v(pwr_en)=$&level50 fall=1", control)
        self.assertNotIn("write state.raw", control)
        self.assertIn("vclear clear_in 0 pwl(", deck)
        kept = bench.remanence_power_up("* header", bits, state, clear=False)
        self.assertEqual(kept.name, "remanence_no_clear")
        self.assertIn("\nvclear clear_in 0 0\n", kept.deck("* cells\n"))

    def test_imprinted_power_up_needs_the_core_and_a_state(self):
        for power_up in (bench.PowerUp("x", "* header", imprint=[0] * 256),
                         bench.PowerUp("x", "* header", imprint=[0] * 256, state=cell_state(), macro=True)):
            with self.assertRaises(bench.BenchError):
                power_up.deck("* cells\n")

    def test_enrollment_keeps_its_end_state_before_the_analysis(self):
        deck = bench.PowerUp("enrollment", "* header", keep_state=True).deck("* cells\n")
        control = deck[deck.index(".control"):]
        self.assertTrue(control.startswith(".control\nsave all\nsave v(vdd)"))
        self.assertIn("let lin-tstart = 2199n\nlet lin-tstop = 2200n\n", control)
        self.assertLess(control.index("write state.raw"), control.index("let step ="))
        self.assertLess(control.index("unlet lin-tstart lin-tstop lin-tstep"), control.index("\nlinearize\nlet step"))
        plain = bench.PowerUp("enrollment", "* header").deck("* cells\n")
        self.assertNotIn("save all", plain)
        self.assertNotIn("lin-tstart", plain)

    def test_remanence_figures(self):
        enrollment = [0] * 256
        bits = [1] * 3 + [0] * 253
        figures = {"imprint_bits": 256, "imprint_split_mv": 1199.9, "residue_mv": 6.7, "split_mv": 1.6}
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            bench.print_remanence("remanence", enrollment, (bits, figures))
        printed = output.getvalue()
        self.assertIn("remanence_bits = 3\n", printed)
        self.assertIn("remanence_imprint_bits = 256\n", printed)
        self.assertIn("residue_remanence_mv = 6.7\n", printed)


class Followers(unittest.TestCase):
    def setUp(self):
        self.saved = bench.write_deck, bench.run, bench.read
        self.order = []
        bench.write_deck = lambda folder, power_up, netlist: os.path.join(folder, power_up.name)
        bench.run = self.fake_run
        bench.read = lambda path: case("state_small.raw") if path.endswith("state.raw") else self.saved[2](path)

    def tearDown(self):
        bench.write_deck, bench.run, bench.read = self.saved

    def fake_run(self, path, power_up):
        self.order.append(power_up.name)
        return ([1] * 256 if power_up.name == "enrollment" else [0] * 256), {"name": power_up.name}

    def test_follower_made_from_the_enrollment_after_it(self):
        made = []

        def make(bits, state):
            made.append((sum(bits), state))
            return bench.PowerUp("follower", "* header")

        results = bench.run_all("/tmp", [bench.PowerUp("enrollment", "* header", keep_state=True),
                                         bench.PowerUp("corner", "* header")], "* cells", [make])
        self.assertEqual(made, [(256, {"xdut.vdda": 1.19, "xdut.xarray.xc0_0.q": 0.003})])
        self.assertLess(self.order.index("enrollment"), self.order.index("follower"))
        self.assertEqual(set(results), {"enrollment", "corner", "follower"})

    def test_follower_queued_behind_the_first_round(self):
        saved = bench.WORKERS
        bench.WORKERS = 1
        try:
            bench.run_all("/tmp", [bench.PowerUp(name, "* header", keep_state=name == "enrollment")
                                   for name in ("first", "enrollment", "second")],
                          "* cells", [lambda bits, state: bench.PowerUp("follower", "* header")])
        finally:
            bench.WORKERS = saved
        self.assertEqual(self.order, ["enrollment", "follower", "first", "second"])

    def test_follower_needs_the_enrollment_state(self):
        for power_ups in ([bench.PowerUp("corner", "* header")], [bench.PowerUp("enrollment", "* header")]):
            with self.assertRaises(bench.BenchError):
                bench.run_all("/tmp", power_ups, "* cells", [lambda bits, state: None])


class Simulate(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.environ["PATH"]
        os.environ["PATH"] = self.folder + os.pathsep + self.path

    def tearDown(self):
        os.environ["PATH"] = self.path
        shutil.rmtree(self.folder)

    def fake(self, script):
        path = os.path.join(self.folder, "ngspice")
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\n" + script)
        os.chmod(path, 0o755)

    def test_output_log_and_cpu_time(self):
        self.fake("echo 'residue_mv = 1'\necho 'note' >&2\n")
        self.assertEqual(bench.simulate(self.folder, "fake"), "residue_mv = 1\n")
        with open(os.path.join(self.folder, "run.log")) as handle:
            self.assertEqual(handle.read(), "residue_mv = 1\nnote\n")
        self.assertGreaterEqual(bench.CPU_SECONDS["fake"], 0)

    def test_exit_status_and_failure_lines_fail(self):
        for script in ("exit 3\n", "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-06'\n"):
            self.fake(script)
            with self.subTest(script=script), self.assertRaises(bench.BenchError):
                bench.simulate(self.folder, "fake")


if __name__ == "__main__":
    unittest.main()
