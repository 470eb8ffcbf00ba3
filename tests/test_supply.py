import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import supply  # noqa: E402
from records import RecordError  # noqa: E402

SCRIPT = ROOT / "benches" / "supply.py"
FIRST, SECOND, END = 2e-3, 12e-3, 22e-3


def write_spectrum(path, density=2e-5, top=1e3, points=200):
    """Flat density up to top: variance density^2 top, f0 top/sqrt(3) (from 0 Hz)."""
    with open(path, "w") as handle:
        for index in range(points):
            frequency = top * (index + 1) / points
            handle.write(f"{frequency!r} {density!r} 1.0\n")


def write_record(path, swing=-3e-3, swing_from=FIRST, swing_to=SECOND, change=-0.05, dout_pulses=(), extra=""):
    """Supply steps at FIRST and SECOND; OUTAMP - VREF sits at swing between swing_from and swing_to."""
    step = 1e-5
    lines = []
    count = int(round(END / step))
    for index in range(count + 1):
        time = index * step
        vdd = 1.2 + (change if FIRST < time <= SECOND else 0.0)
        difference = 1e-3 + (swing if swing_from < time <= swing_to else 0.0)
        dout = vdd if any(start <= time < stop for start, stop in dout_pulses) else 0.0
        lines.append(f"{time!r} {vdd!r} 0.8 0.5 {difference!r} 1.1 1.15 -0.009 {dout!r}")
    Path(path).write_text("\n".join(lines) + "\n" + extra)


def figures(folder, **record):
    write_record(Path(folder) / "supply.txt", **record)
    write_spectrum(Path(folder) / "spectrum.txt")

    class Arguments:
        pass

    arguments = Arguments()
    arguments.record = str(Path(folder) / "supply.txt")
    arguments.spectrum = str(Path(folder) / "spectrum.txt")
    arguments.first, arguments.second, arguments.change = FIRST, SECOND, 0.05
    return supply.measure(arguments)


class KnownAnswers(unittest.TestCase):
    def test_rectangular_swing(self):
        with tempfile.TemporaryDirectory() as folder:
            result = figures(folder)
        variance = (2e-5) ** 2 * 1e3
        f0 = 1e3 / math.sqrt(3)
        level = math.sqrt(2 * variance * math.log(f0 * 3600))
        self.assertAlmostEqual(result["hourly_level_mv"], level * 1e3, delta=0.02 * level * 1e3)
        self.assertAlmostEqual(result["outamp_swing_mv"], 3.0, places=6)
        self.assertAlmostEqual(result["difference_swing_mv"], -3.0, places=6)
        self.assertAlmostEqual(result["step_mv"], -50.0, places=6)
        expected = (SECOND - FIRST) * f0 * (math.exp(-(level - 3e-3) ** 2 / (2 * variance))
                                            - math.exp(-level ** 2 / (2 * variance)))
        self.assertAlmostEqual(result["wakeups_first_step"] / expected, 1.0, delta=0.05)
        self.assertEqual(result["dout_edges"], 0)

    def test_rise_away_from_the_threshold_adds_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            result = figures(folder, swing=+3e-3)
        self.assertEqual(result["wakeups_first_step"], 0)
        self.assertAlmostEqual(result["difference_swing_mv"], 3.0, places=6)

    def test_larger_of_both_steps_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            early = figures(folder, swing=-3e-3, swing_from=FIRST, swing_to=SECOND)
            late = figures(folder, swing=-3e-3, swing_from=SECOND, swing_to=END)
        self.assertGreater(early["wakeups_first_step"], early["wakeups_second_step"])
        self.assertGreater(late["wakeups_second_step"], late["wakeups_first_step"])
        self.assertAlmostEqual(early["wakeups_per_step"], late["wakeups_per_step"], delta=0.05 * early["wakeups_per_step"])

    def test_swing_keeps_the_larger_magnitude(self):
        with tempfile.TemporaryDirectory() as folder:
            result = figures(folder, swing=-2e-3)
        self.assertAlmostEqual(result["outamp_swing_mv"], 2.0, places=6)

    def test_threshold_crossed_counts_full_rate(self):
        with tempfile.TemporaryDirectory() as folder:
            result = figures(folder, swing=-50e-3)
        f0 = 1e3 / math.sqrt(3)
        self.assertAlmostEqual(result["wakeups_first_step"] / (f0 * (SECOND - FIRST)), 1.0, delta=0.01)

    def test_dout_edges_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            result = figures(folder, dout_pulses=((3e-3, 4e-3), (14e-3, 15e-3)))
        self.assertEqual(result["dout_edges"], 4)


class BadRecords(unittest.TestCase):
    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_spectrum(Path(folder) / "spectrum.txt")
            result = subprocess.run([sys.executable, str(SCRIPT), "supply.txt", "spectrum.txt", "--first", "2e-3",
                                     "--second", "12e-3", "--change", "0.05"], capture_output=True, text=True,
                                    env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("outamp_swing_mv", result.stdout)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                figures(folder, extra="0.03 1.2 nan 0.5 0.001 1.1 1.15 -0.009 0\n")

    def test_wrong_step_size_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                figures(folder, change=-0.02)

    def test_supply_not_returned_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(Path(folder) / "supply.txt")
            text = (Path(folder) / "supply.txt").read_text().splitlines()
            last = text[-1].split()
            last[1] = "1.15"
            text[-1] = " ".join(last)
            (Path(folder) / "supply.txt").write_text("\n".join(text) + "\n")
            write_spectrum(Path(folder) / "spectrum.txt")
            result = subprocess.run([sys.executable, str(SCRIPT), "supply.txt", "spectrum.txt", "--first", "2e-3",
                                     "--second", "12e-3", "--change", "0.05"], capture_output=True, text=True,
                                    env={**os.environ, "SIGNOFF_DIR": folder})
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
