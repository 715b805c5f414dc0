#!/usr/bin/env python3
# Enable power check: bound, energy, entries, refusals and einv_own against ngspice
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "enable_power.py"
sys.path.insert(0, str(SCRIPT.parent))
sys.dont_write_bytecode = True
import enable_power  # noqa: E402
import plain_deck  # noqa: E402

LIBRARY = """library ("nokit__tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0; input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0; output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0; slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0; slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    power_lut_template ("power_2_2") {
        variable_1 : "{variable_1}";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("einv_nokit") {
        pin ("A") { direction : input; capacitance : 0.002; }
        pin ("EN") { direction : input; capacitance : 0.002; }
        pin ("Z") {
            direction : output;
            function : "(!A)";
            three_state : "(!EN)";
            capacitance : 0.0005;
            internal_power () {
                related_pin : "EN";
                rise_power ("power_2_2") {
                    index_1("0.01, 0.1");
                    index_2("{first_load}, 0.02");
                    values("0.0020, 0.0021", "0.0030, 0.0031");
                }
                fall_power ("power_2_2") {
                    index_1("0.01, 0.1");
                    index_2("{first_load}, 0.02");
                    values("-0.0001, -0.0002", "0.0004, 0.0005");
                }
            }
        }
    }
}
"""

# .meas lines as ngspice 45 prints them, with made-up values: 1.4 fC from VPWR, 2 nA before and 5 nA after
MEASURES = """\
power               =  -1.400000e-15 from=  2.000000e-08 to=  3.000000e-08
well                =  -1.000000e-20 from=  2.000000e-08 to=  3.000000e-08
power_before        =  -2.000000e-09
well_before         =   0.000000e+00
power_after         =  -5.000000e-09
well_after          =   0.000000e+00
enabled             =  1.799990e+00
held                =  1.000000e-07
final               =  1.799990e+00
input_cross         =  2.000800e-08
output_cross        =  2.100000e-08
"""


def library_text(variable_1="input_transition_time", first_load="0.002"):
    return LIBRARY.replace("{variable_1}", variable_1).replace("{first_load}", first_load)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


class Bound(unittest.TestCase):
    def check(self, table, reference, expected):
        error, bound, holds = enable_power.compare_fj(table, reference)
        print(f"  table {table:+.4f} fJ, ngspice {reference:+.4f} fJ: error {error:+.4f} fJ, allowed {bound:.4f} fJ")
        self.assertEqual(holds, expected)

    def test_five_percent_of_a_large_value(self):
        self.check(2.0999, 2.0, True)
        self.check(2.1001, 2.0, False)
        self.check(1.9001, 2.0, True)
        self.check(1.8999, 2.0, False)

    def test_floor_on_a_small_value(self):
        self.check(-0.1061, -0.156, True)
        self.check(-0.1059, -0.156, False)
        self.check(-0.2059, -0.156, True)
        self.check(-0.2061, -0.156, False)

    def test_factor_of_two_and_swapped_edges(self):
        for table in (4.07, 1.0175, -0.156):
            self.check(table, 2.035, False)
        for table in (-0.312, -0.078, 2.035):
            self.check(table, -0.156, False)


class Energy(unittest.TestCase):
    def energy(self, rises, **changes):
        measures = plain_deck.read_measures(MEASURES, enable_power.MEASURES, "made-up log")
        measures.update(changes)
        return enable_power.energy_fj(measures, 20e-9, 30e-9, 10e-15, rises)

    def test_fall_keeps_the_load(self):
        # 1.8 V x (1.40001 fC - 2 nA x 1 ns - 5 nA x 9 ns)
        value = self.energy(False)
        print(f"  fall {value:.6f} fJ")
        self.assertAlmostEqual(value, 1.8 * (1.40001 - 0.002 - 0.045), places=9)

    def test_rise_takes_the_load_share(self):
        # less 10 fF x (1.8 V)^2
        value = self.energy(True)
        print(f"  rise {value:.6f} fJ")
        self.assertAlmostEqual(value, 1.8 * (1.40001 - 0.002 - 0.045) - 32.4, places=9)

    def test_leakage_splits_at_the_output_crossing(self):
        later = self.energy(False, output_cross=25e-9)
        self.assertAlmostEqual(later, 1.8 * (1.40001 - 0.010 - 0.025), places=9)

    def test_crossing_outside_the_window_fails(self):
        for crossing in (19e-9, 31e-9):
            with self.assertRaises(plain_deck.CheckError):
                self.energy(False, output_cross=crossing)

    def test_unsettled_share(self):
        self.assertAlmostEqual(enable_power.unsettled_fj(77e-15, 36e-6), 0.0049896, places=6)


