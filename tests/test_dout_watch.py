import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dout_watch  # noqa: E402
from records import RecordError  # noqa: E402

SCRIPT = ROOT / "benches" / "dout_watch.py"
CASES = ROOT / "tests" / "cases"
# The bench's own settings (signoff/arcwake.toml).
SETTINGS = ("--hold", "5e-3", "--quiet-above-mv", "-5", "--fall-rate", "1e-3", "--taps-band-mv", "0.5",
            "--unit", "ms")
# A dip record whose settled start gives the ladder's reference; most runs add it as a case.
KNOWN = ("--case", "t_known_ms", "dout_known_dip.txt")


def run(*cases):
    arguments = [item for case in cases for item in ("--case", *case)]
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, str(SCRIPT), *SETTINGS, *arguments],
                          env=environment, capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


class Edges(unittest.TestCase):
    def test_crossing_between_samples(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        dout = [0.0, 0.0, 0.9, 1.2, 1.2]
        self.assertEqual(dout_watch.edges(time, dout, 1.2), [(1.0 + 0.6 / 0.9, True)])

    def test_a_wobble_between_the_levels_is_no_edge(self):
        time = [float(index) for index in range(8)]
        dout = [0.0, 0.5, 0.7, 0.4, 0.8, 0.3, 0.0, 0.0]
        self.assertEqual(dout_watch.edges(time, dout, 1.2), [])

    def test_edges_before_the_origin_are_left_out(self):
        time = [float(index) for index in range(6)]
        dout = [0.0, 1.2, 0.0, 0.0, 1.2, 1.2]
        self.assertEqual(dout_watch.edges(time, dout, 1.2, begin=3.0), [(3.5, True)])


class KnownAnswers(unittest.TestCase):
    def test_known_dip(self):
        # DOUT rises at 4.0 ms and falls at 12.5 ms; the supply is back at 2.01 ms.
        done = run(KNOWN[1:])
        self.assertEqual(done.returncode, 0, done.stderr)
        values = figures(done)
        self.assertAlmostEqual(values["t_known_ms"], 10.49, delta=1e-3)
        self.assertAlmostEqual(values["t_known_ms_origin"], 2.01, delta=1e-3)
        self.assertEqual(values["t_known_ms_edges"], 2)
        self.assertAlmostEqual(values["t_known_ms_ovr_min_mv"], -200, delta=1e-3)
        self.assertAlmostEqual(values["t_known_ms_ovr_end_mv"], -3, delta=1e-3)
        self.assertAlmostEqual(values["t_known_ms_taps_end_mv"], 30, delta=1e-6)

    def test_unequal_edges_in_either_order(self):
        # A 10 us glitch at 2 ms and a pulse from 4 to 9 ms, or a pulse from 2 to 7 ms and a
        # glitch at 8 ms, after a ramp that ends at 1 ms: the last edge counts, however short
        # its pulse, and each case keeps its own figure in either order on the command line.
        glitch_first = ("t_a_ms", "dout_glitch_then_pulse.txt")
        pulse_first = ("t_b_ms", "dout_pulse_then_glitch.txt")
        for cases in ((glitch_first, pulse_first), (pulse_first, glitch_first)):
            done = run(*cases)
            self.assertEqual(done.returncode, 0, done.stderr)
            values = figures(done)
            self.assertAlmostEqual(values["t_a_ms"], 8.0, delta=1e-3)
            self.assertAlmostEqual(values["t_b_ms"], 7.01, delta=1e-3)
            self.assertEqual(values["t_a_ms_edges"], 4)
            self.assertEqual(values["t_b_ms_edges"], 4)

    def test_no_edge_after_the_supply_reads_zero(self):
        # DOUT pulses during the ramp only; the tail takes the loop to its settled state.
        done = run(KNOWN[1:], ("t_ramp_ms", "dout_ramp_quiet.txt", "dout_ramp_quiet_tail.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        values = figures(done)
        self.assertEqual(values["t_ramp_ms"], 0.0)
        self.assertEqual(values["t_ramp_ms_edges"], 0)
        self.assertAlmostEqual(values["t_ramp_ms_end"], 2009, delta=0.01)

    def test_edge_in_the_tail_counts_on_the_run_clock(self):
        # A pulse from 0.95 s to 0.97 s on the tail's clock, which starts at the run's 10 ms.
        done = run(KNOWN[1:], ("t_ramp_ms", "dout_ramp_quiet.txt", "dout_ramp_tail_pulse.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        values = figures(done)
        self.assertAlmostEqual(values["t_ramp_ms"], 970 + 10 - 1, delta=0.01)
        self.assertEqual(values["t_ramp_ms_tail_edges"], 2)
        self.assertEqual(values["t_ramp_ms_edges"], 2)


class Failures(unittest.TestCase):
    def assert_fails(self, done, words):
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn(words, done.stderr)

    def test_still_switching_at_the_end(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_still_switching.txt")), "still high or switching")

    def test_ends_high(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_ends_high.txt")), "still high or switching")

    def test_loop_still_falling_towards_the_threshold(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_ramp_unsettled.txt")), "has not settled")

    def test_end_below_the_quiet_bound(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_below_quiet.txt")), "below the quiet bound")

    def test_ladder_in_a_false_state(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_false_ladder.txt")), "false state")
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_ramp_quiet.txt", "dout_ramp_tail_false_ladder.txt")),
                          "false state")

    def test_one_case_alone_cannot_show_the_ladder(self):
        self.assert_fails(run(("t_x_ms", "dout_ramp_quiet.txt", "dout_ramp_quiet_tail.txt")), "one WN - WP alone")

    def test_settled_start_that_moves(self):
        self.assert_fails(run(("t_x_ms", "dout_unsettled_start.txt")), "not the settled state")

    def test_tail_that_starts_elsewhere(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_ramp_quiet.txt", "dout_ramp_tail_elsewhere.txt")),
                          "VREF differs")

    def test_tail_on_the_run_clock(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_ramp_quiet.txt", "dout_ramp_tail_late_clock.txt")),
                          "does not start at zero")

    def test_dout_beyond_the_rails(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_beyond_rails.txt")), "beyond the rails")

    def test_garbled_record(self):
        self.assert_fails(run(("t_x_ms", "dout_garbled.txt")), "unparsed line")

    def test_missing_column(self):
        self.assert_fails(run(("t_x_ms", "dout_four_columns.txt")), "expected 6 columns")

    def test_missing_record(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "no_such_record.txt")), "no record")

    def test_missing_tail(self):
        self.assert_fails(run(KNOWN[1:], ("t_x_ms", "dout_ramp_quiet.txt", "no_such_tail.txt")), "no record")

    def test_case_with_too_many_records(self):
        self.assert_fails(run(("t_x_ms", "dout_known_dip.txt", "dout_known_dip.txt", "dout_known_dip.txt")),
                          "perhaps a tail")

    def test_short_record_for_the_hold_time(self):
        record = dout_watch.Record(str(CASES / "dout_known_dip.txt"))
        with self.assertRaises(RecordError):
            dout_watch.check_end(record, 1.2, 1.0, -5e-3, 1e-3, "long hold")


if __name__ == "__main__":
    unittest.main()
