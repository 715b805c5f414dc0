#!/usr/bin/env python3
# Held-item check: texts, names, record, bounds, rules below C_Z and interpolation
import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "held_items.py"
BELOW_CZ = ROOT / "tests" / "cases" / "held_below_cz.lib"
sys.path.insert(0, str(SCRIPT.parent))
import held_items  # noqa: E402
from plain_deck import CheckError  # noqa: E402
import plain_deck  # noqa: E402

ENABLE_TEXT = ("the table gives 56.26 ps at slew 650.7 ps (the library's driver waveform), load 2.426 fF, "
               "Z starting at 1.8 V; ngspice 71.82 ps (-21.7%, allowed 3.59 ps) from A=1 TE=0")
RANGE_TEXT = ("the table gives 664.3 ps at slew 650.7 ps (a straight ramp), load 54.94 fF; "
              "ngspice 507.4 to 664.2 ps")
BETWEEN_TEXT = ("the table gives 83.03 ps at slew 38.09 ps (the library's driver waveform), load 12.2 fF; "
                "ngspice 89.15 ps (-6.9%, allowed 4.46 ps) from A=0 TE=1; if the entries around it are right, "
                "the index needs more points")

ENERGY_TEXT = ("rise_power plus fall_power from A, when 1, is 10.22 fJ at slew 10 ps, load 5.18 fF; in ngspice "
               "the supplies give 15.11 fJ beyond leakage and the load's CV2")

PENDING = """# rows of a made-up run
nesa:arcs:einv_own/tt/delay/EN-Z~pos/rise  tool: signoff places index_2 outside, so C_Z counts twice
nesa:arcs:einv_own/tt/slew/EN-Z~pos/rise   the table is being rebuilt
nesa:liberty:einv_own/tt/present           tool: not an arcs row
other:arcs:einv_own/tt/delay/A-Z/fall      tool: another configuration
own:cell:einv_own                          not built yet
"""


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


class Texts(unittest.TestCase):
    def test_enable_with_state(self):
        fields = held_items.parse_text(ENABLE_TEXT)
        print(f"  {fields}")
        self.assertEqual((fields["slew_ps"], fields["load_ff"], fields["waveform"]), ("650.7", "2.426", "library"))
        self.assertEqual((fields["start_v"], fields["state"], fields["ngspice_ps"]), ("1.8", "A=1 TE=0", "71.82"))
        self.assertEqual(fields["table_ps"], 56.26)
        self.assertEqual(held_items.parse_state(fields["state"]), {"A": 1, "TE": 0})

    def test_range_takes_the_largest(self):
        fields = held_items.parse_text(RANGE_TEXT)
        print(f"  {fields}")
        self.assertEqual((fields["slew_ps"], fields["load_ff"], fields["waveform"]), ("650.7", "54.94", "ramp"))
        self.assertEqual((fields["start_v"], fields["state"], fields["ngspice_ps"]), ("", "", "664.2"))

    def test_between_with_advice(self):
        fields = held_items.parse_text(BETWEEN_TEXT)
        print(f"  {fields}")
        self.assertEqual((fields["slew_ps"], fields["load_ff"], fields["state"], fields["ngspice_ps"]),
                         ("38.09", "12.2", "A=0 TE=1", "89.15"))

    def test_garbled_text_fails(self):
        for text in (ENABLE_TEXT.replace("load 2.426 fF", "load 2.426fF"),
                     RANGE_TEXT.replace("(a straight ramp)", "(a smooth ramp)"),
                     "the table gives 56.26 ps"):
            with self.assertRaisesRegex(plain_deck.CheckError, "cannot parse the item text"):
                held_items.parse_text(text)

    def test_energy(self):
        fields = held_items.parse_energy_text(ENERGY_TEXT)
        print(f"  {fields}")
        self.assertEqual((fields["related"], fields["when"], fields["slew_ps"], fields["load_ff"]),
                         ("A", "1", "10", "5.18"))
        self.assertEqual(fields["ngspice_fj"], "15.11")
        self.assertEqual((fields["table_fj"], fields["waveform"], fields["ngspice_ps"]), (10.22, "ramp", ""))

    def test_garbled_energy_text_fails(self):
        for text in (ENERGY_TEXT.replace("15.11 fJ", "15.11 pJ"),
                     ENERGY_TEXT.replace("from A, ", "from A "),
                     "rise_power plus fall_power from A, when 1, is 10.22 fJ"):
            with self.assertRaisesRegex(plain_deck.CheckError, "cannot parse the energy item text"):
                held_items.parse_energy_text(text)


