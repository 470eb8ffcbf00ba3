import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wakeups  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "wakeups.py")


def log_grid(low, high, per_decade=200):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def single_pole(density, corner, low=0.01, high=1e6):
    frequency = log_grid(low, high)
    return frequency, [density] * len(frequency), [1 / math.sqrt(1 + (f / corner) ** 2) for f in frequency]


def spectrum_text(frequency, density, response):
    return "".join(f"{f:.9e} {d:.9e} {r:.9e}\n" for f, d, r in zip(frequency, density, response))


class KnownAnswers(unittest.TestCase):
    def test_flat_band(self):
        frequency = [float(f) for f in range(1, 1001)]
        variance, f0 = wakeups.weighted_moments(frequency, [1e-5] * 1000, [1.0] * 1000)
        self.assertAlmostEqual(variance, 1e-10 * 999, delta=1e-10)
        self.assertAlmostEqual(f0, math.sqrt((1000 ** 3 - 1) / 3 / 999), delta=0.5)

    def test_single_pole_weighting(self):
        frequency, density, response = single_pole(2e-5, 100)
        variance, f0 = wakeups.weighted_moments(frequency, density, response)
        expected_variance = 4e-10 * 100 * (math.atan(1e4) - math.atan(1e-4))
        expected_f0 = math.sqrt(4e-10 * 100 ** 2 * (1e6 - 100 * math.atan(1e4)) / expected_variance)
        self.assertAlmostEqual(variance / expected_variance, 1, delta=2e-3)
        self.assertAlmostEqual(f0 / expected_f0, 1, delta=2e-3)
        self.assertAlmostEqual(wakeups.band_edge(frequency, response), 100, delta=0.5)

    def test_rice_formula(self):
        self.assertAlmostEqual(wakeups.crossing_rate(1e-6, 1000, 3e-3), 1000 * math.exp(-4.5), places=9)
        self.assertAlmostEqual(wakeups.crossing_rate(1e-6, 1000, 0), 1000, places=9)

    def test_twice_the_density_doubles_sigma(self):
        frequency, density, response = single_pole(1e-5, 200)
        single, f0_single = wakeups.weighted_moments(frequency, density, response)
        double, f0_double = wakeups.weighted_moments(frequency, [2 * d for d in density], response)
        self.assertAlmostEqual(double / single, 4, places=9)
        self.assertAlmostEqual(f0_double, f0_single, places=6)

    def test_twice_the_level(self):
        rate = wakeups.crossing_rate(1e-6, 1000, 2e-3)
        twice = wakeups.crossing_rate(1e-6, 1000, 4e-3)
        self.assertAlmostEqual(twice / rate, math.exp(-6), places=9)

    def test_response_is_normalised(self):
        frequency, density, response = single_pole(1e-5, 200)
        scaled = wakeups.weighted_moments(frequency, density, [30 * r for r in response])
        self.assertAlmostEqual(scaled[0] / wakeups.weighted_moments(frequency, density, response)[0], 1, places=9)

    def test_rises_not_falls(self):
        time = [index * 1e-5 for index in range(10001)]
        dout = [1.2 if (index // 500) % 2 else 0.0 for index in range(10001)]
        supply = [1.2] * len(time)
        self.assertEqual(wakeups.count_rises(time, dout, supply, 0, 0.0995), 10)
        inverted = [1.2 - value for value in dout]
        self.assertEqual(wakeups.count_rises(time, inverted, supply, 0, 0.0995), 9)
        self.assertEqual(wakeups.count_rises(time, dout, supply, 0.02, 0.06), 4)

    def test_window_outside_the_record_fails(self):
        with self.assertRaises(wakeups.RecordError):
            wakeups.count_rises([0, 1e-3], [0, 0], [1.2, 1.2], 0, 2e-3)


class Script(unittest.TestCase):
    def run_script(self, files, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in files.items():
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(text)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)

    def figures(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}

    def test_estimate(self):
        frequency, density, response = single_pole(2e-5, 100)
        files = {"spectrum.txt": spectrum_text(frequency, density, response), "thresholds.txt": "reset -1.0\n"}
        figures = self.figures(self.run_script(files, "estimate", "spectrum.txt", "thresholds.txt"))
        sigma = 2e-5 * math.sqrt(100 * math.pi / 2)
        self.assertAlmostEqual(figures["sigma_weighted_mv"], sigma * 1e3, delta=2e-3 * sigma * 1e3)
        measured = figures["sigma_weighted_mv"] * 1e-3
        rate = figures["f0_hz"] * math.exp(-1e-6 / (2 * measured ** 2))
        self.assertAlmostEqual(figures["rate_reset_hz"] / rate, 1, delta=1e-4)
        self.assertAlmostEqual(figures["wakeups_reset_per_hour"], 3600 * figures["rate_reset_hz"], delta=1e-3 * figures["wakeups_reset_per_hour"])
        self.assertAlmostEqual(figures["comparator_band_hz"], 100, delta=0.5)

    def test_count(self):
        frequency, density, response = single_pole(2e-5, 100)
        record = "".join(f"{index * 1e-5:.6e} {1.2 if (index // 500) % 2 else 0.0} 1.2\n" for index in range(10001))
        files = {
            "spectrum.txt": spectrum_text(frequency, density, response),
            "thresholds.txt": "reset -1.0\ncheck 0.5\n",
            "dout.txt": record,
        }
        figures = self.figures(self.run_script(files, "count", "spectrum.txt", "thresholds.txt", "dout.txt", "--start", "0", "--stop", "0.1"))
        self.assertEqual(figures["wakeups_counted"], 10)
        self.assertAlmostEqual(figures["rate_counted_hz"], 100, places=6)
        self.assertAlmostEqual(figures["count_ratio"], 100 / figures["rate_check_hz"], delta=1e-3)

    def test_failures(self):
        frequency, density, response = single_pole(2e-5, 100)
        good = spectrum_text(frequency, density, response)
        cases = {
            "missing spectrum": ({"thresholds.txt": "reset 1\n"}, "estimate"),
            "missing thresholds": ({"spectrum.txt": good}, "estimate"),
            "garbled spectrum": ({"spectrum.txt": good.replace("e-05", "e-0x", 1), "thresholds.txt": "reset 1\n"}, "estimate"),
            "short line": ({"spectrum.txt": good + "1e7 2e-5\n", "thresholds.txt": "reset 1\n"}, "estimate"),
            "garbled threshold": ({"spectrum.txt": good, "thresholds.txt": "reset one\n"}, "estimate"),
            "empty thresholds": ({"spectrum.txt": good, "thresholds.txt": "\n"}, "estimate"),
            "no check threshold": ({"spectrum.txt": good, "thresholds.txt": "reset 1\n", "dout.txt": "0 0 1.2\n" * 2}, "count"),
            "response without power": ({"spectrum.txt": good.replace(" 9.99", " -9.99"), "thresholds.txt": "reset 1\n"}, "estimate"),
        }
        for name, (files, mode) in cases.items():
            with self.subTest(name):
                extra = ["dout.txt", "--start", "0", "--stop", "0.1"] if mode == "count" else []
                result = self.run_script(files, mode, "spectrum.txt", "thresholds.txt", *extra)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout.strip(), "")


if __name__ == "__main__":
    unittest.main()
