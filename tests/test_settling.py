import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settling  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "settling.py")


def exponential(tau, final=1.0, start=0.0, length=None, points=4000):
    length = length or 20 * tau
    time = [length * index / (points - 1) for index in range(points)]
    return time, [final + (start - final) * math.exp(-t / tau) for t in time]


class KnownAnswers(unittest.TestCase):
    def test_five_percent_of_an_exponential(self):
        time, values = exponential(1e-3)
        elapsed, final = settling.settling_time(time, values, relative=0.05)
        self.assertAlmostEqual(elapsed, 1e-3 * math.log(20), delta=2e-5)
        self.assertAlmostEqual(final, 1.0, delta=1e-6)

    def test_absolute_band_from_above(self):
        time, values = exponential(0.5, final=0.30, start=0.45, length=8)
        elapsed, _ = settling.settling_time(time, values, absolute=1e-3)
        self.assertAlmostEqual(elapsed, 0.5 * math.log(0.15 / 1e-3), delta=0.01)

    def test_a_late_excursion_counts(self):
        time, values = exponential(1e-3)
        values = [v + (0.2 if 5e-3 < t < 6e-3 else 0) for t, v in zip(time, values)]
        elapsed, _ = settling.settling_time(time, values, relative=0.05)
        self.assertAlmostEqual(elapsed, 6e-3, delta=2e-5)

    def test_unsettled_record_fails(self):
        time, values = exponential(1.0, length=2.0)
        with self.assertRaises(settling.RecordError):
            settling.settling_time(time, values, relative=0.05)


class Script(unittest.TestCase):
    def run_script(self, text, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "record.txt"), "w") as handle:
                    handle.write(text)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            command = [sys.executable, SCRIPT, "record.txt", "t_start_ms", *arguments]
            return subprocess.run(command, env=environment, capture_output=True, text=True)

    def test_worst_column_in_either_order(self):
        time, fast = exponential(1e-3, length=40e-3)
        _, slow = exponential(2e-3, length=40e-3)
        for first, second in ((fast, slow), (slow, fast)):
            text = "".join(f"{t} {a} {b}\n" for t, a, b in zip(time, first, second))
            run = self.run_script(text, "--names", "a", "b", "--relative", "0.05", "--unit", "ms")
            self.assertEqual(run.returncode, 0, run.stderr)
            figures = dict(line.split(" = ") for line in run.stdout.splitlines())
            self.assertAlmostEqual(float(figures["t_start_ms"]), 2 * math.log(20), delta=0.05)

    def test_missing_record_fails(self):
        run = self.run_script(None, "--names", "a", "--relative", "0.05", "--unit", "ms")
        self.assertNotEqual(run.returncode, 0)

    def test_garbled_record_fails(self):
        time, values = exponential(1e-3)
        text = "".join(f"{t} {v}\n" for t, v in zip(time, values)) + "0.5 nan? \n"
        run = self.run_script(text, "--names", "a", "--relative", "0.05", "--unit", "ms")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("t_start_ms =", run.stdout)

    def test_column_count_must_match(self):
        time, values = exponential(1e-3)
        text = "".join(f"{t} {v}\n" for t, v in zip(time, values))
        run = self.run_script(text, "--names", "a", "b", "--relative", "0.05", "--unit", "ms")
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main()