class Names(unittest.TestCase):
    def test_when_and_sense(self):
        fields = held_items.parse_name("einv_own/tt/delay/EN-Z@!A~pos/rise/between")
        self.assertEqual(fields, {"cell": "einv_own", "corner": "tt", "kind": "delay", "related": "EN",
                                  "output": "Z", "when": "!A", "sense": "pos", "edge": "rise", "between": True})

    def test_plain_name(self):
        fields = held_items.parse_name("sky130_fd_sc_hd__einvp_1/tt/slew/A-Z/fall")
        self.assertEqual((fields["cell"], fields["kind"], fields["related"], fields["when"], fields["sense"],
                          fields["edge"], fields["between"]),
                         ("sky130_fd_sc_hd__einvp_1", "slew", "A", None, None, "fall", False))

    def test_energy_name(self):
        self.assertEqual(held_items.parse_name("sky130_fd_sc_hd__einvn_4/tt/energy/Z"),
                         {"cell": "sky130_fd_sc_hd__einvn_4", "corner": "tt", "kind": "energy", "pin": "Z"})

    def test_garbled_name_fails(self):
        for name in ("einv_own/tt/delay/EN/rise", "einv_own/tt/energy/Z/rise", "einv_own/tt/power/Z"):
            with self.assertRaises(plain_deck.CheckError):
                held_items.parse_name(name)


class Pending(unittest.TestCase):
    def test_only_tool_rows_of_arcs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pending"
            path.write_text(PENDING)
            self.assertEqual(held_items.held_rows(path, "nesa"), ["einv_own/tt/delay/EN-Z~pos/rise"])

    def test_held_item_missing_from_report_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "missing"):
            held_items.match_items(["einv_own/tt/delay/EN-Z~pos/rise"], ["einv_own/tt/delay/A-Z/fall"], {}, "report")


class Cells(unittest.TestCase):
    ITEMS = {"einv_own/tt/delay/EN-Z~pos/fall": {}, "sky130_fd_sc_hd__einvn_4/tt/energy/Z": {},
             "sky130_fd_sc_hd__einvn_4/tt/slew/A-Z/rise": {}}

    def test_named_cells_only(self):
        print("held_items: --cell keeps the items of the cells named")
        self.assertEqual(list(held_items.only_cells(self.ITEMS, ["einv_own"], "report")),
                         ["einv_own/tt/delay/EN-Z~pos/fall"])
        self.assertEqual(len(held_items.only_cells(self.ITEMS, ["sky130_fd_sc_hd__einvn_4", "einv_own"], "report")), 3)

    def test_cell_without_items_fails(self):
        print("held_items: a named cell with no held item fails")
        with self.assertRaisesRegex(held_items.CheckError, "no held item of oai21_a"):
            held_items.only_cells(self.ITEMS, ["einv_own", "oai21_a"], "report")