class Window(unittest.TestCase):
    """10 fF outside: 0.005 fJ left in the load is 0.2778 mV from the rail"""

    def verdict(self, rises, **levels):
        measures = {"enabled": 1.8 if rises else 0.0, "held": 0.0 if rises else 1.8, "final": 1.8 if rises else 0.0}
        measures.update(levels)
        return enable_power.window_verdict(measures, 10e-15, rises)

    def test_settled_runs_pass(self):
        self.assertIsNone(self.verdict(True))
        self.assertIsNone(self.verdict(False))

    def test_history_within_one_percent(self):
        self.assertIsNone(self.verdict(True, enabled=1.7821))
        self.assertIn("before the disabling edge", self.verdict(True, enabled=1.7819))
        self.assertIsNone(self.verdict(False, enabled=0.0179))
        self.assertIn("before the disabling edge", self.verdict(False, enabled=0.0181))

    def test_pull_that_does_not_hold_fails(self):
        self.assertIsNone(self.verdict(True, held=0.27e-3))
        self.assertIsNone(self.verdict(False, held=1.8 - 0.27e-3))
        with self.assertRaisesRegex(plain_deck.CheckError, "the pull leaves"):
            self.verdict(True, held=0.29e-3)
        with self.assertRaisesRegex(plain_deck.CheckError, "the pull leaves"):
            self.verdict(False, held=1.8 - 0.29e-3)

    def test_rising_output_holds_the_load_charge(self):
        self.assertIsNone(self.verdict(True, final=1.8 - 0.27e-3))
        self.assertIn("end of the window", self.verdict(True, final=1.8 - 0.29e-3))

    def test_falling_output_within_one_percent(self):
        self.assertIsNone(self.verdict(False, final=0.0179))
        self.assertIn("end of the window", self.verdict(False, final=0.0181))


class Logs(unittest.TestCase):
    def test_reads_every_measure(self):
        measures = plain_deck.read_measures(MEASURES, enable_power.MEASURES, "made-up log")
        self.assertEqual(sorted(measures), sorted(enable_power.MEASURES))

    def test_missing_measure_fails(self):
        text = "\n".join(line for line in MEASURES.splitlines() if not line.startswith("final"))
        with self.assertRaisesRegex(plain_deck.CheckError, "final is missing"):
            plain_deck.read_measures(text, enable_power.MEASURES, "made-up log")

    def test_failed_measure_fails(self):
        text = MEASURES.replace("output_cross        =  2.100000e-08", "output_cross        =  failed")
        with self.assertRaisesRegex(plain_deck.CheckError, "output_cross failed"):
            plain_deck.read_measures(text, enable_power.MEASURES, "made-up log")

    def test_garbled_value_fails(self):
        text = MEASURES.replace("-1.400000e-15", "-1.4O0000e-15")
        with self.assertRaisesRegex(plain_deck.CheckError, "cannot parse"):
            plain_deck.read_measures(text, enable_power.MEASURES, "made-up log")


class Entries(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def cell(self, **changes):
        path = self.path / "nokit.lib"
        path.write_text(library_text(**changes))
        library = plain_deck.Library(path)
        return plain_deck.Cell(library, library.cells["einv_nokit"])

    def test_parses(self):
        self.assertEqual(enable_power.parse_entry("rise_power:0.01:0.01486664"), ("rise_power", 0.01, 0.01486664))
        self.assertEqual(enable_power.parse_entry("fall_power:2.3e-2:.0774"), ("fall_power", 0.023, 0.0774))

    def test_garbled_entries_fail(self):
        for text in ("rise_power:0.01", "rise:0.01:0.002", "rise_power:0:0.002", "rise_power:0.01:0",
                     "rise_power:-0.01:0.002", "rise_power:0.0l:0.002", "cell_rise:0.01:0.002"):
            with self.assertRaises(plain_deck.CheckError, msg=text):
                enable_power.parse_entry(text)

    def test_plan_reads_the_entry_and_its_state(self):
        rise, fall = enable_power.plan(self.cell(), "Z", "EN", [("rise_power", 0.1, 0.002), ("fall_power", 0.01, 0.02)])
        print(f"  {rise.label}: {rise.table_fj:.4f} fJ, {rise.external_pf * 1000:.4f} fF outside; "
              f"{fall.label}: {fall.table_fj:.4f} fJ")
        self.assertAlmostEqual(rise.table_fj, 3.0)
        self.assertAlmostEqual(rise.external_pf, 0.0015)
        self.assertAlmostEqual(fall.table_fj, -0.2)
        self.assertEqual([run.vector for run in rise.runs], [{"A": 0, "EN": 0}])
        self.assertEqual([run.vector for run in fall.runs], [{"A": 1, "EN": 0}])

    def test_entry_just_past_a_grid_point_fails(self):
        for entry in (("rise_power", 0.09989, 0.002), ("rise_power", 0.10011, 0.002), ("fall_power", 0.01, 0.019979),
                      ("fall_power", 0.01, 0.020021)):
            with self.assertRaisesRegex(plain_deck.CheckError, "has no entry"):
                enable_power.plan(self.cell(), "Z", "EN", [entry])

    def test_entry_within_a_thousandth_of_a_grid_point(self):
        entry = enable_power.plan(self.cell(), "Z", "EN", [("fall_power", 0.010009, 0.019981)])[0]
        self.assertEqual((entry.row, entry.column), (1, 2))

    def test_load_at_the_pin_capacitance_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "not above"):
            enable_power.plan(self.cell(first_load="0.0005"), "Z", "EN", [("rise_power", 0.01, 0.0005)])

    def test_unknown_template_order_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "variables"):
            enable_power.plan(self.cell(variable_1="input_net_transition"), "Z", "EN", [("rise_power", 0.01, 0.002)])

    def test_related_pin_without_group_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "0 internal_power groups"):
            enable_power.plan(self.cell(), "Z", "A", [("rise_power", 0.01, 0.002)])

    def test_slowest_state_gives_the_energy_in_both_orders(self):
        for order in ((0, 1), (1, 0)):
            entry = enable_power.plan(self.cell(), "Z", "EN", [("rise_power", 0.01, 0.002)])[0]
            runs = [enable_power.Run(entry, {"A": 0, "EN": 0}, "rise"),
                    enable_power.Run(entry, {"A": 0, "EN": 1}, "rise")]
            runs[0].delay_ns, runs[0].energy_fj = 0.05, 2.0
            runs[1].delay_ns, runs[1].energy_fj = 0.04, 9.0
            entry.runs = [runs[index] for index in order]
            miss, ratio = enable_power.report(entry)
            self.assertFalse(miss)
            self.assertEqual(ratio, 0.0)


