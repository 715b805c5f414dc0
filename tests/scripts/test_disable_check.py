#!/usr/bin/env python3
# Disable check: bound, slowest state, refusals and expressions
import pathlib
import subprocess
import sys
import tempfile
import types
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "disable_check.py"
sys.path.insert(0, str(SCRIPT.parent))
import disable_check  # noqa: E402
import plain_deck  # noqa: E402

HEADER = """library ("nokit__tt") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0; input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0; output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0; slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0; slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("del_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
"""

TABLE = """                {kind} ("del_3_2") {{
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.002, 0.01");
                    values("0.011, 0.011", "{middle}, {middle}", "0.09, 0.09");
                }}
"""

DISABLE = """            timing () {{
                related_pin : "EN";
                timing_sense : negative_unate;
                timing_type : three_state_disable;
{when}{tables}                rise_transition ("scalar") {{ values ("0"); }}
                fall_transition ("scalar") {{ values ("0"); }}
            }}
"""


def library_text(cell="einv_nokit", disable=True):
    groups = ""
    if disable:
        groups += DISABLE.format(when="", tables=TABLE.format(kind="cell_rise", middle="0.02")
                                 + TABLE.format(kind="cell_fall", middle="0.05"))
        groups += DISABLE.format(when='                when : "!A";\n                sdf_cond : "!A";\n',
                                 tables=TABLE.format(kind="cell_fall", middle="0.05"))
        groups += DISABLE.format(when='                when : "A";\n                sdf_cond : "A";\n',
                                 tables=TABLE.format(kind="cell_rise", middle="0.02"))
    return HEADER + f"""    cell ("{cell}") {{
        pin ("A") {{ direction : input; capacitance : 0.002; }}
        pin ("EN") {{ direction : input; capacitance : 0.002; }}
        pin ("Z") {{
            direction : output;
            function : "(!A)";
            three_state : "(!EN)";
            capacitance : 0.0015;
{groups}        }}
    }}
}}
"""


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


class Bound(unittest.TestCase):
    def check(self, table, reference, holds):
        error, bound, result = plain_deck.compare(table, reference)
        print(f"  table {table:.5f} ns, ngspice {reference:.5f} ns: error {error * 1000:+.3f} ps, "
              f"allowed {bound * 1000:.3f} ps")
        self.assertEqual(result, holds)

    def test_five_percent_of_a_large_value(self):
        # 5 % of 1 ns is 50 ps, well above 2 ps
        self.check(1.0499, 1.0, True)
        self.check(1.0501, 1.0, False)
        self.check(0.9501, 1.0, True)
        self.check(0.9499, 1.0, False)

    def test_two_ps_on_a_small_value(self):
        # 5 % of 10 ps is 0.5 ps, so 2 ps holds
        self.check(0.0119, 0.010, True)
        self.check(0.0121, 0.010, False)
        self.check(0.0081, 0.010, True)
        self.check(0.0079, 0.010, False)


class Slowest(unittest.TestCase):
    def test_both_orders(self):
        results = [("A=0 EN=1", 0.0690), ("A=1 EN=1", 0.0030)]
        self.assertEqual(plain_deck.slowest(results), ("A=0 EN=1", 0.0690))
        self.assertEqual(plain_deck.slowest(list(reversed(results))), ("A=0 EN=1", 0.0690))

    def test_table_against_the_slower_state(self):
        # a table equal to the slower of two unequal states passes, whichever state was run first
        cell = types.SimpleNamespace(name="einv_nokit", inputs=["A", "EN"])
        pin = types.SimpleNamespace(name="Z")
        for order in ((0.050, 0.030), (0.030, 0.050)):
            comparison = disable_check.Comparison(cell, pin, "EN", None, "cell_fall", 0.1, 0.050, [])
            for index, delay in enumerate(order):
                run = disable_check.Run(cell, pin, "EN", {"A": index, "EN": 1}, "fall", 0.1)
                run.delay_ns = delay
                comparison.results.append(run)
            miss, ratio, _, _ = disable_check.report(comparison)
            self.assertFalse(miss)
            self.assertEqual(ratio, 0.0)