class Record(unittest.TestCase):
    ITEMS = {
        "einv_own/tt/delay/EN-Z~pos/fall": dict(held_items.parse_text(ENABLE_TEXT), signoff_ps=72.10),
        "bridge_nokit/tt/delay/A-Y/fall": dict(held_items.parse_text(RANGE_TEXT), signoff_ps=664.21),
        "einv_own/tt/energy/Z": dict(held_items.parse_energy_text(ENERGY_TEXT), signoff_fj=15.11),
    }

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        record = self.path / "held.csv"
        held_items.write_record(record, self.ITEMS, "python3 scripts/held_items.py ...", "report.json")
        self.assertTrue(record.read_text().startswith("# Generated by scripts/held_items.py"))
        read = held_items.read_record(record)
        self.assertEqual(sorted(read), sorted(self.ITEMS))
        for name, fields in self.ITEMS.items():
            for field in held_items.RECORD_FIELDS[1:]:
                self.assertEqual(read[name][field], fields[field])
        self.assertEqual(held_items.record_differences(read, self.ITEMS), [])

    def test_stale_record_fails(self):
        record = self.path / "held.csv"
        held_items.write_record(record, self.ITEMS, "python3 scripts/held_items.py ...", "report.json")
        read = held_items.read_record(record)
        moved = {name: dict(fields) for name, fields in self.ITEMS.items()}
        moved["einv_own/tt/delay/EN-Z~pos/fall"]["slew_ps"] = "87.8"
        moved["bridge_nokit/tt/delay/A-Y/fall"]["ngspice_ps"] = "664.3"
        moved["einv_own/tt/delay/EN-Z~pos/rise"] = dict(held_items.parse_text(ENABLE_TEXT))
        moved["einv_own/tt/energy/Z"]["ngspice_fj"] = "15.12"
        differences = held_items.record_differences(read, moved)
        print("  " + "\n  ".join(differences))
        self.assertEqual(len(differences), 4)

    def test_energy_row_without_related_pin_fails(self):
        record = self.path / "held.csv"
        held_items.write_record(record, self.ITEMS, "python3 scripts/held_items.py ...", "report.json")
        record.write_text(record.read_text().replace(",,A,1,,15.11", ",,,1,,15.11"))
        with self.assertRaisesRegex(CheckError, "unreadable figures for einv_own/tt/energy/Z"):
            held_items.read_record(record)

    def test_energy_item_from_report(self):
        report = self.path / "report.json"
        report.write_text(json.dumps({"checks": {"arcs": {"items": [
            {"name": "einv_own/tt/energy/Z", "status": "fail", "text": ENERGY_TEXT}]}}}))
        items = held_items.items_from_report(report, ["einv_own/tt/energy/*"])
        fields = items["einv_own/tt/energy/Z"]
        self.assertEqual((fields["signoff_fj"], fields["report_table_fj"]), (15.11, 10.22))

    def test_old_columns_are_stale(self):
        # a record in the columns before energy items came in must be rewritten, not read
        record = self.path / "held.csv"
        record.write_text("item,slew_ps,load_ff,waveform,start_v,state,ngspice_ps\n"
                          "einv_own/tt/delay/A-Z/fall/between,558.6,2.43,ramp,,A=0 EN=1,105.7\n")
        with self.assertRaises(held_items.RecordColumns):
            held_items.read_record(record)
        result = self.run_without_held_items(record)
        self.assertEqual(result.returncode, 1)
        self.assertIn("columns", result.stdout)
        self.assertIn("rewrite the record with", result.stdout)

    def run_without_held_items(self, record):
        """The script on a report and a pending list that hold no held item, against the record."""
        pending = self.path / "pending"
        pending.write_text("own:cell:einv_own  not built yet\n")
        report = self.path / "report.json"
        report.write_text(json.dumps({"checks": {"arcs": {"items": []}}}))
        result = run_script("--report", report, "--pending", pending, "--check-record", record,
                            "--out", self.path / "out")
        print("  " + result.stdout.strip().replace("\n", "\n  "))
        return result

    def test_stale_record_fails_the_script(self):
        # a record that lists an item no pending row holds any more
        record = self.path / "held.csv"
        held_items.write_record(record, self.ITEMS, "python3 scripts/held_items.py ...", "report.json")
        result = self.run_without_held_items(record)
        self.assertEqual(result.returncode, 1)
        self.assertIn("rewrite the record with", result.stdout)

    def test_no_held_items_pass(self):
        pending = self.path / "pending"
        pending.write_text(PENDING.replace("tool:", "note:"))
        report = self.path / "report.json"
        report.write_text(json.dumps({"checks": {"arcs": {"items": []}}}))
        result = run_script("--report", report, "--pending", pending, "--check-record", self.path / "absent.csv",
                            "--out", self.path / "out")
        self.assertEqual(result.returncode, 0)
        self.assertIn("no held items", result.stdout)

    def test_missing_report_fails(self):
        pending = self.path / "pending"
        pending.write_text(PENDING)
        result = run_script("--report", self.path / "absent.json", "--pending", pending, "--out", self.path / "out")
        self.assertEqual(result.returncode, 2)
        self.assertIn("no report", result.stderr)


class Bound(unittest.TestCase):
    def test_just_past(self):
        # 5 % of 200 ps is 10 ps; 2 ps holds below 40 ps
        self.assertTrue(plain_deck.compare(0.2099, 0.2)[2])
        self.assertFalse(plain_deck.compare(0.2101, 0.2)[2])
        self.assertFalse(plain_deck.compare(0.1899, 0.2)[2])
        self.assertTrue(plain_deck.compare(0.0319, 0.030)[2])
        self.assertFalse(plain_deck.compare(0.0321, 0.030)[2])
        self.assertFalse(plain_deck.compare(0.0279, 0.030)[2])


