#!/usr/bin/env python3
# Lone driver check test
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "scripts" / "lone_driver.py"
sys.path.insert(0, str(SCRIPT.parent))
sys.dont_write_bytecode = True
import lone_driver  # noqa: E402

# report_dcalc as OpenSTA prints it, with made-up delays and slews
DCALC = """\
Library: nesa__tt
Cell: einv_own
Arc sense: negative_unate
Arc type: combinational
A ^ -> Z v
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.122475
|       total_output_net_capacitance = 0.002100
|        0.002100     0.002800
v      --------------------
0.122474 | 0.048000     0.055000
0.282311 | 0.061000     0.070000
Table value = 0.048000
PVT scale factor = 1.000000
Delay = 0.048000

------- input_net_transition = 0.122475
|       total_output_net_capacitance = 0.002100
|        0.002100     0.002800
v      --------------------
0.122474 | 0.030000     0.036000
0.282311 | 0.042000     0.050000
Table value = 0.030000
PVT scale factor = 1.000000
Slew = 0.030000
Driver waveform slew = 0.030000

.............................................

A v -> Z ^
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.122475
|       total_output_net_capacitance = 0.002100
|        0.002100     0.002800
v      --------------------
0.122474 | 0.104000     0.117000
0.282311 | 0.130000     0.146000
Table value = 0.104000
PVT scale factor = 1.000000
Delay = 0.104000

------- input_net_transition = 0.122475
|       total_output_net_capacitance = 0.002100
|        0.002100     0.002800
v      --------------------
0.122474 | 0.070000     0.081000
0.282311 | 0.090000     0.103000
Table value = 0.070000
PVT scale factor = 1.000000
Slew = 0.070000
Driver waveform slew = 0.070000

.............................................

"""

# .meas results as ngspice 45 prints them, with made-up values
MEAS = """\
  Measurements for Transient Analysis

rise_delay          =  1.038375e-10 targ=  3.639148e-09 trig=  3.535310e-09
fall_delay          =  4.843882e-11 targ=  6.016998e-09 trig=  5.968559e-09
low_before_rise     =  4.448700e-05
high_before_fall    =  1.799923e+00

ngspice-45 done
"""

NETLIST = """\
* three-state inverter with its ports on two lines
.subckt einv_test A EN VGND VNB
+ VPB VPWR Z
.ends
"""


def without_edge(report, header):
    """report with the arc block that starts at header cut out."""
    start = report.index(header)
    end = report.index("....", start)
    return report[:start] + report[end:]


class Bound(unittest.TestCase):
    def check_edge(self, sta_ns, ngspice_ns, expected):
        error, allowed, passed = lone_driver.compare(sta_ns, ngspice_ns)
        self.assertEqual(passed, expected, f"sta {sta_ns:.6f} ns, ngspice {ngspice_ns:.6f} ns, "
                                           f"error {error:+.6f} ns, allowed {allowed:.6f} ns")

    def test_percent_just_past(self):
        self.check_edge(0.100 * 1.0501, 0.100, False)
        self.check_edge(0.100 * 0.9499, 0.100, False)

    def test_percent_just_inside(self):
        self.check_edge(0.100 * 1.0499, 0.100, True)
        self.check_edge(0.100 * 0.9501, 0.100, True)

    def test_floor_just_past(self):
        self.check_edge(0.020 + 0.00201, 0.020, False)
        self.check_edge(0.020 - 0.00201, 0.020, False)

    def test_floor_just_inside(self):
        self.check_edge(0.020 + 0.00199, 0.020, True)
        self.check_edge(0.020 - 0.00199, 0.020, True)

    def test_allowed(self):
        self.assertAlmostEqual(lone_driver.allowed_error(0.100), 0.005)
        self.assertAlmostEqual(lone_driver.allowed_error(0.020), 0.002)


