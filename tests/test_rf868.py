import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rf868  # noqa: E402

SCRIPT = ROOT / "benches" / "rf868.py"
DECK = ROOT / "benches" / "rf868.sp"
CASES = ROOT / "tests" / "cases"
CELLS = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in ("arcwake_detector", "arcwake_bias")]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def record(folder, rect_a, rect_b, rest_a=2e-14, rest_b=-5e-14, pin_a=5e-3, pin_b=5e-3, set_a=5e-3, set_b=5e-3, extra=""):
    """A deck's record for runs that rectify rect_a and rect_b (A) on top of their rest currents."""
    lines = [
        f"rest_a {rest_a!r}", f"mean_a {rest_a - rect_a!r}", f"set_a {set_a!r}", f"rms_a {pin_a / math.sqrt(2)!r}",
        f"rest_b {rest_b!r}", f"mean_b {rest_b - rect_b!r}", f"set_b {set_b!r}", f"rms_b {pin_b / math.sqrt(2)!r}",
    ]
    text = "\n".join(lines) + "\n" + extra
    path = Path(folder) / rf868.RECORD
    path.write_text(text)
    return path


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def test_equal_runs_give_one(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = rf868.measure(rf868.read_record(record(folder, 32.7e-12, 32.7e-12)))
        self.assertAlmostEqual(figures["rect_ratio"], 1.0, places=9)
        self.assertAlmostEqual(figures["rect_a_pa"], 32.7, places=6)

    def test_double_amplitude_gives_four(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = rf868.measure(rf868.read_record(record(folder, 4 * 30e-12, 30e-12)))
        self.assertAlmostEqual(figures["rect_ratio"], 4.0, places=9)

    def test_rest_current_is_taken_off(self):
        # A rest current as large as the signal would double the ratio if it were left in.
        with tempfile.TemporaryDirectory() as folder:
            figures = rf868.measure(rf868.read_record(record(folder, 20e-12, 20e-12, rest_a=20e-12, rest_b=0.0)))
        self.assertAlmostEqual(figures["rect_ratio"], 1.0, places=9)

    def test_short_pin_is_scaled_to_the_set_amplitude(self):
        # 2% short at the pin rectifies 4% less, which the square law puts back.
        with tempfile.TemporaryDirectory() as folder:
            figures = rf868.measure(rf868.read_record(record(folder, 30e-12 * 0.98 ** 2, 30e-12, pin_a=4.9e-3)))
        self.assertAlmostEqual(figures["rect_ratio"], 1.0, places=9)
        self.assertAlmostEqual(figures["pin_a_mv"], 4.9, places=9)

    def test_set_amplitude_is_not_normalised_away(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = rf868.measure(rf868.read_record(record(folder, 120e-12, 30e-12, pin_a=10e-3, set_a=10e-3)))
        self.assertAlmostEqual(figures["rect_ratio"], 4.0, places=9)

    def test_ratio_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            high = rf868.measure(rf868.read_record(record(folder, 30e-12, 20e-12)))
            low = rf868.measure(rf868.read_record(record(folder, 20e-12, 30e-12)))
        self.assertAlmostEqual(high["rect_ratio"], 1.5, places=9)
        self.assertAlmostEqual(low["rect_ratio"], 2 / 3, places=9)

    def test_script_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, 24e-12, 30e-12)
            done = run_script(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("rect_ratio = 0.8\n", done.stdout)
        self.assertIn("rect_b_pa = 30\n", done.stdout)


class Failures(unittest.TestCase):
    def assert_fails(self, folder):
        done = run_script(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("rect_ratio", done.stdout)

    def test_no_carrier(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, 0.0, 0.0)
            self.assert_fails(folder)

    def test_no_carrier_in_either_run(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, 30e-12, 0.01e-12)
            self.assert_fails(folder)
            record(folder, 0.01e-12, 30e-12)
            self.assert_fails(folder)

    def test_no_carrier_asked_for(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, 0.0, 30e-12, pin_a=0.0, set_a=0.0)
            self.assert_fails(folder)

    def test_carrier_missing_at_the_pin(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, 30e-12, 30e-12, pin_b=1e-6)
            self.assert_fails(folder)

    def test_swapped_sign(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, -30e-12, -30e-12)
            self.assert_fails(folder)

    def test_missing_record(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(folder)

    def test_missing_key(self):
        with tempfile.TemporaryDirectory() as folder:
            path = record(folder, 30e-12, 30e-12)
            path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
            self.assert_fails(folder)

    def test_garbled_value(self):
        with tempfile.TemporaryDirectory() as folder:
            path = record(folder, 30e-12, 30e-12)
            path.write_text(path.read_text().replace("mean_b ", "mean_b 3.1e-1x"))
            self.assert_fails(folder)

    def test_failed_measure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = record(folder, 30e-12, 30e-12)
            lines = ["mean_a nan" if line.startswith("mean_a") else line for line in path.read_text().splitlines()]
            path.write_text("\n".join(lines) + "\n")
            self.assert_fails(folder)

    def test_unknown_line(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, 30e-12, 30e-12, extra="mean_c 1e-12\n")
            self.assert_fails(folder)

    def test_repeated_key(self):
        with tempfile.TemporaryDirectory() as folder:
            record(folder, 30e-12, 30e-12, extra="mean_a -1e-12\n")
            self.assert_fails(folder)


def run_case(name, folder):
    """The bench deck at tt with a case's overrides, run by ngspice in folder. Returns the log."""
    case = (CASES / name).read_text().splitlines()
    body = DECK.read_text().splitlines()[1:]
    for line in case:
        if line.startswith("*replace "):
            old, new = line.split()[1:]
            body = [text.replace(old, new) for text in body]
    body = [text.replace(".include benches/", f".include {ROOT}/benches/") for text in body if text.strip().lower() != ".end"]
    body = [text for text in body if not text.startswith(".include build/xschem/")]
    lines = [f"* {name} at tt", f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27"]
    lines += [f".include {cell}" for cell in CELLS] + body + [".param vdd=1.2"]
    lines += [line for line in case if line.startswith(".param")] + [".end"]
    folder = Path(folder)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=900)
    return done.stdout + done.stderr


class TransistorRuns(unittest.TestCase):
    """The bench itself on the schematic, run A moved to 1 MHz straight from 50 Ohm."""

    def setUp(self):
        missing = [str(cell) for cell in CELLS if not cell.is_file()]
        self.assertFalse(missing, f"build the netlists first: {missing}")

    def ratio(self, name):
        with tempfile.TemporaryDirectory() as folder:
            log = run_case(name, folder)
            errors = [line for line in log.splitlines() if line.startswith(("Error", "ERROR")) or "failed" in line]
            self.assertFalse(errors, errors)
            done = run_script(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        return float(figures["rect_ratio"]), float(figures["rect_b_pa"])

    def test_same_carrier_gives_one(self):
        ratio, current = self.ratio("rf868_same.spice")
        self.assertAlmostEqual(ratio, 1.0, delta=0.01)
        self.assertGreater(current, 20)

    def test_double_amplitude_gives_four(self):
        ratio, _ = self.ratio("rf868_double.spice")
        self.assertAlmostEqual(ratio, 4.0, delta=0.12)

    def test_no_carrier_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run_case("rf868_none.spice", folder)
            done = run_script(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("rect_ratio", done.stdout)


if __name__ == "__main__":
    unittest.main()