class EnergyBound(unittest.TestCase):
    def test_just_past(self):
        # 0.5 % of 40 fJ moved is 0.2 fJ, either way
        self.assertTrue(held_items.compare_signoff_fj(15.199, 15.0, 40.0)[2])
        self.assertFalse(held_items.compare_signoff_fj(15.201, 15.0, 40.0)[2])
        self.assertTrue(held_items.compare_signoff_fj(14.801, 15.0, 40.0)[2])
        self.assertFalse(held_items.compare_signoff_fj(14.799, 15.0, 40.0)[2])

    def test_floor(self):
        # below 10 fJ moved the 0.05 fJ floor holds
        self.assertTrue(held_items.compare_signoff_fj(1.049, 1.0, 4.0)[2])
        self.assertFalse(held_items.compare_signoff_fj(1.051, 1.0, 4.0)[2])
        self.assertFalse(held_items.compare_signoff_fj(0.949, 1.0, 4.0)[2])

    def test_windows_by_hand(self):
        # first window: output rises over 1 ns with 2 fF outside, 20 fC from VPWR and 0.5 fC from VPB, crossing
        # at 0.2 ns; second window: output falls, 1 fC back into VPWR. Steady currents 10 pA before the first
        # edge and 30 pA before the second; the output ends the first window at 1.79 V.
        measures = {"power_first": -20e-15, "well_first": -0.5e-15, "power_second": 1e-15, "well_second": 0.0,
                    "steady_power_first": -10e-12, "steady_well_first": 0.0, "steady_power_second": -30e-12,
                    "steady_well_second": 0.0, "cross_first": 0.2e-9, "cross_second": 1.5e-9, "end_first": 1.79}
        signoff, nesa, moved = held_items.window_energies(measures, (0.0, 1e-9, 2e-9), 2e-15, True)
        # leakage: 10 pA x 0.2 ns + 30 pA x 0.8 ns = 26e-21 C; 30 pA x 0.5 ns + 10 pA x 0.5 ns = 20e-21 C
        first = 1.8 * (20.5e-15 - 26e-21)
        second = 1.8 * (-1e-15 - 20e-21)
        self.assertAlmostEqual(signoff, (first + second - 2e-15 * 1.8 * 1.8) * 1e15, places=9)
        self.assertAlmostEqual(nesa, (first + second - 2e-15 * 1.8 * 1.79) * 1e15, places=9)
        self.assertAlmostEqual(moved, 1.8 * (20.5 + 1.0), places=9)

    def test_crossing_outside_the_window_fails(self):
        measures = {"power_first": -20e-15, "well_first": 0.0, "power_second": 1e-15, "well_second": 0.0,
                    "steady_power_first": 0.0, "steady_well_first": 0.0, "steady_power_second": 0.0,
                    "steady_well_second": 0.0, "cross_first": 1.2e-9, "cross_second": 1.5e-9, "end_first": 1.8}
        with self.assertRaisesRegex(CheckError, "outside the first window"):
            held_items.window_energies(measures, (0.0, 1e-9, 2e-9), 2e-15, True)


