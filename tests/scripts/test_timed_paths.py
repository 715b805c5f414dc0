#!/usr/bin/env python3
# Timed path check test
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "timed_paths.py"
LIB = ROOT / "lib" / "tt"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# nesa's binary comes first on the command line under ctest
NESA = pathlib.Path(sys.argv.pop(1)) if len(sys.argv) > 1 and not sys.argv[1].startswith("-") \
    else ROOT / "build" / "nesa"
sys.path.insert(0, str(SCRIPT.parent))
sys.dont_write_bytecode = True
import flat_netlist  # noqa: E402
import plain_deck  # noqa: E402
import timed_paths  # noqa: E402

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
NOR = "sky130_fd_sc_hd__nor2_1"

# report_checks -fields {input_pins slew cap} as OpenSTA 3.1 prints it, with made-up figures
REPORT = """\
== path two_cells: b1 to y rise
Startpoint: b1 (input port)
Endpoint: y (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.002056    0.053133    0.000000    0.000000 ^ b1 (in)
               0.053133    0.000000    0.000000 ^ first/B1 (oai21_b)
   0.002056    0.030000    0.040000    0.040000 v first/Y (oai21_b)
               0.030000    0.000000    0.040000 v second/A (sky130_fd_sc_hd__inv_1)
   0.000500    0.020000    0.030000    0.070000 ^ second/Y (sky130_fd_sc_hd__inv_1)
               0.020000    0.000000    0.070000 ^ y (out)
                                       0.070000   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)


== end
"""

