import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settling  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "settling.py")
NAMES = ("--names", "a", "b", "--relative", "0.05", "--unit", "ms")


def exponential(tau, final=1.0, start=0.0, length=None, points=4000):
    length = length or 20 * tau
    time = [length * index / (points - 1) for index in range(points)]
    return time, [final + (start - final) * math.exp(-t / tau) for t in time]


def piecewise(time, corners):
    values = []
    for t in time:
        value = corners[-1][1]
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                value = v0 + (v1 - v0) * (t - t0) / (t1 - t0)
                break
        values.append(value)
    return values


def dip_record(taus, begin=5e-3, start=6e-3, length=40e-3, final=1.0, points=8000):
    """Supply of 1.1 V dipping to 0.3 V for 1 ms with 5 us edges, and lines that fall to
    zero in the dip and rise exponentially from the supply's return at start + 1.01 ms."""
    back = start + 1.01e-3
    corners = [(begin, 1.1), (start, 1.1), (start + 5e-6, 0.3), (start + 1.005e-3, 0.3), (back, 1.1)]
    grid = [begin + (back + length - begin) * index / (points - 1) for index in range(points)]
    time = sorted(set(grid + [corner for corner, _ in corners]))
    supply = piecewise(time, corners)
    lines = []
    for tau in taus:
        lines.append([final if t < start else 0.0 if t <= back else
                      final * (1 - math.exp(-(t - back) / tau)) for t in time])
    return time, supply, lines


def run_script(text, *arguments, others=None):
    with tempfile.TemporaryDirectory() as folder:
        records = dict(others or {})
        if text is not None:
            records["record.txt"] = text
        for name, content in records.items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(content)
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        command = [sys.executable, SCRIPT, "record.txt", "t_start_ms", *arguments]
        return subprocess.run(command, env=environment, capture_output=True, text=True)


def text_of(time, *columns):
    return "".join(" ".join(str(value) for value in row) + "\n" for row in zip(time, *columns))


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

    def test_signal_that_never_leaves_its_band_fails(self):
        time = [index * 1e-5 for index in range(1000)]
        values = [1.0 + 0.01 * math.sin(t * 1e4) for t in time]
        with self.assertRaises(settling.RecordError):
            settling.settling_time(time, values, relative=0.05)


class Origin(unittest.TestCase):
    def test_end_of_a_slow_ramp(self):
        time = [index * 1e-5 for index in range(3001)]
        supply = piecewise(time, [(0, 0.0), (20e-3, 1.2), (30e-3, 1.2)])
        self.assertAlmostEqual(settling.supply_origin(time, supply), 20e-3, delta=5e-6)

    def test_return_from_a_dip(self):
        time, supply, _ = dip_record([1e-3])
        self.assertAlmostEqual(settling.supply_origin(time, supply), 7.01e-3, delta=1e-8)

    def test_crossing_between_samples(self):
        time = [0.0, 1e-3, 2e-3, 3e-3] + [4e-3 + index * 1e-3 for index in range(20)]
        supply = [0.0, 0.0, 0.0, 0.0] + [1.0] * 20
        self.assertAlmostEqual(settling.supply_origin(time, supply), 3.9999e-3, delta=1e-9)

    def test_timed_from_the_origin(self):
        time, _, (values,) = dip_record([1e-3])
        elapsed, final = settling.settling_time(time, values, relative=0.05, origin=7.01e-3)
        self.assertAlmostEqual(elapsed, 1e-3 * math.log(20), delta=2e-5)
        self.assertAlmostEqual(final, 1.0, delta=1e-6)

    def test_settled_before_the_origin_reads_zero(self):
        time, values = exponential(1e-3, length=30e-3)
        elapsed, _ = settling.settling_time(time, values, relative=0.05, origin=20e-3)
        self.assertEqual(elapsed, 0.0)

    def test_supply_that_never_ramps_fails(self):
        time = [index * 1e-5 for index in range(100)]
        for level in (1.1, 0.0):
            with self.assertRaises(settling.RecordError):
                settling.supply_origin(time, [level] * len(time))

    def test_origin_beyond_the_record_fails(self):
        time, values = exponential(1e-3)
        with self.assertRaises(settling.RecordError):
            settling.settling_time(time, values, relative=0.05, origin=time[-1])


