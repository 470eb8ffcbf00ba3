import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "netlist_spice.py"
CASES = ROOT / "tests" / "cases"


def convert(netlist, *options):
    """Runs the converter on a case and returns its exit code, its SPICE (or None) and its errors."""
    with tempfile.TemporaryDirectory() as folder:
        spice = Path(folder) / "arcwake_trim.spice"
        done = subprocess.run([sys.executable, str(SCRIPT), *options, str(CASES / netlist), str(spice)],
                              capture_output=True, text=True)
        text = spice.read_text() if spice.exists() else None
    return done.returncode, text, done.stderr


class KnownNetlist(unittest.TestCase):
    def test_kit_cells_in_kit_pin_order(self):
        code, text, errors = convert("netlist_known.v")
        self.assertEqual(code, 0, errors)
        self.assertEqual(text, (CASES / "netlist_known.spice").read_text())

    def test_pin_order_is_read_from_the_kit_file(self):
        code, text, errors = convert("netlist_known.v", "--kit", str(CASES / "netlist_kit.spice"))
        self.assertEqual(code, 0, errors)
        self.assertEqual(text, (CASES / "netlist_kit.expected").read_text())


class Failures(unittest.TestCase):
    def assertFails(self, netlist, message, *options):
        code, text, errors = convert(netlist, *options)
        self.assertNotEqual(code, 0)
        self.assertIsNone(text)
        self.assertIn(message, errors)

    def test_cell_missing_from_kit(self):
        self.assertFails("netlist_unknown_cell.v", "netlist_unknown_cell.v:23: cell sky130_fd_sc_hd__dfrtp_7")

    def test_garbled_line(self):
        self.assertFails("netlist_garbled.v", "netlist_garbled.v:23:")

    def test_port_with_no_subcircuit_port(self):
        self.assertFails("netlist_extra_port.v", "no subcircuit port for scan_en")

    def test_open_cell_pin(self):
        self.assertFails("netlist_open_pin.v", "pin RESET_B of _4_ is not connected")

    def test_missing_kit_file(self):
        self.assertFails("netlist_known.v", "nokit", "--kit", str(CASES / "nokit.spice"))


if __name__ == "__main__":
    unittest.main()