class BelowOwnCapacitance(unittest.TestCase):
    # einv_small: C_Z 5 fF, index_2 4, 5, 6 and 10 fF; einv_low_grid: index_2 2 to 5 fF
    DELAY = "the table gives 17.0 ps at slew 10 ps (a straight ramp), load {load} fF; ngspice 25.0 ps"
    ENERGY = ("rise_power plus fall_power from A, when 1, is 7.499 fJ at slew 10 ps, load {load} fF; in ngspice "
              "the supplies give 12.5 fJ beyond leakage and the load's CV2")

    @classmethod
    def setUpClass(cls):
        library = plain_deck.Library(BELOW_CZ)
        cls.cells = {name: plain_deck.Cell(library, group) for name, group in library.cells.items()}

    def plan(self, name, load):
        return held_items.plan_item(name, held_items.parse_text(self.DELAY.format(load=load)), self.cells, "tt")

    def plan_energy(self, name, load):
        fields = held_items.parse_energy_text(self.ENERGY.format(load=load))
        return held_items.plan_energy(name, fields, self.cells, "tt")

    def test_extrapolation_by_hand(self):
        # C_Z 5.848 fF at 100 ps, L1 5.9655 fF at 102.35 ps: 20 ps a fF, so 5.514 fF gives 100 - 0.334 x 20
        self.assertAlmostEqual(held_items.extrapolate(5.514, 5.848, 100.0, 5.9655, 102.35), 93.32, places=9)
        # falling values: 11.0 fJ at 11.7 fF and 14.0 fJ at 14.2 fF less 3 fJ, 1.2 fJ a fF, so 9.984 fF gives
        # 11.0 - 1.716 x 1.2
        self.assertAlmostEqual(held_items.extrapolate(9.984, 11.7, 11.0, 14.2, 14.0), 11.0 - 1.716 * 1.2, places=9)

    def test_just_below_takes_the_line(self):
        item = self.plan("einv_small/tt/delay/A-Z/fall", "4.999")
        print(f"  {item.rule} {item.placements}")
        self.assertEqual(item.rule, "line")
        self.assertEqual(sorted(item.placements), ["at_c_z", "at_l1", "index_2"])
        self.assertEqual(item.placements["at_c_z"], 0.0)
        self.assertAlmostEqual(item.placements["at_l1"], 1e-15, places=24)
        self.assertAlmostEqual(item.point["l1"], 6e-15, places=24)
        self.assertEqual(len(item.runs["at_c_z"]), 1)

    def test_at_c_z_takes_index_2_less_c_z(self):
        item = self.plan("einv_small/tt/delay/A-Z/fall", "5")
        print(f"  {item.rule} {item.placements}")
        self.assertEqual(item.rule, "own")
        self.assertEqual(sorted(item.placements), ["index_2", "own"])
        self.assertAlmostEqual(item.placements["own"], 0.0, places=24)

    def test_rule_at_the_edge(self):
        axis = [4e-15, 5e-15, 6e-15, 10e-15]
        self.assertEqual(held_items.own_rule(5e-15, 5e-15, axis, "case")[0], "own")
        self.assertEqual(held_items.own_rule(5e-15 * (1 - 1e-10), 5e-15, axis, "case")[0], "own")
        self.assertEqual(held_items.own_rule(4.9999e-15, 5e-15, axis, "case")[0], "line")
        # an entry written as C_Z is not above it
        self.assertEqual(held_items.own_rule(4e-15, 6e-15, axis, "case")[2], 10e-15)

    def test_no_index_2_above_c_z_fails(self):
        with self.assertRaisesRegex(CheckError, "no index_2 above"):
            self.plan("einv_low_grid/tt/delay/A-Z/fall", "4.5")
        with self.assertRaisesRegex(CheckError, "no index_2 above"):
            held_items.own_rule(4e-15, 5e-15, [2e-15, 4e-15, 5e-15], "case")

    def test_energy_below_c_z(self):
        item = self.plan_energy("einv_small/tt/energy/Z", "4.999")
        # rise 0.0100 + 0.999 x 0.0010 pJ and fall -0.0040 + 0.999 x 0.0005 pJ at the first slew
        self.assertAlmostEqual(item.point["table_fj"], 10.999 - 3.5005, places=9)
        self.assertEqual(item.rule, "line")
        self.assertEqual(item.runs["at_l1"].vector, {"A": 0, "TE_B": 0})
        self.assertTrue(held_items.table_agrees(7.499, *item.point["printed_fj"]))
        self.assertEqual(self.plan_energy("einv_small/tt/energy/Z", "5").rule, "own")

    def test_energy_of_an_input_fails(self):
        with self.assertRaisesRegex(CheckError, "input pins"):
            self.plan_energy("einv_small/tt/energy/A", "5")

    def test_energy_with_two_side_states_fails(self):
        with self.assertRaisesRegex(CheckError, "2 side states"):
            self.plan_energy("einv_spare/tt/energy/Z", "5")

    def test_energy_with_another_when_fails(self):
        fields = held_items.parse_energy_text(self.ENERGY.format(load="5").replace("when 1", "when TE_B"))
        with self.assertRaisesRegex(CheckError, "0 internal_power groups"):
            held_items.plan_energy("einv_small/tt/energy/Z", fields, self.cells, "tt")


