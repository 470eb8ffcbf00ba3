import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import packet  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "packet.py")


def decode(time, dout, env, vdd, bits=16):
    return packet.decode(time, dout, env, vdd, bits)


def synthetic(rise_delays, fall_delays, start=1e-3, vdd=1.2, step=1e-6, bits="1010101010101010", invert=False):
    """A packet whose DOUT follows the envelope after the given delays, edge by edge."""
    edges = []
    previous = "0"
    rises, falls = iter(rise_delays), iter(fall_delays)
    for index, bit in enumerate(bits):
        if bit != previous:
            edge = start + index * 1e-3
            edges.append((edge, bit == "1", edge + (next(rises) if bit == "1" else next(falls))))
        previous = bit
    time, dout, env, supply = [], [], [], []
    count = int(round((start + len(bits) * 1e-3 + 0.5e-3) / step))
    for index in range(count):
        instant = index * step
        bit_index = int((instant - start) // 1e-3)
        on = 0 <= bit_index < len(bits) and bits[bit_index] == "1"
        level = 0
        for _, rising, switch in edges:
            if instant >= switch:
                level = 1 if rising else 0
        if invert:
            level = 1 - level
        time.append(instant)
        env.append(7e-3 if on else 0.0)
        dout.append(vdd * level)
        supply.append(vdd)
    return time, dout, env, supply


class KnownAnswers(unittest.TestCase):
    def test_delays_are_read_per_edge(self):
        result = decode(*synthetic([200e-6] * 8, [400e-6] * 8))
        self.assertEqual(result["bit_errors"], 0)
        self.assertAlmostEqual(result["t_rise_max_us"], 200, delta=2)
        self.assertAlmostEqual(result["t_fall_max_us"], 400, delta=2)

    def test_swapped_edges_are_told_apart(self):
        result = decode(*synthetic([400e-6] * 8, [200e-6] * 8))
        self.assertAlmostEqual(result["t_rise_max_us"], 400, delta=2)
        self.assertAlmostEqual(result["t_fall_max_us"], 200, delta=2)

    def test_worst_edge_in_either_order(self):
        first = decode(*synthetic([500e-6] + [100e-6] * 7, [100e-6] * 8))
        last = decode(*synthetic([100e-6] * 7 + [500e-6], [100e-6] * 8))
        self.assertAlmostEqual(first["t_rise_max_us"], 500, delta=2)
        self.assertAlmostEqual(last["t_rise_max_us"], 500, delta=2)

    def test_late_fall_is_a_bit_error(self):
        result = decode(*synthetic([100e-6] * 8, [100e-6] * 7 + [800e-6]))
        self.assertEqual(result["bit_errors"], 1)
        self.assertAlmostEqual(result["t_fall_max_us"], 800, delta=2)

    def test_inverted_output_misses_every_bit(self):
        result = decode(*synthetic([100e-6] * 8, [100e-6] * 8, invert=True))
        self.assertEqual(result["bit_errors"], 16)

    def test_clean_packet_has_only_its_own_edges(self):
        result = decode(*synthetic([100e-6] * 8, [100e-6] * 8))
        self.assertEqual(result["dout_edges"], 16)
        self.assertEqual(result["extra_edges"], 0)

    def test_a_glitch_or_a_dropout_counts_two_edges(self):
        time, dout, env, vdd = synthetic([100e-6] * 8, [100e-6] * 8)
        for name, start, level in (("glitch before the packet", 0.4e-3, 1.2), ("dropout in a one", 1.5e-3, 0.0)):
            with self.subTest(name):
                spoiled = [level if start < t < start + 50e-6 else d for t, d in zip(time, dout)]
                result = decode(time, spoiled, env, vdd)
                self.assertEqual(result["bit_errors"], 0)
                self.assertEqual(result["extra_edges"], 2)

    def test_bits_sent_come_from_the_envelope(self):
        result = decode(*synthetic([100e-6] * 8, [100e-6] * 8))
        self.assertEqual("".join(map(str, result["sent"])), "1010101010101010")


class BadInput(unittest.TestCase):
    def run_script(self, text, cases=(), records="packet.txt 16\n"):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "packet.txt"), "w") as handle:
                    handle.write(text)
            if records is not None:
                with open(os.path.join(folder, "records.txt"), "w") as handle:
                    handle.write(records)
            for name, case_text in cases:
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(case_text)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, SCRIPT], env=environment,
                                  capture_output=True, text=True)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_garbled_line_fails(self):
        lines = "\n".join(f"{i * 1e-6} 0 0 1.2" for i in range(200))
        run = self.run_script(lines + "\n0.1 zero 0 1.2\n")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("bit_errors", run.stdout)

    def test_no_carrier_fails(self):
        lines = "\n".join(f"{i * 1e-5} 0 0 1.2" for i in range(2000))
        self.assertNotEqual(self.run_script(lines + "\n").returncode, 0)

    def test_short_record_fails(self):
        time, dout, env, vdd = synthetic([100e-6] * 8, [100e-6] * 8)
        keep = len(time) // 2
        text = "\n".join(f"{t} {d} {e} {v}" for t, d, e, v in zip(time[:keep], dout[:keep], env[:keep], vdd[:keep]))
        self.assertNotEqual(self.run_script(text + "\n").returncode, 0)

    def test_good_record_prints_figures(self):
        time, dout, env, vdd = synthetic([150e-6] * 8, [350e-6] * 8)
        text = "\n".join(f"{t} {d} {e} {v}" for t, d, e, v in zip(time, dout, env, vdd))
        run = self.run_script(text + "\n")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("bit_errors = 0", run.stdout)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["t_fall_max_us"]), 350, delta=2)
        self.assertAlmostEqual(float(figures["t_rise_max_us"]), 150, delta=2)