class StaReport(unittest.TestCase):
    def test_both_edges(self):
        delays, capacitance = lone_driver.parse_dcalc(DCALC, "A", "Z")
        self.assertEqual(delays, {"rise": 0.104, "fall": 0.048})
        self.assertEqual(capacitance, 0.0021)

    def test_rise_missing(self):
        with self.assertRaisesRegex(lone_driver.RunError, "Z rise"):
            lone_driver.parse_dcalc(without_edge(DCALC, "A v -> Z ^"), "A", "Z")

    def test_fall_missing(self):
        with self.assertRaisesRegex(lone_driver.RunError, "Z fall"):
            lone_driver.parse_dcalc(without_edge(DCALC, "A ^ -> Z v"), "A", "Z")

    def test_empty(self):
        with self.assertRaises(lone_driver.RunError):
            lone_driver.parse_dcalc("Warning: module einv_own not found.\n", "A", "Z")

    def test_garbled_delay(self):
        with self.assertRaises(lone_driver.RunError):
            lone_driver.parse_dcalc(DCALC.replace("Delay = 0.048000", "Delay = 0.04x000"), "A", "Z")

    def test_other_pins(self):
        with self.assertRaises(lone_driver.RunError):
            lone_driver.parse_dcalc(DCALC, "A", "Y")

    def test_positive_unate(self):
        with self.assertRaisesRegex(lone_driver.RunError, "inverting"):
            lone_driver.parse_dcalc(DCALC.replace("negative_unate", "positive_unate"), "A", "Z")


class Meas(unittest.TestCase):
    def test_values(self):
        values = lone_driver.parse_meas(MEAS)
        self.assertEqual(values["rise_delay"], 1.038375e-10)
        self.assertEqual(values["fall_delay"], 4.843882e-11)
        self.assertEqual(values["high_before_fall"], 1.799923)

    def test_garbled(self):
        garbled = MEAS.replace("4.843882e-11", "4.84388?e-11")
        with self.assertRaisesRegex(lone_driver.RunError, "unreadable"):
            lone_driver.parse_meas(garbled)

    def test_cut_short(self):
        garbled = MEAS.replace("=  1.038375e-10 targ=  3.639148e-09 trig=  3.535310e-09", "=")
        with self.assertRaises(lone_driver.RunError):
            lone_driver.parse_meas(garbled)

    def test_failed(self):
        failed = MEAS.replace(
            "fall_delay          =  4.843882e-11 targ=  6.016998e-09 trig=  5.968559e-09",
            "Error: measure  fall_delay  trig(TARG) : out of interval\n"
            " .meas tran fall_delay trig v(a) val={vdd/2} rise=2 targ v(z) val={vdd/2} fall=2 failed!")
        with self.assertRaisesRegex(lone_driver.RunError, "fall_delay"):
            lone_driver.parse_meas(failed)


class Deck(unittest.TestCase):
    FIELDS = {"PDK_ROOT": "/nokit", "NETLIST": "einv_test.spice", "CELL": "einv_test",
              "PORTS": "a enable vgnd vnb vpb vpwr z", "SLEW": "0.1", "LOAD": "0.0005",
              "PERIOD": "2.5", "ENABLE": "1.8"}

    def test_template_filled(self):
        deck = lone_driver.fill(lone_driver.TEMPLATE.read_text(), self.FIELDS)
        self.assertIn("Xdriver a enable vgnd vnb vpb vpwr z einv_test", deck)
        self.assertIn("set num_threads=1", deck)

    def test_field_left(self):
        fields = dict(self.FIELDS)
        del fields["LOAD"]
        with self.assertRaisesRegex(lone_driver.RunError, "LOAD"):
            lone_driver.fill(lone_driver.TEMPLATE.read_text(), fields)

    def test_ports(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "einv_test.spice"
            path.write_text(NETLIST)
            ports = lone_driver.subckt_ports(path, "einv_test")
        self.assertEqual(lone_driver.deck_ports(ports, "A", "Z", "EN", "einv_test"), "a enable vgnd vnb vpb vpwr z")
        with self.assertRaises(lone_driver.RunError):
            lone_driver.deck_ports(ports, "A", "Z", "TE_B", "einv_test")


class Tools(unittest.TestCase):
    def test_tools_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=folder)
            result = subprocess.run([sys.executable, str(SCRIPT), str(pathlib.Path(folder) / "out")],
                                    env=environment, capture_output=True, text=True)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertIn("not on PATH", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
