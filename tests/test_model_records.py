import math
import os
import shutil
import sys
import tempfile
import types
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_records  # noqa: E402
from model_records import Lane, ModelRecordsError  # noqa: E402
from records import RecordError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 2e-6


def case(name):
    return os.path.join(CASES, name)


def welch(sequence, step, length=4096):
    """One-sided power density, Hann window, segments overlapping by half."""
    window = np.hanning(length)
    scale = 2 * step / np.sum(window ** 2)
    segments = [sequence[start:start + length] * window
                for start in range(0, len(sequence) - length + 1, length // 2)]
    power = np.mean([np.abs(np.fft.rfft(segment)) ** 2 for segment in segments], axis=0) * scale
    return np.fft.rfftfreq(length, step), power


def density_near(frequency, power, centre):
    chosen = (frequency > 0.9 * centre) & (frequency < 1.1 * centre)
    return float(np.mean(power[chosen]))


# NOISE SHAPING
class NoiseShaping(unittest.TestCase):
    def test_flat_spectrum_gives_its_rms(self):
        frequency, density = model_records.load_spectrum(case("model_records_flat.txt"))
        count = 2 ** 18
        low, high = model_records.noise_band(frequency, count, STEP)
        expected = 1e-6 * math.sqrt(high - low)
        self.assertAlmostEqual(model_records.band_rms(frequency, density, low, high) / expected, 1, delta=1e-3)
        sequence = model_records.shaped_noise(frequency, density, count, STEP, np.random.default_rng(7))
        self.assertAlmostEqual(float(np.std(sequence)) / expected, 1, delta=0.03)
        self.assertAlmostEqual(float(np.mean(sequence)), 0, delta=expected / 100)

    def test_one_pole_rms_and_slope(self):
        frequency, density = model_records.load_spectrum(case("model_records_one_pole.txt"))
        count = 2 ** 20
        low, high = model_records.noise_band(frequency, count, STEP)
        expected = 1e-6 * math.sqrt(1e3 * (math.atan(high / 1e3) - math.atan(low / 1e3)))
        self.assertAlmostEqual(model_records.band_rms(frequency, density, low, high) / expected, 1, delta=0.01)
        sequence = model_records.shaped_noise(frequency, density, count, STEP, np.random.default_rng(11))
        self.assertAlmostEqual(float(np.std(sequence)) / expected, 1, delta=0.05)

        points, power = welch(sequence, STEP)
        at_10k = density_near(points, power, 1e4)
        at_100k = density_near(points, power, 1e5)
        self.assertAlmostEqual(at_10k / (1e-12 / 101), 1, delta=0.2)
        self.assertAlmostEqual((at_10k / at_100k) / (10001 / 101), 1, delta=0.25)

    def test_same_seed_same_sequence(self):
        frequency, density = model_records.load_spectrum(case("model_records_one_pole.txt"))
        first = model_records.shaped_noise(frequency, density, 4096, STEP, np.random.default_rng(3))
        second = model_records.shaped_noise(frequency, density, 4096, STEP, np.random.default_rng(3))
        self.assertTrue(np.array_equal(first, second))

    def test_no_power_outside_the_spectrum(self):
        frequency, density = model_records.load_spectrum(case("model_records_flat.txt"))
        power = model_records.spectrum_at(frequency, density, [0.0, 0.05, 1.0, 2e6])
        self.assertEqual(power[0], 0)
        self.assertEqual(power[1], 0)
        self.assertAlmostEqual(power[2], 1e-12, delta=1e-18)
        self.assertEqual(power[3], 0)

    def test_fast_length(self):
        for count in (1, 8504, 5000504, 2976400):
            length = model_records.fast_length(count)
            self.assertGreaterEqual(length, count)
            self.assertLess(length, 1.1 * count + 10)
            rest = length
            for factor in (2, 3, 5):
                while rest % factor == 0:
                    rest //= factor
            self.assertEqual(rest, 1)


# INPUT FILES
class InputFiles(unittest.TestCase):
    def test_missing_spectrum_fails(self):
        with self.assertRaises(RecordError):
            model_records.load_spectrum(case("model_records_missing.txt"))

    def test_garbled_spectrum_fails(self):
        with self.assertRaises(RecordError):
            model_records.load_spectrum(case("model_records_garbled.txt"))

    def test_parameters(self):
        parameters = model_records.read_parameters(case("model_records_parameters.svh"))
        self.assertEqual(parameters["TIME_STEP"], 2e-6)
        self.assertAlmostEqual(model_records.trip(parameters, 16), -0.00889, places=12)
        self.assertAlmostEqual(model_records.trip(parameters, 0), -0.01814, places=12)
        self.assertAlmostEqual(model_records.trip(parameters, 31), -0.00035, places=12)

    def test_garbled_parameters_fail(self):
        with self.assertRaises(ModelRecordsError):
            model_records.read_parameters(case("model_records_parameters_garbled.svh"))

    def test_missing_parameters_fail(self):
        with self.assertRaises(ModelRecordsError):
            model_records.read_parameters(case("model_records_missing.svh"))


# BIT COUNTING
def known_lanes():
    return [Lane(amplitude=5e-3, first_bits=16),
            Lane(amplitude=7e-3, first_bits=16, gap=10e-3, bits=16, packets=1),
            Lane(amplitude=7e-3, first_bits=24, run=8)]


class BitCounting(unittest.TestCase):
    def test_patterns(self):
        self.assertEqual(model_records.pattern(6), "101010")
        self.assertEqual(model_records.pattern(16, 4), "1010111100001010")
        self.assertEqual(known_lanes()[2].sent(), ["101011111111000000001010"])

    def test_known_errors(self):
        self.assertEqual(model_records.count_errors("1010", "1010"), 0)
        self.assertEqual(model_records.count_errors("1010", "0101"), 4)
        self.assertEqual(model_records.count_errors("1010", "1x10"), 1)
        with self.assertRaises(ModelRecordsError):
            model_records.count_errors("1010", "101")

    def test_known_output(self):
        with open(case("model_records_output.log")) as handle:
            results, noise = model_records.parse_output(handle.read(), known_lanes(), 1)
        self.assertEqual([result.errors for result in results], [[2], [0, 2], [1]])
        self.assertEqual([result.rises for result in results], [7, 9, 2])
        self.assertEqual(model_records.packet_errors(results), (72, 5))
        self.assertEqual(model_records.packet_errors(results[1:2], packet=1), (16, 2))
        self.assertEqual(noise, {0: (2.25e-4, 100)})

    def test_unparsed_line_fails(self):
        with open(case("model_records_output_garbled.log")) as handle:
            with self.assertRaises(ModelRecordsError):
                model_records.parse_output(handle.read(), known_lanes(), 1)

    def test_unfinished_run_fails(self):
        with open(case("model_records_output_unfinished.log")) as handle:
            with self.assertRaises(ModelRecordsError):
                model_records.parse_output(handle.read(), known_lanes(), 1)

    def test_missing_packet_fails(self):
        with open(case("model_records_output.log")) as handle:
            text = handle.read().replace("packet 1 1 1010x01010101000\n", "")
        with self.assertRaises(ModelRecordsError):
            model_records.parse_output(text, known_lanes(), 1)

    def test_crossing(self):
        levels = [(4e-3, 1000, 100), (5e-3, 10000, 1)]
        low, high, level = model_records.ber_crossing(levels)
        self.assertAlmostEqual(level, 4e-3 + 2 / 3 * 1e-3, places=12)
        self.assertEqual(model_records.ber_crossing([(4e-3, 1000, 100), (5e-3, 10000, 0)])[2], None)
        self.assertEqual(model_records.ber_crossing([(4e-3, 1000, 0), (5e-3, 1000, 0)]), None)

    def test_dbm(self):
        self.assertAlmostEqual(model_records.dbm(5e-3), -36.02, places=2)
        self.assertAlmostEqual(model_records.dbm(math.sqrt(2 * 50 * 1e-3 * 10 ** -2.7)), -27, places=9)


# INTERFERER SEARCH
class FakeRunner:
    """Clean up to a screening limit; a long run fails above a lower limit."""
    def __init__(self, screen_limit, long_limit):
        self.screen_limit = screen_limit
        self.long_limit = long_limit
        self.ratios = []

    def noise(self, name, columns, duration):
        return None

    def run(self, name, lanes, noise):
        results = []
        for lane in lanes:
            ratio = round(20 * math.log10(lane.interferer / lane.amplitude))
            limit = self.long_limit if lane.packets + 1 == model_records.CONFIRM_PACKETS else self.screen_limit
            received = [packet if ratio <= limit else "1" * len(packet) for packet in lane.sent()]
            results.append(model_records.Result(lane, received, 0))
            self.ratios.append(ratio)
        return results


class InterfererSearch(unittest.TestCase):
    def test_refined_below_the_first_failure(self):
        runner = FakeRunner(screen_limit=11, long_limit=11)
        _, screened, confirmed = model_records.interferer(runner, 14.1e-3)
        self.assertEqual(sorted(screened), sorted(model_records.INTERFERER_RATIOS + [10, 11]))
        self.assertEqual(confirmed, [(11, 3200, 0)])

    def test_steps_down_where_the_long_run_misses(self):
        runner = FakeRunner(screen_limit=18, long_limit=16)
        _, _, confirmed = model_records.interferer(runner, 7e-3)
        self.assertEqual([(ratio, errors == 0) for ratio, _, errors in confirmed],
                         [(18, False), (17, False), (16, True)])


# TESTBENCH
class Testbench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        model = os.path.join(self.folder.name, "model")
        os.makedirs(model)
        shutil.copy(case("model_records_parameters.svh"), os.path.join(model, "model_parameters.svh"))
        arguments = types.SimpleNamespace(out=self.folder.name, model=model, seed=1, timeout=120)
        parameters = model_records.read_parameters(case("model_records_parameters.svh"))
        frequency, density = model_records.load_spectrum(case("model_records_flat.txt"))
        self.runner = model_records.Runner(arguments, parameters, frequency, density, lambda line: None)

    def tearDown(self):
        self.folder.cleanup()

    def constant_noise(self, value, rows=10000, text=None):
        path = os.path.join(self.folder.name, "constant.txt")
        with open(path, "w") as handle:
            handle.write(text if text is not None else f"{value:.5e}\n" * rows)
        return model_records.NoiseFile(path, 1, rows, abs(value), abs(value), (1, 1), [0, 0])

    def test_clean_packet(self):
        results = self.runner.run("clean", [Lane(amplitude=7e-3, first_bits=16)])
        self.assertEqual(results[0].errors, [0])

    def test_noise_reaches_the_comparator(self):
        lanes = [Lane(amplitude=7e-3, first_bits=16)]
        high = self.runner.run("high", lanes, self.constant_noise(0.05))
        self.assertEqual(high[0].received, ["0" * 16])
        self.assertEqual(high[0].errors, [8])
        low = self.runner.run("low", lanes, self.constant_noise(-0.05))
        self.assertEqual(low[0].received, ["1" * 16])
        self.assertEqual(low[0].errors, [8])

    def test_missing_noise_file_fails(self):
        noise = self.constant_noise(0.01)
        os.remove(noise.path)
        with self.assertRaisesRegex(ModelRecordsError, "cannot open noise file"):
            self.runner.run("missing", [Lane(amplitude=7e-3, first_bits=16)], noise)

    def test_garbled_noise_file_fails(self):
        noise = self.constant_noise(0.01, text="1.0e-02\n" * 100 + "abc\n" + "1.0e-02\n" * 9899)
        with self.assertRaisesRegex(ModelRecordsError, "unparsed at step 100,"):
            self.runner.run("garbled", [Lane(amplitude=7e-3, first_bits=16)], noise)

    def test_short_noise_file_fails(self):
        noise = self.constant_noise(0.01, rows=10000, text="1.0e-02\n" * 1000)
        with self.assertRaisesRegex(ModelRecordsError, "ended or unparsed at step 1000,"):
            self.runner.run("short", [Lane(amplitude=7e-3, first_bits=16)], noise)


if __name__ == "__main__":
    unittest.main()