def as_text(record):
    return "\n".join(" ".join(str(value) for value in row) for row in zip(*record)) + "\n"


class StepCases(unittest.TestCase):
    def setUp(self):
        self.clean = as_text(synthetic([150e-6] * 8, [350e-6] * 8))
        time, dout, env, vdd = synthetic([150e-6] * 8, [350e-6] * 8)
        stepped = [supply - 0.05 if t > 8.5e-3 else supply for t, supply in zip(time, vdd)]
        glitch = [1.15 if 8.5e-3 < t < 8.6e-3 else min(d, s) for t, d, s in zip(time, dout, stepped)]
        self.stepped = as_text((time, glitch, env, stepped))

    def test_cases_print_their_own_figures(self):
        run = BadInput.run_script(self, self.clean, cases=[("down.txt", self.stepped), ("up.txt", self.clean)],
                                  records="down.txt 16 step_down\nup.txt 16 step_up\n")
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
        self.assertNotIn("extra_edges", figures)
        self.assertEqual(figures["bit_errors_step_down"], "0")
        self.assertEqual(figures["extra_edges_step_down"], "2")
        self.assertEqual(figures["extra_edges_step_up"], "0")

    def test_shorter_case_reads_its_own_bits(self):
        short = as_text(synthetic([150e-6] * 5, [350e-6] * 4, bits="101010101"))
        run = BadInput.run_script(self, None, cases=[("steps.txt", short)], records="steps.txt 9 steps\n")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("bits received steps 101010101", run.stdout)
        self.assertIn("extra_edges_steps = 0", run.stdout)

    def test_threshold_follows_the_stepped_supply(self):
        time, dout, env, vdd = synthetic([150e-6] * 8, [350e-6] * 8)
        stepped = [supply - 0.05 if t > 8.5e-3 else supply for t, supply in zip(time, vdd)]
        lowered = [min(d, s) for d, s in zip(dout, stepped)]
        result = decode(time, lowered, env, stepped)
        self.assertEqual(result["bit_errors"], 0)
        self.assertEqual(result["extra_edges"], 0)

    def test_missing_case_fails(self):
        run = BadInput.run_script(self, self.clean, records="packet.txt 16\ndown.txt 16 step_down\n")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("bit_errors", run.stdout)

    def test_missing_or_garbled_list_fails(self):
        for records in (None, "", "packet.txt sixteen\n", "packet.txt 16 a b\n"):
            with self.subTest(records=records):
                run = BadInput.run_script(self, self.clean, records=records)
                self.assertNotEqual(run.returncode, 0)
                self.assertNotIn("bit_errors", run.stdout)


if __name__ == "__main__":
    unittest.main()