class Measures(unittest.TestCase):
    LOG = "ienabled            =  5.522681e-05\ntin                 =  1.098248e-09\n" \
          "tout                =  1.167269e-09\ndelay = 6.902100e-11\n"

    def test_reads_results(self):
        found = plain_deck.read_measures(self.LOG, ["ienabled", "delay"], "log")
        self.assertAlmostEqual(found["delay"], 6.9021e-11)

    def test_unparsed_line_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "cannot parse"):
            plain_deck.read_measures(self.LOG.replace("6.902100e-11", "6.9021e-1x"), ["delay"], "log")

    def test_failed_measure_fails(self):
        log = self.LOG.replace("tout                =  1.167269e-09\ndelay = 6.902100e-11\n",
                               "Error: measure  tout  when(WHEN) : out of interval\n"
                               " meas tran tout when i(vamm)=5.5e-06 cross=1 td=0.99n failed!\n")
        with self.assertRaisesRegex(plain_deck.CheckError, "tout failed"):
            plain_deck.read_measures(log, ["tout", "delay"], "log")

    def test_failed_value_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "delay failed"):
            plain_deck.read_measures("delay = failed\n", ["delay"], "log")

    def test_missing_measure_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "missing"):
            plain_deck.read_measures(self.LOG, ["iearlier"], "log")


class Expressions(unittest.TestCase):
    def table(self, text, pins):
        return [int(plain_deck.evaluate(text, vector)) for vector in plain_deck.vectors(pins)]

    def test_truth_tables(self):
        # vectors run 00, 01, 10, 11 with the first pin slowest
        self.assertEqual(self.table("(!EN)", ["EN"]), [1, 0])
        self.assertEqual(self.table("(TE')", ["TE"]), [1, 0])
        self.assertEqual(self.table("A B", ["A", "B"]), [0, 0, 0, 1])
        self.assertEqual(self.table("A^B", ["A", "B"]), [0, 1, 1, 0])
        self.assertEqual(self.table("!(A|B)", ["A", "B"]), [1, 0, 0, 0])

    def test_precedence(self):
        # ^ binds tighter than &, and & than |
        self.assertEqual(self.table("A | B & C", ["A", "B", "C"]), [0, 0, 0, 1, 1, 1, 1, 1])
        self.assertEqual(self.table("A & B ^ C", ["A", "B", "C"]), [0, 0, 0, 0, 0, 1, 1, 0])

    def test_garbled_expression_fails(self):
        for text in ("A &", "(A | B", "A $ B"):
            with self.assertRaises(plain_deck.CheckError):
                plain_deck.evaluate(text, {"A": 1, "B": 0})