# a kit SPICE file with one cell, for the netlist writer
KIT = """\
* two kit cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def library(*cells):
    """The committed per-cell Liberty files of the cells, read as one library."""
    merged = plain_deck.Library(LIB / f"{cells[0]}.lib")
    for cell in cells[1:]:
        merged.cells.update(plain_deck.Library(LIB / f"{cell}.lib").cells)
    return merged


def result(error, name="path"):
    return {"name": name, "edge": "rise", "error": error}


def timed_path(design_file, start, end, stages):
    path = timed_paths.Path(str(design_file), start, end)
    path.stages = stages
    return path


class Bound(unittest.TestCase):
    def test_just_past(self):
        for sta_ns in (0.11001, 0.08999):
            error = timed_paths.path_error(sta_ns, 0.1)
            self.assertEqual(len(timed_paths.beyond_bound([result(error)])), 1, f"error {100 * error:+.3f} %")

    def test_just_inside(self):
        for sta_ns in (0.10999, 0.09001):
            error = timed_paths.path_error(sta_ns, 0.1)
            self.assertEqual(timed_paths.beyond_bound([result(error)]), [], f"error {100 * error:+.3f} %")

    def test_worst_both_orders(self):
        smaller, larger = result(0.05, "smaller"), result(-0.08, "larger")
        self.assertEqual(timed_paths.worst([smaller, larger])["name"], "larger")
        self.assertEqual(timed_paths.worst([larger, smaller])["name"], "larger")
        smaller, larger = result(-0.03, "smaller"), result(0.04, "larger")
        self.assertEqual(timed_paths.worst([smaller, larger])["name"], "larger")
        self.assertEqual(timed_paths.worst([larger, smaller])["name"], "larger")

    def test_median(self):
        self.assertAlmostEqual(timed_paths.median([result(0.01), result(-0.05), result(0.02)]), 0.02)

    def test_nothing_timed(self):
        with self.assertRaises(timed_paths.RunError):
            timed_paths.worst([])

    def test_zero_delay(self):
        with self.assertRaises(timed_paths.RunError):
            timed_paths.path_error(0.1, 0.0)


class StaReport(unittest.TestCase):
    def test_path(self):
        found = timed_paths.sections(REPORT, "sta.log")
        report = timed_paths.report_of(found, ("two_cells: b1 to y", "rise"), "test")
        self.assertEqual((report["start_edge"], report["end_edge"], report["arrival"]), ("rise", "rise", 0.07))
        self.assertEqual(timed_paths.stages_of(report, "test"),
                         [("first", "B1", "Y", "oai21_b"), ("second", "A", "Y", INV)])
        self.assertEqual([row["time"] for row in report["rows"][2:-1:2]], [0.04, 0.07])

    def test_missing_section(self):
        found = timed_paths.sections(REPORT, "sta.log")
        with self.assertRaisesRegex(timed_paths.RunError, "no report section"):
            timed_paths.report_of(found, ("two_cells: b1 to y", "fall"), "two_cells fall")

    def test_section_not_closed(self):
        with self.assertRaisesRegex(timed_paths.RunError, "not closed"):
            timed_paths.sections(REPORT.replace("== end\n", ""), "sta.log")

    def test_garbled_row(self):
        garbled = REPORT.replace("0.040000 v first/Y", "0.04x000 v first/Y")
        found = timed_paths.sections(garbled, "sta.log")
        with self.assertRaisesRegex(timed_paths.RunError, "unparsed report line"):
            timed_paths.report_of(found, ("two_cells: b1 to y", "rise"), "test")

    def test_garbled_arrival(self):
        garbled = REPORT.replace("0.070000   data arrival time", "0.07-0000   data arrival time")
        found = timed_paths.sections(garbled, "sta.log")
        with self.assertRaisesRegex(timed_paths.RunError, "unreadable"):
            timed_paths.report_of(found, ("two_cells: b1 to y", "rise"), "test")

    def test_no_path(self):
        found = {("a: b to c", "rise"): "No paths found."}
        with self.assertRaisesRegex(timed_paths.Miss, "finds no path"):
            timed_paths.report_of(found, ("a: b to c", "rise"), "a: b to c")


class Sdf(unittest.TestCase):
    def report(self, delay):
        text = REPORT.replace("0.040000    0.040000 v first/Y", f"{delay:.6f}    0.040000 v first/Y")
        return timed_paths.report_of(timed_paths.sections(text, "sta.log"), ("two_cells: b1 to y", "rise"), "test")

    def test_same(self):
        self.assertEqual(timed_paths.compare_sdf(self.report(0.04), self.report(0.04), "test"), [])

    def test_last_digit(self):
        self.assertEqual(timed_paths.compare_sdf(self.report(0.04), self.report(0.040001), "test"), [])

    def test_past_last_digit(self):
        changes = timed_paths.compare_sdf(self.report(0.04), self.report(0.040002), "test")
        self.assertEqual(len(changes), 1)
        self.assertIn("first/Y", changes[0])


class PathList(unittest.TestCase):
    def write(self, folder, text):
        path = pathlib.Path(folder) / "paths.csv"
        path.write_text(text)
        return path

    def test_list(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = timed_paths.read_path_list(self.write(folder, "# paths\ndesign,start,end\nmapped,b[0],zero\n"))
        self.assertEqual([(path.design, path.start, path.end) for path in paths], [("mapped", "b[0]", "zero")])

    def test_missing(self):
        with self.assertRaises(timed_paths.RunError):
            timed_paths.read_path_list(pathlib.Path("/nonexistent/paths.csv"))

    def test_no_header(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(timed_paths.RunError, "first line"):
                timed_paths.read_path_list(self.write(folder, "mapped,b[0],zero\n"))

    def test_short_row(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(timed_paths.RunError, "line 3"):
                timed_paths.read_path_list(self.write(folder, "design,start,end\nmapped,b[0],zero\nmapped,b[0]\n"))


class Sensitise(unittest.TestCase):
    def test_two_cells(self):
        design = flat_netlist.read_verilog(CASES / "two_cells.v")
        logic = timed_paths.Logic(design, library("oai21_b", INV))
        path = timed_path("two_cells.v", "b1", "y", [("first", "B1", "Y", "oai21_b"), ("second", "A", "Y", INV)])
        timed_paths.sensitise(path, logic)
        print(f"test: two_cells b1 to y under {path.vector}", flush=True)
        self.assertTrue(path.vector["a1"] or path.vector["a2"])
        self.assertEqual(path.moving_sides, [])
        self.assertEqual(path.notes, {"rise": [], "fall": []})

    def test_unsensitised_path_named(self):
        design = flat_netlist.read_verilog(CASES / "unsensitised.v")
        logic = timed_paths.Logic(design, library(INV, NAND))
        path = timed_path("unsensitised.v", "a", "y", [("gate", "A", "Y", NAND)])
        path.module = "unsensitised"
        with self.assertRaisesRegex(timed_paths.Miss, "unsensitised: a to y"):
            timed_paths.sensitise(path, logic)

    def test_reconvergent_side_input(self):
        design = flat_netlist.read_verilog(CASES / "reconvergent.v")
        logic = timed_paths.Logic(design, library(INV, NAND, NOR))
        path = timed_path("reconvergent.v", "a", "y", [("invert", "A", "Y", INV), ("gate", "A", "Y", NOR)])
        timed_paths.sensitise(path, logic)
        self.assertEqual(path.vector, {"c": 1})
        self.assertEqual(path.moving_sides, ["gate/B"])
        self.assertEqual(path.notes, {"rise": [], "fall": ["gate/B"]})


class FlatNetlist(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.scratch.name)
        (self.folder / "kit.spice").write_text(KIT)
        self.source = flat_netlist.CellSource(ROOT / "cells", self.folder / "kit.spice")

    def tearDown(self):
        self.scratch.cleanup()

    def verilog(self, text):
        path = self.folder / "design.v"
        path.write_text(text)
        return flat_netlist.read_verilog(path)

    def test_port_order_from_subckt(self):
        design = flat_netlist.read_verilog(CASES / "two_cells.v")
        ports, _ = flat_netlist.write_spice(design, self.source, self.folder / "two_cells.spice")
        text = (self.folder / "two_cells.spice").read_text()
        self.assertIn("xfirst a1 a2 b1 vgnd vnb vpb vpwr oai_y oai21_b\n", text)
        self.assertIn(f"xsecond oai_y vgnd vnb vpb vpwr y {INV}\n", text)
        self.assertIn(".subckt two_cells a1 a2 b1 y vgnd vnb vpb vpwr\n", text)
        self.assertEqual(ports, {"a1": "a1", "a2": "a2", "b1": "b1", "y": "y"})
        self.assertEqual(text.count(".subckt oai21_b "), 1)

    def test_missing_cell_named(self):
        design = self.verilog("module top (a, y);\n  input a;\n  output y;\n"
                              "  nand9_own stage (.A(a), .Y(y));\nendmodule\n")
        with self.assertRaisesRegex(flat_netlist.NetlistError, "instance stage: cell nand9_own"):
            flat_netlist.write_spice(design, self.source, self.folder / "top.spice")

    def test_unconnected_input(self):
        design = self.verilog(f"module top (a, y);\n  input a;\n  output y;\n  {INV} stage (.A(), .Y(y));\n"
                              "endmodule\n")
        with self.assertRaisesRegex(flat_netlist.NetlistError, "port A of"):
            flat_netlist.write_spice(design, self.source, self.folder / "top.spice")

    def test_bus_bits_and_assign(self):
        design = self.verilog(f"module top (a, y);\n  input [1:0] a;\n  output y;\n  wire n;\n"
                              f"  {INV} stage (.A(a[1]), .Y(n));\n  assign y = n;\nendmodule\n")
        self.assertEqual(design.ports, ["a[1]", "a[0]", "y"])
        ports, _ = flat_netlist.write_spice(design, self.source, self.folder / "top.spice")
        self.assertIn(f"xstage a_1 vgnd vnb vpb vpwr y {INV}\n", (self.folder / "top.spice").read_text())

    def test_positional_connection(self):
        with self.assertRaisesRegex(flat_netlist.NetlistError, "unparsed connections"):
            self.verilog(f"module top (a, y);\n  input a;\n  output y;\n  {INV} stage (a, y);\nendmodule\n")

    def test_bit_outside_bus(self):
        with self.assertRaisesRegex(flat_netlist.NetlistError, r"a\[2\] is outside"):
            self.verilog(f"module top (a, y);\n  input [1:0] a;\n  output y;\n  {INV} stage (.A(a[2]), .Y(y));\n"
                         "endmodule\n")


class TwoCells(unittest.TestCase):
    """ngspice on the flat netlist of oai21_b (A1, behind the series pull-up) into inv_1, against the two
    cells' tables summed by hand. A1's rise and fall differ by about a factor of 2, so a swapped edge shows."""

    SLEW = 0.0531329
    LOAD = 0.0005

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.scratch.name)
        cls.library = library("oai21_b", INV)
        design = flat_netlist.read_verilog(CASES / "two_cells.v")
        cls.path = timed_path("two_cells.v", "a1", "y", [("first", "A1", "Y", "oai21_b"), ("second", "A", "Y", INV)])
        cls.path.module = design.name
        timed_paths.sensitise(cls.path, timed_paths.Logic(design, cls.library))
        cls.path.sta = {"rise": 0.2, "fall": 0.2}
        source = flat_netlist.CellSource(ROOT / "cells", PDK_ROOT / timed_paths.KIT_SPICE)
        cls.simulated = timed_paths.simulate_design(design, [cls.path], cls.library, source, folder, cls.SLEW,
                                                    cls.LOAD, PDK_ROOT)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def table(self, cell, pin, related, kind, side):
        """A table of the timing group whose when holds for the side inputs, or the group without when."""
        groups = [group for group in self.library.cells[cell].child("pin", pin).children("timing")
                  if group.attributes.get("related_pin") == related]
        chosen = [group for group in groups if "when" in group.attributes
                  and plain_deck.evaluate(group.attributes["when"], side)]
        chosen = chosen or [group for group in groups if "when" not in group.attributes]
        self.assertEqual(len(chosen), 1, f"{cell} {related} to {pin} under {side}")
        return plain_deck.read_table(next(group for group in chosen[0].groups if group.kind == kind), self.library)

    def by_hand(self, edge, swap=False, load_factor=1.0):
        """Sum of the two cells' delays: the first loaded by the inverter's pin, the second by the output load."""
        first_edge = "fall" if edge == "rise" else "rise"
        if swap:
            first_edge = edge
        second_edge = "rise" if first_edge == "fall" else "fall"
        side = {"A2": self.path.vector["a2"], "B1": self.path.vector["b1"]}
        load = load_factor * float(self.library.cells[INV].child("pin", "A").attributes["capacitance"])
        first = self.table("oai21_b", "Y", "A1", f"cell_{first_edge}", side).at(self.SLEW, load)
        slew = self.table("oai21_b", "Y", "A1", f"{first_edge}_transition", side).at(self.SLEW, load)
        second = self.table(INV, "Y", "A", f"cell_{second_edge}", {}).at(slew, self.LOAD)
        return first + second

    def test_vector(self):
        self.assertEqual(self.path.vector, {"a2": 0, "b1": 1})

    def test_delay_against_tables(self):
        for edge in timed_paths.EDGES:
            ngspice, _ = self.simulated[(self.path, edge)]
            figures = {"tables": self.by_hand(edge), "the edges swapped": self.by_hand(edge, swap=True),
                       "the pin counted twice": self.by_hand(edge, load_factor=2.0)}
            errors = {name: timed_paths.path_error(value, ngspice) for name, value in figures.items()}
            print(f"test: two_cells a1 {edge}: ngspice {ngspice:.6f} ns, "
                  + ", ".join(f"{name} {figures[name]:.6f} ns ({100 * errors[name]:+.2f} %)" for name in figures),
                  flush=True)
            self.assertLessEqual(abs(errors["tables"]), timed_paths.BOUND)
            self.assertGreater(abs(errors["the edges swapped"]), timed_paths.BOUND)
            self.assertGreater(abs(errors["the pin counted twice"]), timed_paths.BOUND)

    def test_stage_arrivals(self):
        for edge in timed_paths.EDGES:
            ngspice, arrivals = self.simulated[(self.path, edge)]
            self.assertEqual(len(arrivals), 2)
            self.assertLess(arrivals[0], arrivals[1])
            self.assertAlmostEqual(arrivals[1], ngspice, delta=1e-4)


def merge(cells, folder, name):
    """A merged library of the committed per-cell files, written by nesa merge."""
    source = folder / f"{name}_cells"
    source.mkdir()
    for cell in cells:
        shutil.copy(LIB / f"{cell}.lib", source)
    target = folder / f"{name}.lib"
    subprocess.run([str(NESA), "merge", "--corner", "tt", "--in", str(source), "--out", str(target)], check=True,
                   stdout=subprocess.DEVNULL)
    return target


def run_check(folder, *arguments, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), *map(str, arguments)],
                            capture_output=True, text=True, env=environment)
    print(result.stdout, flush=True)
    return result


class Runs(unittest.TestCase):
    """Whole runs on a library that nesa merge writes from the committed oai21_b, inv_1 and nand2_1."""

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = pathlib.Path(cls.scratch.name)
        cls.library = merge(("oai21_b", INV, NAND), cls.folder, "nesa__tt")

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def path_list(self, name, text):
        path = self.folder / f"{name}.csv"
        path.write_text(f"design,start,end\n{text}\n")
        return path

    def test_two_cells_pass(self):
        paths = self.path_list("two_cells", "tests/cases/two_cells.v,b1,y")
        result = run_check(self.folder / "two_cells", "--liberty", self.library, "--paths", paths)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("two_cells: write_sdf -digits 6 and read_sdf leave every path delay", result.stdout)
        self.assertRegex(result.stdout, r"two_cells: b1 to y start rise: 2 cells, .*: ok")
        self.assertRegex(result.stdout, r"two_cells: b1 to y start fall: 2 cells, .*: ok")
        report = (self.folder / "two_cells" / "paths.rst").read_text()
        self.assertTrue(report.startswith(".. Generated by scripts/timed_paths.py; do not edit.\n.. Command: "))
        self.assertIn("   * - two_cells: b1 to y\n     - oai21_b inv_1\n     - rise\n", report)

    def test_unsensitised_path_fails(self):
        paths = self.path_list("unsensitised", "tests/cases/unsensitised.v,a,y")
        result = run_check(self.folder / "unsensitised", "--liberty", self.library, "--paths", paths)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("unsensitised: a to y: no vector of the other inputs moves every cell of the path",
                      result.stdout)
        self.assertIn("timed paths: FAIL", result.stdout)

    def test_cell_outside_library(self):
        paths = self.path_list("reconvergent", "tests/cases/reconvergent.v,a,y")
        result = run_check(self.folder / "reconvergent", "--liberty", self.library, "--paths", paths)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn(f"cell {NOR} is not in", result.stdout)

    def test_reconvergent_fall_takes_the_earliest_arrival(self):
        # On a's fall both NOR inputs rise within 3 ps of each other, and the parallel pull-downs make the
        # end about 13 % faster than either single-input arc: OpenSTA's earliest arrival is compared and the
        # check reports the miss.
        library = merge((INV, NAND, NOR), self.folder, "with_nor")
        paths = self.path_list("reconvergent_nor", "tests/cases/reconvergent.v,a,y")
        result = run_check(self.folder / "reconvergent_nor", "--liberty", library, "--paths", paths)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertRegex(result.stdout, r"reconvergent: a to y start rise: 2 cells, sta [0-9.]+ ns, ngspice "
                                        r"[0-9.]+ ns, error [-+0-9.]+ %: ok\n")
        self.assertRegex(result.stdout, r"reconvergent: a to y start fall: .*: MISS \(side inputs move gate/A on "
                                        r"their own, so OpenSTA's earliest arrival is compared; the path itself "
                                        r"arrives at [0-9.]+ ns\)")

        # the compared figure is the min path of the case run
        log = (self.folder / "reconvergent_nor" / "reconvergent" / "sta_case.log").read_text()
        section = log[log.index("== path reconvergent: a to y:earliest fall"):]
        arrival = re.search(r"([0-9.]+)\s+data arrival time", section).group(1)
        self.assertIn(f"start fall: 2 cells, sta {float(arrival):.6f} ns", result.stdout)
        report = (self.folder / "reconvergent_nor" / "paths.rst").read_text()
        self.assertIn("the listed path is false for that edge", report)

    def test_tools_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_check(pathlib.Path(folder) / "out", environment=dict(os.environ, PATH=folder))
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("not on PATH", result.stdout)
        self.assertIn("NOT RUN", result.stdout)

    def test_missing_library(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = pathlib.Path(folder) / "nokit__tt.lib"
            result = run_check(pathlib.Path(folder) / "out", "--liberty", missing)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn(f"{missing}: no such file", result.stdout)

    def test_output_in_sources(self):
        result = run_check(ROOT / "sta" / "out", "--liberty", self.library)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("must be under build/", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