class Script(unittest.TestCase):
    def run_script(self, text, *arguments):
        return run_script(text, *arguments)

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


class Cases(unittest.TestCase):
    def reference(self):
        time, first = exponential(1e-3, length=40e-3)
        _, second = exponential(0.5e-3, length=40e-3)
        return text_of(time, first, second)

    def run_dip(self, case, *extra):
        return run_script(self.reference(), *NAMES, "--case", "dip.txt", "t_dip_ms", *extra,
                          others={"dip.txt": case})

    def test_dip_timed_from_the_supply_in_either_order(self):
        for taus in ((1e-3, 2e-3), (2e-3, 1e-3)):
            time, supply, lines = dip_record(taus)
            run = self.run_dip(text_of(time, supply, *lines))
            self.assertEqual(run.returncode, 0, run.stderr)
            figures = dict(line.split(" = ") for line in run.stdout.splitlines())
            self.assertAlmostEqual(float(figures["t_dip_ms"]), 2 * math.log(20), delta=0.02)
            self.assertAlmostEqual(float(figures["t_dip_ms_origin"]), 7.01, delta=1e-3)
            self.assertAlmostEqual(float(figures["t_dip_ms_settled_at"]), 7.01 + 2 * math.log(20), delta=0.02)
            self.assertAlmostEqual(float(figures["t_start_ms"]), math.log(20), delta=0.02)

    def test_every_case_has_its_own_figure(self):
        time, supply, lines = dip_record((1e-3, 0.5e-3))
        slow_time, slow_supply, slow_lines = dip_record((2e-3, 0.5e-3))
        run = run_script(self.reference(), *NAMES, "--case", "dip.txt", "t_dip_ms",
                         "--case", "slow.txt", "t_slow_ms",
                         others={"dip.txt": text_of(time, supply, *lines),
                                 "slow.txt": text_of(slow_time, slow_supply, *slow_lines)})
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines())
        self.assertAlmostEqual(float(figures["t_dip_ms"]), math.log(20), delta=0.02)
        self.assertAlmostEqual(float(figures["t_slow_ms"]), 2 * math.log(20), delta=0.02)

    def test_settled_before_the_supply_arrives(self):
        time = [index * 1e-5 for index in range(6001)]
        supply = piecewise(time, [(0, 0.0), (20e-3, 1.1), (60e-3, 1.1)])
        first = [1 - math.exp(-(t - 5e-3) / 1e-3) if t > 5e-3 else 0.0 for t in time]
        second = [1 - math.exp(-(t - 5e-3) / 0.5e-3) if t > 5e-3 else 0.0 for t in time]
        for lines in ((first, second), (second, first)):
            run = run_script(self.reference(), *NAMES, "--case", "ramp.txt", "t_ramp_ms",
                             others={"ramp.txt": text_of(time, supply, *lines)})
            self.assertEqual(run.returncode, 0, run.stderr)
            figures = dict(line.split(" = ") for line in run.stdout.splitlines())
            self.assertEqual(float(figures["t_ramp_ms"]), 0.0)
            self.assertAlmostEqual(float(figures["t_ramp_ms_origin"]), 20.0, delta=0.01)
            self.assertAlmostEqual(float(figures["t_ramp_ms_settled_at"]), 5 + math.log(20), delta=0.02)

    def test_case_that_settles_elsewhere_fails(self):
        time, supply, lines = dip_record((1e-3, 1e-3), final=0.5)
        run = self.run_dip(text_of(time, supply, *lines))
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")

    def test_short_case_fails(self):
        time, supply, lines = dip_record((1e-3, 1e-3), length=39.6e-3)
        run = self.run_dip(text_of(time, supply, *lines))
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")

    def test_case_without_its_supply_fails(self):
        time, _, lines = dip_record((1e-3, 1e-3))
        run = self.run_dip(text_of(time, *lines))
        self.assertNotEqual(run.returncode, 0)

    def test_garbled_case_fails(self):
        time, supply, lines = dip_record((1e-3, 1e-3))
        run = self.run_dip(text_of(time, supply, *lines) + "0.05 1.1 x 0.9\n")
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")

    def test_missing_case_fails(self):
        run = run_script(self.reference(), *NAMES, "--case", "dip.txt", "t_dip_ms")
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main()