class Plan(unittest.TestCase):
    def test_states_of_each_group(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "nokit.lib"
            path.write_text(library_text())
            library = plain_deck.Library(path)
            cell = plain_deck.Cell(library, library.cells["einv_nokit"])
            runs = {}
            comparisons = disable_check.plan(cell, runs)
        found = [(comparison.when, comparison.table, [str(vector) for vector, _ in comparison.states],
                  comparison.slew_ns, comparison.table_ns) for comparison in comparisons]
        # every slew of each table, at the first load
        rise = ["{'A': 1, 'EN': 1}"]
        fall = ["{'A': 0, 'EN': 1}"]
        expected = []
        for when, table, states, values in ((None, "cell_rise", rise, (0.011, 0.02, 0.09)),
                                            (None, "cell_fall", fall, (0.011, 0.05, 0.09)),
                                            ("!A", "cell_fall", fall, (0.011, 0.05, 0.09)),
                                            ("A", "cell_rise", rise, (0.011, 0.02, 0.09))):
            expected += [(when, table, states, slew, value) for slew, value in zip((0.01, 0.1, 1.0), values)]
        self.assertEqual(found, expected)
        self.assertEqual(len(runs), 6)


    def test_table_of_an_edge_no_state_makes_is_a_miss(self):
        # the when "!A" group takes the output 1 to Z only, so a cell_rise there is a wrong table
        text = library_text().replace('sdf_cond : "!A";\n' + TABLE.format(kind="cell_fall", middle="0.05"),
                                      'sdf_cond : "!A";\n' + TABLE.format(kind="cell_rise", middle="0.05"))
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "nokit.lib"
            path.write_text(text)
            library = plain_deck.Library(path)
            cell = plain_deck.Cell(library, library.cells["einv_nokit"])
            comparisons = disable_check.plan(cell, {})
        wrong = [comparison for comparison in comparisons if comparison.when == "!A"]
        self.assertEqual([(comparison.table, comparison.no_state, comparison.table_ns) for comparison in wrong],
                         [("cell_rise", True, None), ("cell_fall", False, None)])
        for comparison in wrong:
            miss, ratio, _, _ = disable_check.report(comparison)
            self.assertTrue(miss)
            self.assertEqual(ratio, float("inf"))


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, result, words):
        print(f"  exit {result.returncode}: {result.stderr.strip()}")
        self.assertEqual(result.returncode, 2)
        self.assertIn(words, result.stderr)

    def test_missing_template(self):
        self.path.joinpath("nokit.lib").write_text(library_text())
        self.refused(run_script("--lib", self.path / "nokit.lib", "--netlist", "cells/{cell}.spice",
                                "--template", self.path / "absent.sp", "--out", self.path / "out"),
                     "missing deck template")

    def test_missing_liberty_file(self):
        self.refused(run_script("--lib", self.path / "absent.lib", "--netlist", "cells/{cell}.spice",
                                "--out", self.path / "out"), "cannot read Liberty file")

    def test_no_disable_group(self):
        self.path.joinpath("nokit.lib").write_text(library_text(disable=False))
        self.refused(run_script("--lib", self.path / "nokit.lib", "--netlist", "cells/{cell}.spice",
                                "--out", self.path / "out"), "no three_state_disable group")

    def test_named_cell_without_disable_group(self):
        self.path.joinpath("nokit.lib").write_text(library_text(disable=False))
        self.refused(run_script("--lib", self.path / "nokit.lib", "--netlist", "cells/{cell}.spice",
                                "--cell", "einv_nokit", "--out", self.path / "out"),
                     "cell einv_nokit has no three_state_disable group")

    def test_slew_not_in_the_table(self):
        self.path.joinpath("nokit.lib").write_text(library_text())
        self.refused(run_script("--lib", self.path / "nokit.lib", "--netlist", "cells/{cell}.spice",
                                "--slew", "0.5", "--out", self.path / "out"), "at slew 0.5 ns")


class SlowestSlew(unittest.TestCase):
    """einv_own's 1 to Z table at 1.5 ns, as nesa wrote it at a5a0c5f (a disable step taken from the input
    ramp) and as it is committed now, against tests/decks/disable.sp"""

    def share_of_bound(self, library):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script("--lib", library, "--netlist", ROOT / "cells" / "{cell}.spice", "--cell", "einv_own",
                                "--slew", "1.5", "--out", folder)
        print(result.stdout)
        lines = [line for line in result.stdout.splitlines()
                 if line.startswith("einv_own ") and " cell_fall " in line and "slew 1.5 ns" in line and "when -" in line]
        self.assertEqual(len(lines), 1, result.stdout + result.stderr)
        return float(lines[0].split(" uses ")[1].split()[0])

    def test_table_of_a5a0c5f_uses_most_of_the_bound(self):
        self.assertGreaterEqual(self.share_of_bound(ROOT / "tests" / "cases" / "einv_own_a5a0c5f.lib"), 0.8)

    def test_committed_table_uses_under_half(self):
        self.assertLess(self.share_of_bound(ROOT / "lib" / "tt" / "einv_own.lib"), 0.4)


if __name__ == "__main__":
    unittest.main(verbosity=2)