class Interpolation(unittest.TestCase):
    INDEX_1 = [0.01, 0.1, 0.5]
    INDEX_2 = [0.001, 0.004, 0.02]
    VALUES = [[0.020, 0.030, 0.080],
              [0.040, 0.055, 0.120],
              [0.150, 0.170, 0.260]]

    def at(self, x, y):
        return plain_deck.interpolate(self.INDEX_1, self.INDEX_2, self.VALUES, x, y)

    def test_grid_points(self):
        for row, x in enumerate(self.INDEX_1):
            for column, y in enumerate(self.INDEX_2):
                self.assertAlmostEqual(self.at(x, y), self.VALUES[row][column], places=12)

    def test_first_intervals(self):
        # x at 0.25 of 0.01..0.1, y at 0.5 of 0.001..0.004:
        # row 0: 0.020 + 0.5 (0.030 - 0.020) = 0.025; row 1: 0.040 + 0.5 (0.055 - 0.040) = 0.0475
        # 0.025 + 0.25 (0.0475 - 0.025) = 0.030625
        self.assertAlmostEqual(self.at(0.0325, 0.0025), 0.030625, places=12)

    def test_last_intervals(self):
        # x at 0.75 of 0.1..0.5, y at 0.25 of 0.004..0.02; corners 0.055 0.120 0.170 0.260 all differ
        # row 1: 0.055 + 0.25 (0.120 - 0.055) = 0.07125; row 2: 0.170 + 0.25 (0.260 - 0.170) = 0.1925
        # 0.07125 + 0.75 (0.1925 - 0.07125) = 0.1621875
        self.assertAlmostEqual(self.at(0.4, 0.008), 0.1621875, places=12)

    def test_extrapolation(self):
        # past the last load along the last interval: y = 0.028 is 1.5 of 0.004..0.02
        # row 2 at x = 0.5: 0.170 + 1.5 (0.260 - 0.170) = 0.305
        self.assertAlmostEqual(self.at(0.5, 0.028), 0.305, places=12)
        # below the first slew: x = 0.0 is -1/9 of 0.01..0.1 at y = 0.001: 0.020 - (0.040 - 0.020) / 9
        self.assertAlmostEqual(self.at(0.0, 0.001), 0.020 - 0.020 / 9, places=12)


class Printed(unittest.TestCase):
    def test_four_digits(self):
        self.assertEqual([held_items.printed(value) for value in (72.10111, 664.2107, 1075.3, 39.3475, 2.0)],
                         ["72.1", "664.2", "1075", "39.35", "2"])

    def test_half_unit(self):
        self.assertEqual([held_items.half_unit(text) for text in ("792.3", "1.176", "1075", "-1.007")],
                         [0.05, 0.0005, 0.5, 0.0005])
        with self.assertRaises(CheckError):
            held_items.half_unit("nan")

    def test_range_over_the_points_that_print_alike(self):
        # ns and pF tables: slew 100.0 ps and load 4.000 fF print a box of 99.95..100.05 ps and
        # 3.9995..4.0005 fF around the grid point (0.1 ns, 0.004 pF), whose value is 0.055 ns
        table = plain_deck.Table(Interpolation.INDEX_1, Interpolation.INDEX_2, Interpolation.VALUES)
        low, high = held_items.printed_range(table, "100.0", "4.000", 1e-9, 1e-12)
        # slopes around the grid point: 0.025 ns over 0.09 ns of slew and 0.015 ns over 0.003 pF of load
        # toward the first row and column, 0.115 over 0.4 and 0.065 over 0.016 beyond it
        self.assertAlmostEqual(low * 1e-3, 0.055 - 0.00005 * 0.025 / 0.09 - 0.0000005 * 0.015 / 0.003, places=9)
        self.assertAlmostEqual(high * 1e-3, 0.055 + 0.00005 * 0.115 / 0.4 + 0.0000005 * 0.065 / 0.016, places=9)
        self.assertLess(low, 55.0)
        self.assertGreater(high, 55.0)

        # a figure just inside the range, or within 0.5 % of it, passes; one just past either end fails
        self.assertTrue(held_items.table_agrees(high, low, high))
        self.assertTrue(held_items.table_agrees(low, low, high))
        self.assertTrue(held_items.table_agrees(high * 1.0049, low, high))
        self.assertFalse(held_items.table_agrees(high * 1.0051, low, high))
        self.assertFalse(held_items.table_agrees(low * 0.9949, low, high))
        # the einv_own enable item of the sample: -1.007 ps reported, -1.017 ps at the printed point
        self.assertTrue(held_items.table_agrees(-1.007, -1.02, -1.0))
        self.assertFalse(held_items.table_agrees(-1.007, -1.02, -1.013))


if __name__ == "__main__":
    unittest.main(verbosity=2)
