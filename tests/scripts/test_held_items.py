#!/usr/bin/env python3
# Held-item check: texts, names, record, bound and interpolation
import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "held_items.py"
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

    def test_garbled_name_fails(self):
        with self.assertRaises(plain_deck.CheckError):
            held_items.parse_name("einv_own/tt/delay/EN/rise")


class Pending(unittest.TestCase):
    def test_only_tool_rows_of_arcs(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pending"
            path.write_text(PENDING)
            self.assertEqual(held_items.held_rows(path, "nesa"), ["einv_own/tt/delay/EN-Z~pos/rise"])

    def test_held_item_missing_from_report_fails(self):
        with self.assertRaisesRegex(plain_deck.CheckError, "missing"):
            held_items.match_items(["einv_own/tt/delay/EN-Z~pos/rise"], ["einv_own/tt/delay/A-Z/fall"], {}, "report")


class Record(unittest.TestCase):
    ITEMS = {
        "einv_own/tt/delay/EN-Z~pos/fall": dict(held_items.parse_text(ENABLE_TEXT), signoff_ps=72.10),
        "bridge_nokit/tt/delay/A-Y/fall": dict(held_items.parse_text(RANGE_TEXT), signoff_ps=664.21),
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
        differences = held_items.record_differences(read, moved)
        print("  " + "\n  ".join(differences))
        self.assertEqual(len(differences), 3)

    def test_stale_record_fails_the_script(self):
        # a record that lists an item no pending row holds any more
        record = self.path / "held.csv"
        held_items.write_record(record, self.ITEMS, "python3 scripts/held_items.py ...", "report.json")
        pending = self.path / "pending"
        pending.write_text("own:cell:einv_own  not built yet\n")
        report = self.path / "report.json"
        report.write_text(json.dumps({"checks": {"arcs": {"items": []}}}))
        result = run_script("--report", report, "--pending", pending, "--check-record", record,
                            "--out", self.path / "out")
        print("  " + result.stdout.strip().replace("\n", "\n  "))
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