class Refusals(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        self.path.joinpath("nokit.lib").write_text(library_text())

    def tearDown(self):
        self.folder.cleanup()

    def refused(self, words, *arguments):
        result = run_script("--netlist", ROOT / "cells" / "{cell}.spice", "--pin", "Z", "--related", "EN",
                            "--out", self.path / "out", *arguments)
        print(f"  exit {result.returncode}: {result.stderr.strip()}")
        self.assertEqual(result.returncode, 2)
        self.assertIn(words, result.stderr)

    def test_missing_liberty_file(self):
        self.refused("cannot read Liberty file", "--lib", self.path / "absent.lib", "--cell", "einv_nokit",
                     "--entry", "rise_power:0.01:0.002")

    def test_missing_cell(self):
        self.refused("holds no cell einv_own", "--lib", self.path / "nokit.lib", "--cell", "einv_own",
                     "--entry", "rise_power:0.01:0.002")

    def test_missing_template(self):
        self.refused("missing deck template", "--lib", self.path / "nokit.lib", "--cell", "einv_nokit",
                     "--entry", "rise_power:0.01:0.002", "--template", self.path / "absent.sp")

    def test_garbled_entry(self):
        self.refused("is not rise_power:SLEW:INDEX_2", "--lib", self.path / "nokit.lib", "--cell", "einv_nokit",
                     "--entry", "rise_power:0.01")

    def test_netlist_without_the_cell(self):
        self.refused("holds no .subckt einv_nokit", "--lib", self.path / "nokit.lib", "--cell", "einv_nokit",
                     "--entry", "rise_power:0.01:0.002", "--netlist", ROOT / "cells" / "einv_own.spice")


class EinvOwn(unittest.TestCase):
    """einv_own EN to Z: rise_power at slew 0.01 ns and index_2 0.01486664 pF (row 1, column 16 at a5a0c5f),
    where the row reads 2.104, 2.033, 2.200 fJ, and fall_power at slew 0.0230506 ns and 0.07742624 pF (row 2,
    column 20), the one positive entry of its row, against tests/decks/enable_power.sp"""

    ENTRIES = ("rise_power:0.01:0.01486664", "fall_power:0.0230506:0.07742624")

    def compare(self, library):
        with tempfile.TemporaryDirectory() as folder:
            arguments = [item for entry in self.ENTRIES for item in ("--entry", entry)]
            result = run_script("--lib", library, "--netlist", ROOT / "cells" / "{cell}.spice", "--cell", "einv_own",
                                "--pin", "Z", "--related", "EN", "--out", folder, *arguments)
        print(result.stdout + result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("einv_own Z EN ")]
        self.assertEqual(len(lines), len(self.ENTRIES), result.stdout + result.stderr)
        return result.returncode, [line.split()[-1] for line in lines]

    def test_table_of_a5a0c5f_misses_both(self):
        self.assertEqual(self.compare(ROOT / "tests" / "cases" / "einv_own_a5a0c5f.lib"), (1, ["MISS", "MISS"]))

    def test_committed_table_holds(self):
        self.assertEqual(self.compare(ROOT / "lib" / "tt" / "einv_own.lib"), (0, ["pass", "pass"]))


if __name__ == "__main__":
    unittest.main(verbosity=2)
