#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
import zlib

import numpy as np

from records import RecordError
from wakeups import crossing_rate, read_spectrum, weighted_moments

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BIT = 1e-3                  # s
HOUR = 3600.0
START = 0.5e-3              # s, first bit after the model's own start
ZERO_COUNT_BOUND = 2.996    # events, 95% upper bound of a Poisson count of zero
NOISE_TOLERANCE = 0.1       # sequence rms against the spectrum's, a gross fault beyond it
PARAMETER = re.compile(r"^localparam real ([A-Z_0-9]+) = ([-+0-9.eE]+);$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
NEEDED = ["TIME_STEP", "K_RECT", "R_O", "GM1_RO", "N_SLOPE", "F_POLE", "GAIN_FOL", "TAU_FB", "V_T",
          "OUT_REST", "VREF_REST", "OUT_FLOOR", "TRIP_0", "TRIP_16", "TRIP_31", "TAU_COMP"]

# output lines of benches/records_tb.sv
PACKET_LINE = re.compile(r"^packet (\d+) (\d+) ([01x]+)$")
LANE_LINE = re.compile(r"^lane (\d+) rises (\d+)$")
NOISE_LINE = re.compile(r"^noise (\d+) (\S+) (\d+)$")
DONE_LINE = re.compile(r"^done (\d+) lanes$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class ModelRecordsError(Exception):
    pass


def dbm(amplitude):
    """Power in a 50 Ohm resistor across the input for a carrier of this amplitude."""
    return 10 * math.log10(amplitude * amplitude / (2 * 50) / 1e-3)


# INPUTS

def read_parameters(path):
    if not os.path.isfile(path):
        raise ModelRecordsError(f"no model parameters {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("//"):
                continue
            match = PARAMETER.match(line)
            if not match:
                raise ModelRecordsError(f"{path}:{number}: unparsed line {line!r}")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise ModelRecordsError(f"{path}: no {', '.join(missing)}")
    return values


def read_figures(path, names):
    if not os.path.isfile(path):
        raise ModelRecordsError(f"no log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise ModelRecordsError(f"{path} gives no {', '.join(missing)}")
    return figures


def load_spectrum(path):
    """Frequency (Hz) and noise density (V/sqrt(Hz)) of OUTAMP against VREF."""
    frequency, density, _ = read_spectrum(path)
    if min(density) <= 0:
        raise ModelRecordsError(f"{path}: the noise density must be positive to be interpolated")
    return np.array(frequency), np.array(density)


# NOISE

def spectrum_at(frequency, density, points):
    """Power density at the points, log-log between the spectrum's points and zero outside them."""
    points = np.asarray(points, dtype=float)
    power = np.zeros_like(points)
    inside = (points >= frequency[0]) & (points <= frequency[-1])
    power[inside] = np.exp(np.interp(np.log(points[inside]), np.log(frequency), np.log(density ** 2)))
    return power


def band_rms(frequency, density, low, high):
    """rms of the spectrum over low to high, each segment integrated as the power law it is."""
    total = 0.0
    power = density ** 2
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        a = max(f1, low)
        b = min(f2, high)
        if b <= a:
            continue
        exponent = math.log(power[index] / power[index - 1]) / math.log(f2 / f1)
        p1 = power[index - 1]
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(b / a)
        else:
            total += p1 * f1 / (exponent + 1) * ((b / f1) ** (exponent + 1) - (a / f1) ** (exponent + 1))
    return math.sqrt(total)


def shaped_noise(frequency, density, count, step, generator):
    """White Gaussian noise shaped in the frequency domain by the square root of the spectrum.

    White samples of unit variance have a one-sided density of 2 step, so each bin is scaled by
    sqrt(S / (2 step)).
    """
    bins = np.fft.rfftfreq(count, step)
    gain = np.sqrt(spectrum_at(frequency, density, bins) / (2 * step))
    return np.fft.irfft(np.fft.rfft(generator.standard_normal(count)) * gain, n=count)


def noise_band(frequency, count, step):
    return max(frequency[0], 1 / (count * step)), min(frequency[-1], 1 / (2 * step))


def fast_length(count):
    """Smallest length of at least count with no prime factor above 5."""
    best = None
    two = 1
    while two < 2 * count:
        three = two
        while three < 2 * count:
            five = three
            while five < count:
                five *= 5
            if best is None or five < best:
                best = five
            three *= 3
        two *= 2
    return best


def write_columns(path, table, block=20000):
    """One line a step, one column a lane."""
    line = " ".join(["%.5e"] * table.shape[1]) + "\n"
    with open(path, "w") as handle:
        for first in range(0, table.shape[0], block):
            part = table[first:first + block]
            handle.write((line * part.shape[0]) % tuple(part.ravel()))


# LANES

def pattern(length, run=0):
    """Bits of a packet: 1-0-1-0, or 1010, RUN ones, RUN zeros, 1010 as in the model bench."""
    bits = []
    for position in range(length):
        if run == 0 or position < 4:
            bits.append(position % 2 == 0)
        elif position < 4 + run:
            bits.append(True)
        elif position < 4 + 2 * run:
            bits.append(False)
        else:
            bits.append((position - 4 - 2 * run) % 2 == 0)
    return "".join("1" if bit else "0" for bit in bits)


def count_errors(sent, received):
    """Bits received wrong; an unknown DOUT is an error."""
    if len(sent) != len(received):
        raise ModelRecordsError(f"{len(received)} bits received for {len(sent)} sent")
    if set(received) - set("01x"):
        raise ModelRecordsError(f"unreadable bits {received!r}")
    return sum(1 for a, b in zip(sent, received) if a != b)


class Lane:
    def __init__(self, amplitude=0.0, interferer=0.0, start=START, first_bits=0, gap=0.0, bits=0,
                 packets=0, run=0, code=16, count_from=None, stop=None, noisy=False):
        if run and first_bits != 8 + 2 * run:
            raise ModelRecordsError(f"a run of {run} needs a packet of {8 + 2 * run} bits")
        if packets and (bits <= 0 or first_bits <= 0):
            raise ModelRecordsError("later packets need a first packet and bits")
        self.amplitude = amplitude
        self.interferer = interferer
        self.start = start
        self.first_bits = first_bits
        self.gap = gap
        self.bits = bits
        self.packets = packets
        self.run = run
        self.code = code
        self.noisy = noisy
        self.end = start + first_bits * BIT + packets * (gap + bits * BIT)
        self.count_from = start if count_from is None else count_from
        self.stop = self.end + START if stop is None else stop

    def sent(self):
        packets = [pattern(self.first_bits, self.run)] if self.first_bits else []
        return packets + [pattern(self.bits, self.run)] * self.packets

    def row(self):
        return (f"{self.amplitude:.9g} {self.interferer:.9g} {self.start:.9g} {self.first_bits} "
                f"{self.gap:.9g} {self.bits} {self.packets} {self.run} {self.code} "
                f"{self.count_from:.9g} {self.stop:.9g}")


class Result:
    def __init__(self, lane, received, rises):
        self.lane = lane
        self.received = received
        self.rises = rises
        self.errors = [count_errors(sent, got) for sent, got in zip(lane.sent(), received)]


def parse_output(text, lanes, columns):
    """Packets, rises and applied noise from a records_tb run; anything else is an error."""
    packets = [dict() for _ in lanes]
    rises = [None] * len(lanes)
    noise = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        match = PACKET_LINE.match(line)
        if match:
            lane, packet = int(match.group(1)), int(match.group(2))
            if lane >= len(lanes) or packet in packets[lane]:
                raise ModelRecordsError(f"line {number}: unexpected packet {line!r}")
            packets[lane][packet] = match.group(3)
            continue
        match = LANE_LINE.match(line)
        if match:
            lane = int(match.group(1))
            if lane >= len(lanes) or rises[lane] is not None:
                raise ModelRecordsError(f"line {number}: unexpected lane {line!r}")
            rises[lane] = int(match.group(2))
            continue
        match = NOISE_LINE.match(line)
        if match:
            column = int(match.group(1))
            try:
                squares = float(match.group(2))
            except ValueError:
                squares = float("nan")
            if not math.isfinite(squares):
                raise ModelRecordsError(f"line {number}: unparsed line {line!r}")
            noise[column] = (squares, int(match.group(3)))
            continue
        match = DONE_LINE.match(line)
        if match and int(match.group(1)) == len(lanes):
            done = True
            continue
        raise ModelRecordsError(f"line {number}: unparsed line {line!r}")
    if not done:
        raise ModelRecordsError("the run did not finish")
    results = []
    for index, lane in enumerate(lanes):
        expected = len(lane.sent())
        if rises[index] is None or sorted(packets[index]) != list(range(expected)):
            raise ModelRecordsError(f"lane {index} reported {len(packets[index])} of {expected} "
                                    f"packets{'' if rises[index] is not None else ' and no rises'}")
        results.append(Result(lane, [packets[index][packet] for packet in range(expected)],
                              rises[index]))
    if sorted(noise) != list(range(columns)):
        raise ModelRecordsError(f"noise reported for {len(noise)} of {columns} columns")
    return results, noise


# RUNS

class NoiseFile:
    def __init__(self, path, columns, rows, spectrum_rms, generated_rms, band, seed):
        self.path = path
        self.columns = columns
        self.rows = rows
        self.spectrum_rms = spectrum_rms
        self.generated_rms = generated_rms
        self.band = band
        self.seed = seed


class Runner:
    def __init__(self, arguments, parameters, frequency, density, report):
        self.out = arguments.out
        self.model_dir = arguments.model
        self.seed = arguments.seed
        self.timeout = arguments.timeout
        self.parameters = parameters
        self.step = parameters["TIME_STEP"]
        self.frequency = frequency
        self.density = density
        self.report = report
        self.lock = threading.Lock()
        self.binaries = {}
        self.noise_files = {}
        self.noise_locks = {}
        self.checks = []
        self.model_seconds = 0.0
        self.processes = set()
        self.stopping = False
        for folder in ("runs", "noise", "bin"):
            os.makedirs(os.path.join(self.out, folder), exist_ok=True)

    def binary(self, lanes, columns):
        key = (lanes, columns)
        with self.lock:
            if key in self.binaries:
                return self.binaries[key]
            path = os.path.join(self.out, "bin", f"records_{lanes}_{columns}.vvp")
            command = ["iverilog", "-g2012", "-o", path, "-s", "records_tb",
                       "-P", f"records_tb.LANES={lanes}", "-P", f"records_tb.NOISE_COLUMNS={columns}",
                       "-I", self.model_dir, os.path.join(ROOT, "rtl", "arcwake_model.sv"),
                       os.path.join(ROOT, "benches", "records_tb.sv")]
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0:
                raise ModelRecordsError(f"iverilog failed: {result.stderr.strip()}")
            self.binaries[key] = path
            return path

    def noise(self, name, columns, duration):
        """One seeded sequence of columns x rows, cut into a column for each lane, made once."""
        with self.lock:
            lock = self.noise_locks.setdefault(name, threading.Lock())
        with lock:
            if name in self.noise_files:
                return self.noise_files[name]
            rows = int(math.ceil(duration / self.step)) + 4
            seed = [self.seed, zlib.crc32(name.encode())]
            generator = np.random.default_rng(np.random.SeedSequence(seed))
            count = columns * rows
            length = fast_length(count)
            sequence = shaped_noise(self.frequency, self.density, length, self.step, generator)[:count]
            band = noise_band(self.frequency, length, self.step)
            path = os.path.join(self.out, "noise", f"{name}.txt")
            write_columns(path, sequence.reshape(columns, rows).T)
            noise = NoiseFile(path, columns, rows, band_rms(self.frequency, self.density, *band),
                              float(np.sqrt(np.mean(sequence ** 2))), band, seed)
            if abs(noise.generated_rms / noise.spectrum_rms - 1) > NOISE_TOLERANCE:
                raise ModelRecordsError(f"noise {name}: {noise.generated_rms * 1e6:.1f} uV rms against "
                                        f"{noise.spectrum_rms * 1e6:.1f} uV in the spectrum")
            self.noise_files[name] = noise
            self.report(f"noise {name}: {columns} x {rows} steps, seed {seed}, band {band[0]:.3g} to "
                        f"{band[1]:.3g} Hz, spectrum {noise.spectrum_rms * 1e6:.1f} uV rms, "
                        f"sequence {noise.generated_rms * 1e6:.1f} uV rms "
                        f"({noise.generated_rms / noise.spectrum_rms:.4f})")
            return noise

    def run(self, name, lanes, noise=None):
        if noise is not None and noise.columns not in (1, len(lanes)):
            raise ModelRecordsError(f"{name}: {noise.columns} noise columns for {len(lanes)} lanes")
        columns = 0 if noise is None else noise.columns
        duration = max(lane.stop for lane in lanes)
        if noise is not None and noise.rows * self.step < duration + self.step:
            raise ModelRecordsError(f"{name}: the noise file is shorter than the run")
        folder = os.path.join(self.out, "runs", name)
        os.makedirs(folder, exist_ok=True)
        table = os.path.join(folder, "lanes.txt")
        with open(table, "w") as handle:
            for lane in lanes:
                handle.write(lane.row() + "\n")
        command = ["vvp", "-n", self.binary(len(lanes), columns), f"+lanes={table}"]
        if noise is not None:
            command.append(f"+noise={noise.path}")
        log = os.path.join(folder, "output.log")
        began = time.time()
        with open(log, "w") as output:
            with self.lock:
                if self.stopping:
                    raise ModelRecordsError(f"{name}: not started after a failure")
                process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT)
                self.processes.add(process)
            try:
                returncode = process.wait(timeout=self.timeout)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                raise ModelRecordsError(f"{name}: vvp ran out of time ({log})") from None
            finally:
                with self.lock:
                    self.processes.discard(process)
        with open(log) as handle:
            text = handle.read()
        if returncode != 0:
            last = text.strip().splitlines()[-2:]
            raise ModelRecordsError(f"{name}: vvp stopped with {returncode} ({log}): "
                                    + " / ".join(last))
        try:
            results, applied = parse_output(text, lanes, columns)
        except ModelRecordsError as error:
            raise ModelRecordsError(f"{name}: {error} ({log})") from None
        with self.lock:
            self.model_seconds += duration * len(lanes)
        if noise is not None:
            squares = sum(value for value, _ in applied.values())
            steps = sum(count for _, count in applied.values())
            applied_rms = math.sqrt(squares / steps)
            if abs(applied_rms / noise.generated_rms - 1) > 0.02:
                raise ModelRecordsError(f"{name}: the run read {applied_rms * 1e6:.1f} uV rms from a "
                                        f"sequence of {noise.generated_rms * 1e6:.1f} uV ({log})")
            self.checks.append((name, noise, applied_rms))
        self.report(f"run {name}: {len(lanes)} lanes, {duration:.4g} s, {time.time() - began:.0f} s")
        return results

    def stop(self):
        """Ends this driver's own Icarus runs after a failure."""
        with self.lock:
            self.stopping = True
            for process in self.processes:
                process.kill()

    def remove_noise(self):
        for noise in self.noise_files.values():
            if os.path.exists(noise.path):
                os.remove(noise.path)


# RECORDS

def trip(parameters, code):
    """The model's trip level of a code, OUTAMP - VREF, V."""
    if code < 16:
        return parameters["TRIP_16"] + (parameters["TRIP_16"] - parameters["TRIP_0"]) / 16 * (code - 16)
    return parameters["TRIP_16"] + (parameters["TRIP_31"] - parameters["TRIP_16"]) / 15 * (code - 16)


def packet_errors(results, packet=None):
    bits = errors = 0
    for result in results:
        chosen = range(len(result.errors)) if packet is None else [packet]
        for index in chosen:
            bits += len(result.received[index])
            errors += result.errors[index]
    return bits, errors


def grouped(lanes, ratio=1.6):
    """Lanes in runs of similar length, since every lane of a run steps until the last one ends."""
    ordered = sorted(lanes, key=lambda lane: lane.stop)
    groups = []
    for lane in ordered:
        if groups and lane.stop <= ratio * groups[-1][0].stop:
            groups[-1].append(lane)
        else:
            groups.append([lane])
    return groups


def run_grouped(runner, name, lanes, noisy):
    results = {}
    for number, group in enumerate(grouped(lanes)):
        tag = f"{name}_group{number}"
        noise = runner.noise(tag, len(group), group[-1].stop) if noisy else None
        for lane, result in zip(group, runner.run(tag, group, noise)):
            results[id(lane)] = result
    return [results[id(lane)] for lane in lanes]


def longest_clean(sizes, by_size):
    """Largest size below the first one at which any lane had an error, and that first one."""
    longest = None
    for size in sizes:
        if any(sum(result.errors) for result in by_size[size]):
            return longest, size
        longest = size
    return longest, None


# bit error rate
BER_LEVELS = [1.5e-3, 2e-3, 2.5e-3, 3e-3, 3.5e-3, 4e-3, 4.5e-3, 4.75e-3, 5e-3, 5.25e-3, 5.5e-3,
              5.75e-3, 6e-3]
BER_MORE_LEVELS = [6.5e-3, 7e-3, 7.5e-3, 8e-3]   # two at a time, only until the rate is reached
BER_BATCHES = [200, 350, 350, 350]
BER_ENOUGH_ERRORS = 100


def ber_level(runner, amplitude):
    """One 16-bit packet a lane from rest; the same noise lanes at every level."""
    bits = errors = 0
    for batch, count in enumerate(BER_BATCHES):
        if errors >= BER_ENOUGH_ERRORS:
            break
        lanes = [Lane(amplitude=amplitude, first_bits=16, noisy=True) for _ in range(count)]
        noise = runner.noise(f"ber_batch{batch}", count, lanes[0].stop)
        results = runner.run(f"ber_{amplitude * 1e3:.2f}mv_batch{batch}", lanes, noise)
        more_bits, more_errors = packet_errors(results)
        bits += more_bits
        errors += more_errors
    return amplitude, bits, errors


def ber_crossing(levels, target=1e-3):
    """The two levels around the target rate and the level between them, log-linear in the rate;
    None for that level where the upper one counted no error."""
    for (low, low_bits, low_errors), (high, high_bits, high_errors) in zip(levels, levels[1:]):
        low_rate, high_rate = low_errors / low_bits, high_errors / high_bits
        if low_rate > target >= high_rate:
            if high_rate == 0:
                return low, high, None
            share = math.log(low_rate / target) / math.log(low_rate / high_rate)
            return low, high, low + share * (high - low)
    return None


# false wake-ups
def wakeup_lanes(codes, seconds):
    return [Lane(code=code, count_from=1e-3, stop=1e-3 + seconds) for code in codes]


def wakeup_half(runner, codes, seconds):
    lanes = wakeup_lanes(codes, seconds)
    noise = runner.noise("wakeups", 1, lanes[0].stop)
    return runner.run(f"wakeups_codes{codes[0]}_{codes[-1]}", lanes, noise)


def model_rice(parameters, frequency, density, code):
    """Rice's estimate on the model: the spectrum through the model's comparator pole, against the
    distance from the model's rest level of OUTAMP - VREF to the code's trip level."""
    corner = 1 / (2 * math.pi * parameters["TAU_COMP"])
    response = [1 / math.sqrt(1 + (f / corner) ** 2) for f in frequency]
    variance, f0 = weighted_moments(list(frequency), list(density), response)
    distance = parameters["OUT_REST"] - parameters["VREF_REST"] - trip(parameters, code)
    return crossing_rate(variance, f0, distance), math.sqrt(variance), f0, distance


# packet length, spacing and runs at 7 mV
PACKET_LEVEL = 7e-3
LENGTHS = [16, 32, 48, 64, 96, 128, 192, 256, 320, 400, 600, 800, 1000, 2000]
LENGTHS_NOISY = [16, 32, 48, 64, 96, 128, 192, 256, 320, 400]
LENGTH_TRIALS = 10
LENGTH_CAP = 400
GAPS = [0, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 30e-3, 50e-3, 75e-3, 100e-3, 150e-3, 200e-3]
GAP_TRIALS = 6
RUNS = [8, 12, 16, 24, 32, 48, 64, 96]
RUN_TRIALS = 10


def by_trial(sizes, trials, results):
    return {size: results[index * trials:(index + 1) * trials] for index, size in enumerate(sizes)}


def packet_lengths(runner, noisy):
    sizes = LENGTHS_NOISY if noisy else LENGTHS
    trials = LENGTH_TRIALS if noisy else 1
    lanes = [Lane(amplitude=PACKET_LEVEL, first_bits=size, noisy=noisy)
             for size in sizes for _ in range(trials)]
    results = run_grouped(runner, "length_noise" if noisy else "length", lanes, noisy)
    return sizes, by_trial(sizes, trials, results)


def spacings(runner, first, noisy):
    trials = GAP_TRIALS if noisy else 1
    lanes = [Lane(amplitude=PACKET_LEVEL, first_bits=first, gap=gap, bits=16, packets=1, noisy=noisy)
             for gap in GAPS for _ in range(trials)]
    results = run_grouped(runner, "spacing_noise" if noisy else "spacing", lanes, noisy)
    return by_trial(GAPS, trials, results)


def shortest_gap(by_gap):
    """Shortest gap from which the second packet had no error at that gap and every longer one."""
    shortest = None
    for gap in reversed(GAPS):
        if any(result.errors[1] for result in by_gap[gap]):
            break
        shortest = gap
    return shortest


def equal_runs(runner, noisy):
    trials = RUN_TRIALS if noisy else 1
    lanes = [Lane(amplitude=PACKET_LEVEL, first_bits=8 + 2 * run, run=run, noisy=noisy)
             for run in RUNS for _ in range(trials)]
    results = run_grouped(runner, "runs_noise" if noisy else "runs", lanes, noisy)
    return by_trial(RUNS, trials, results)


# interferer
INTERFERER_SIGNALS = [math.sqrt(2 * 50 * 1e-3 * 10 ** (-27 / 10)), 7e-3]
INTERFERER_RATIOS = [0, 3, 6, 9, 12, 15, 18, 22, 26]
INTERFERER_SETTLE = 2.0     # s of interferer alone before the first packet
INTERFERER_SPACING = 0.1    # s between packets
SCREEN_PACKETS = 5
CONFIRM_PACKETS = 200
CONFIRM_ATTEMPTS = 4


def interferer_lane(amplitude, ratio, packets):
    return Lane(amplitude=amplitude, interferer=amplitude * 10 ** (ratio / 20),
                start=INTERFERER_SETTLE, first_bits=16, gap=INTERFERER_SPACING, bits=16,
                packets=packets - 1, noisy=True)


def clean_from_bottom(screened):
    """Ratios that passed, each with every lower ratio passing too."""
    clean = []
    for ratio in sorted(screened):
        if screened[ratio][1] > 0:
            break
        clean.append(ratio)
    return clean


def interferer(runner, amplitude):
    """Screening with a few packets a ratio and 1 dB steps below the first failure, then the
    largest clean ratio with enough bits to resolve 1e-3, 1 dB lower each time that it misses."""
    tag = f"interferer_{amplitude * 1e3:.1f}mv"
    screened = {}

    def screen(ratios, name):
        lanes = [interferer_lane(amplitude, ratio, SCREEN_PACKETS) for ratio in ratios]
        noise = runner.noise(name, len(lanes), lanes[0].stop)
        for ratio, result in zip(ratios, runner.run(name, lanes, noise)):
            screened[ratio] = packet_errors([result])

    screen(INTERFERER_RATIOS, f"{tag}_screen")
    clean = clean_from_bottom(screened)
    if clean and clean[-1] != INTERFERER_RATIOS[-1]:
        failed = min(ratio for ratio in INTERFERER_RATIOS if ratio > clean[-1])
        between = list(range(clean[-1] + 1, failed))
        if between:
            screen(between, f"{tag}_refine")
        clean = clean_from_bottom(screened)
    confirmed = []
    if clean:
        for attempt in range(CONFIRM_ATTEMPTS):
            ratio = clean[-1] - attempt
            if ratio < 0:
                break
            lane = interferer_lane(amplitude, ratio, CONFIRM_PACKETS)
            name = f"{tag}_confirm{attempt}"
            noise = runner.noise(name, 1, lane.stop)
            bits, errors = packet_errors(runner.run(name, [lane], noise))
            confirmed.append((ratio, bits, errors))
            if errors <= 1e-3 * bits:
                break
    return amplitude, screened, confirmed


# largest input
def largest_levels():
    """7 mV up to 1 V in 0.5 dB steps."""
    levels = []
    while not levels or levels[-1] < 1.0:
        levels.append(PACKET_LEVEL * 10 ** (len(levels) / 40))
    return levels


def largest(runner, noisy):
    levels = largest_levels()
    lanes = [Lane(amplitude=level, first_bits=16, noisy=noisy) for level in levels]
    name = "largest_noise" if noisy else "largest"
    noise = runner.noise(name, len(lanes), lanes[0].stop) if noisy else None
    return levels, runner.run(name, lanes, noise)


def highest_clean(levels, results):
    """Highest level below the first failure, that failure, and any higher level that passes."""
    for index, result in enumerate(results):
        if sum(result.errors):
            later = [level for level, later in zip(levels[index:], results[index:])
                     if not sum(later.errors)]
            return (levels[index - 1] if index else None), levels[index], later
    return levels[-1], None, []


# REPORT

def mv(amplitude):
    return f"{amplitude * 1e3:.3g} mV ({dbm(amplitude):.1f} dBm)"


def bound_text(count, seconds):
    if count:
        return f"{count / seconds * HOUR:.3g}"
    return f"< {ZERO_COUNT_BOUND / seconds * HOUR:.3g} (bound)"


def write_report(runner, arguments, outcome, figures, report):
    parameters = runner.parameters
    lines = []
    add = lines.append

    add("NOISE SEQUENCES, the spectrum's rms over each sequence's band against the sequence's")
    add("| sequence | lanes x steps | seed | band (Hz) | spectrum (uV) | sequence (uV) | ratio | as read by the runs (uV) |")
    add("|---|---|---|---|---|---|---|---|")
    applied = {}
    for _, noise, rms in runner.checks:
        applied.setdefault(noise.path, []).append(rms)
    ratios = []
    for name, noise in sorted(runner.noise_files.items()):
        ratio = noise.generated_rms / noise.spectrum_rms
        ratios.append(ratio)
        read = applied.get(noise.path, [])
        read_text = (f"{min(read) * 1e6:.1f} to {max(read) * 1e6:.1f}" if read else "not used")
        add(f"| {name} | {noise.columns} x {noise.rows} | {noise.seed[0]}, {noise.seed[1]} | "
            f"{noise.band[0]:.3g} to {noise.band[1]:.3g} | {noise.spectrum_rms * 1e6:.1f} | "
            f"{noise.generated_rms * 1e6:.1f} | {ratio:.4f} | {read_text} |")
    if ratios:
        figures["noise_rms_ratio_min"] = min(ratios)
        figures["noise_rms_ratio_max"] = max(ratios)

    if "ber" in outcome:
        levels = outcome["ber"]
        add("")
        add("BIT ERROR RATE, one 16-bit 1-0-1-0 packet a lane from rest, code 10000b, with noise")
        add("| level | bits | errors | bit error rate |")
        add("|---|---|---|---|")
        for amplitude, bits, errors in levels:
            rate = f"{errors / bits:.3g}" if errors else f"< {ZERO_COUNT_BOUND / bits:.2g} (bound)"
            add(f"| {mv(amplitude)} | {bits} | {errors} | {rate} |")
        crossing = ber_crossing(levels)
        if crossing is None:
            add("The bit error rate does not fall through 1e-3 inside the levels.")
        else:
            low, high, level = crossing
            if level is None:
                add(f"1e-3 lies between {mv(low)} and {mv(high)}; the upper level counted no error.")
                figures["ber_1e3_above_mv"] = low * 1e3
                figures["ber_1e3_at_most_mv"] = high * 1e3
            else:
                add(f"1e-3 at {mv(level)}, log-linear between {mv(low)} and {mv(high)}.")
                figures["ber_1e3_mv"] = level * 1e3
                figures["ber_1e3_dbm"] = dbm(level)

    if "wakeups" in outcome:
        results = outcome["wakeups"]
        seconds = arguments.wakeup_seconds
        add("")
        add(f"FALSE WAKE-UPS, DOUT rises over {seconds:g} s a code, no carrier, one noise sequence "
            f"for every code")
        add("| code | trip (mV) | distance (mV) | rises | rate (1/s) | rate (1/h) | Rice on the model (1/h) |")
        add("|---|---|---|---|---|---|---|")
        for code, result in enumerate(results):
            rate, sigma, f0, distance = model_rice(parameters, runner.frequency, runner.density, code)
            per_second = f"{result.rises / seconds:.3g}" if result.rises else "0"
            add(f"| {code} | {trip(parameters, code) * 1e3:.2f} | {distance * 1e3:.2f} | {result.rises} | "
                f"{per_second} | {bound_text(result.rises, seconds)} | {rate * HOUR:.3g} |")
        add(f"Model comparator: sigma {sigma * 1e3:.3f} mV, f0 {f0:.0f} Hz, rest offset "
            f"{(parameters['OUT_REST'] - parameters['VREF_REST']) * 1e3:.2f} mV.")
        add(f"Noise bench at the reset code: threshold {figures['noise_vth_reset_mv']:.2f} mV, "
            f"Rice estimate {figures['noise_wakeups_reset_per_hour']:.3g} an hour; counted code "
            f"{figures['noise_check_code']:.0f}: estimate {figures['noise_rate_check_hz']:.3g}/s, "
            f"counted {figures['noise_rate_counted_hz']:.3g}/s.")
        figures["wakeups_reset_rises"] = results[16].rises
        figures["wakeups_reset_per_hour"] = results[16].rises / seconds * HOUR
        figures["wakeups_reset_bound_per_hour"] = ZERO_COUNT_BOUND / seconds * HOUR
        figures["wakeups_seconds_per_code"] = seconds
        figures["wakeups_lowest_counting_code"] = min(
            [code for code, result in enumerate(results) if result.rises] or [-1])

    if "length" in outcome:
        add("")
        add(f"PACKET LENGTH at {mv(PACKET_LEVEL)}, one packet from rest, code 10000b")
        for noisy in (False, True):
            sizes, by_size = outcome["length_noise" if noisy else "length"]
            trials = len(by_size[sizes[0]])
            add(f"{'with noise, ' + str(trials) + ' lanes a length' if noisy else 'without noise'}:")
            add("| bits | lanes without error | errors in all lanes |")
            add("|---|---|---|")
            for size in sizes:
                clean = sum(1 for result in by_size[size] if not sum(result.errors))
                add(f"| {size} | {clean} of {len(by_size[size])} | "
                    f"{sum(sum(result.errors) for result in by_size[size])} |")
            longest, first = longest_clean(sizes, by_size)
            name = "longest_packet_noise_bits" if noisy else "longest_packet_bits"
            figures[name] = longest if longest is not None else 0
            add(f"Longest without error: {longest} bits"
                + (f", first error at {first} bits." if first else f" (the longest tried)."))

    if "spacing" in outcome:
        first = outcome["spacing_first"]
        add("")
        add(f"SPACING after a {first}-bit packet at {mv(PACKET_LEVEL)}, then a 16-bit packet")
        for noisy in (False, True):
            by_gap = outcome["spacing_noise" if noisy else "spacing"]
            trials = len(by_gap[GAPS[0]])
            add(f"{'with noise, ' + str(trials) + ' lanes a gap' if noisy else 'without noise'}:")
            add("| gap (ms) | second packet without error | its errors | first packet's errors |")
            add("|---|---|---|---|")
            for gap in GAPS:
                results = by_gap[gap]
                clean = sum(1 for result in results if not result.errors[1])
                add(f"| {gap * 1e3:g} | {clean} of {len(results)} | "
                    f"{sum(result.errors[1] for result in results)} | "
                    f"{sum(result.errors[0] for result in results)} |")
            shortest = shortest_gap(by_gap)
            name = "shortest_gap_noise_ms" if noisy else "shortest_gap_ms"
            figures[name] = shortest * 1e3 if shortest is not None else float("nan")
            add(f"Shortest gap: {'none of those tried' if shortest is None else f'{shortest * 1e3:g} ms'}.")

    if "runs" in outcome:
        add("")
        add(f"RUNS OF EQUAL BITS at {mv(PACKET_LEVEL)}: 1010, RUN ones, RUN zeros, 1010")
        add(f"The model bench printed max_run_bits = {figures['model_max_run_bits']:.0f}.")
        for noisy in (False, True):
            by_run = outcome["runs_noise" if noisy else "runs"]
            trials = len(by_run[RUNS[0]])
            add(f"{'with noise, ' + str(trials) + ' lanes a run' if noisy else 'without noise'}:")
            add("| run (bits) | lanes without error | errors in all lanes |")
            add("|---|---|---|")
            for run in RUNS:
                clean = sum(1 for result in by_run[run] if not sum(result.errors))
                add(f"| {run} | {clean} of {len(by_run[run])} | "
                    f"{sum(sum(result.errors) for result in by_run[run])} |")
            longest, first = longest_clean(RUNS, by_run)
            figures["longest_run_noise_bits" if noisy else "longest_run_bits"] = longest or 0
            add(f"Longest run without error: {longest} bits.")

    if "interferer" in outcome:
        add("")
        add(f"CW INTERFERER 100 kHz above the carrier, on {INTERFERER_SETTLE:g} s before 16-bit packets "
            f"{INTERFERER_SPACING * 1e3:g} ms apart, with noise")
        limit = math.sqrt(parameters["GM1_RO"] / parameters["R_O"] * parameters["N_SLOPE"]
                          * parameters["V_T"] / parameters["K_RECT"])
        figures["model_cancel_limit_mv"] = limit * 1e3
        add(f"The model's gate can cancel a rectified current up to g_m1 n V_T, that of a carrier of "
            f"{mv(limit)}.")
        for amplitude, screened, confirmed in outcome["interferer"]:
            add(f"signal {mv(amplitude)}:")
            add("| interferer over signal (dB) | interferer | bits | errors |")
            add("|---|---|---|---|")
            for ratio in sorted(screened):
                bits, errors = screened[ratio]
                add(f"| {ratio} | {mv(amplitude * 10 ** (ratio / 20))} | {bits} | {errors} |")
            for ratio, bits, errors in confirmed:
                add(f"| {ratio} (long run) | {mv(amplitude * 10 ** (ratio / 20))} | {bits} | {errors} |")
            good = [ratio for ratio, bits, errors in confirmed if errors <= 1e-3 * bits]
            name = f"interferer_ratio_db_{amplitude * 1e3:.1f}mv".replace(".", "p")
            figures[name] = good[0] if good else float("nan")
            add(f"Largest ratio with a bit error rate of at most 1e-3: "
                f"{f'{good[0]} dB' if good else 'none found'}.")

    if "largest" in outcome:
        add("")
        add("LARGEST INPUT, one 16-bit 1-0-1-0 packet from rest, 0.5 dB steps from 7 mV to 1 V")
        for noisy in (False, True):
            levels, results = outcome["largest_noise" if noisy else "largest"]
            highest, first, later = highest_clean(levels, results)
            name = "largest_input_noise" if noisy else "largest_input"
            label = "with noise" if noisy else "without noise"
            if highest is None:
                add(f"{label}: the lowest level already fails.")
                figures[f"{name}_mv"] = float("nan")
                continue
            figures[f"{name}_mv"] = highest * 1e3
            figures[f"{name}_dbm"] = dbm(highest)
            text = f"{label}: highest clean {mv(highest)}"
            if first is not None:
                errors = sum(results[levels.index(first)].errors)
                text += f", {errors} errors at {mv(first)}"
                if later:
                    text += f", clean again at {len(later)} higher levels up to {mv(later[-1])}"
            else:
                text += " (the highest tried)"
            add(text + ".")
            if first is not None:
                failed = results[levels.index(first)]
                add(f"  sent {failed.lane.sent()[0]}, received {failed.received[0]}")

    add("")
    add(f"Model time simulated: {runner.model_seconds:.1f} lane-seconds.")
    figures["model_lane_seconds"] = runner.model_seconds
    for line in lines:
        report(line)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", required=True, help="the model bench's folder with model_parameters.svh")
    parser.add_argument("--noise", required=True, help="the noise bench's folder with spectrum.txt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--wakeup-seconds", type=float, default=10.0)
    parser.add_argument("--timeout", type=float, default=3600.0, help="s for each Icarus run")
    parser.add_argument("--only", help="comma-separated: ber,wakeups,length,runs,interferer,largest")
    parser.add_argument("--keep-noise", action="store_true")
    arguments = parser.parse_args()
    chosen = ["ber", "wakeups", "length", "runs", "interferer", "largest"]
    if arguments.only:
        unknown = set(arguments.only.split(",")) - set(chosen)
        if unknown:
            parser.error(f"unknown records {', '.join(sorted(unknown))}")
        chosen = [name for name in chosen if name in arguments.only.split(",")]

    os.makedirs(arguments.out, exist_ok=True)
    results_path = os.path.join(arguments.out, "results.txt")
    if os.path.exists(results_path):
        os.remove(results_path)
    log = open(os.path.join(arguments.out, "records.log"), "w")
    printing = threading.Lock()

    def report(line):
        with printing:
            print(line, flush=True)
            log.write(line + "\n")
            log.flush()

    began = time.time()
    runner = None
    try:
        parameters = read_parameters(os.path.join(arguments.model, "model_parameters.svh"))
        model_figures = read_figures(os.path.join(arguments.model, "command.log"), ["max_run_bits"])
        noise_figures = read_figures(os.path.join(arguments.noise, "post.log"),
                                     ["wakeups_reset_per_hour", "rate_check_hz", "rate_counted_hz"])
        bench_figures = read_figures(os.path.join(arguments.noise, "run.log"),
                                     ["vth_reset_mv", "check_code"])
        frequency, density = load_spectrum(os.path.join(arguments.noise, "spectrum.txt"))
        figures = {
            "model_max_run_bits": model_figures["max_run_bits"],
            "noise_wakeups_reset_per_hour": noise_figures["wakeups_reset_per_hour"],
            "noise_rate_check_hz": noise_figures["rate_check_hz"],
            "noise_rate_counted_hz": noise_figures["rate_counted_hz"],
            "noise_vth_reset_mv": abs(bench_figures["vth_reset_mv"]),
            "noise_check_code": bench_figures["check_code"],
        }
        report(f"model {os.path.abspath(arguments.model)}")
        report(f"noise {os.path.abspath(arguments.noise)}")
        report(f"seed {arguments.seed}, time step {parameters['TIME_STEP'] * 1e6:g} us")
        runner = Runner(arguments, parameters, frequency, density, report)

        outcome = {}
        pool = concurrent.futures.ThreadPoolExecutor(arguments.jobs)
        try:
            futures = {}
            if "wakeups" in chosen:
                codes = list(range(32))
                futures["wakeups"] = [pool.submit(wakeup_half, runner, part, arguments.wakeup_seconds)
                                      for part in (codes[16:], codes[:16])]
            if "interferer" in chosen:
                futures["interferer"] = [pool.submit(interferer, runner, amplitude)
                                         for amplitude in INTERFERER_SIGNALS]
            if "length" in chosen:
                futures["length"] = pool.submit(packet_lengths, runner, False)
                futures["length_noise"] = pool.submit(packet_lengths, runner, True)
            if "ber" in chosen:
                futures["ber"] = [pool.submit(ber_level, runner, level) for level in BER_LEVELS]
            if "runs" in chosen:
                futures["runs"] = pool.submit(equal_runs, runner, False)
                futures["runs_noise"] = pool.submit(equal_runs, runner, True)
            if "largest" in chosen:
                futures["largest"] = pool.submit(largest, runner, False)
                futures["largest_noise"] = pool.submit(largest, runner, True)
            if "length" in chosen:
                sizes, by_size = futures["length"].result()
                longest, _ = longest_clean(sizes, by_size)
                if not longest:
                    raise ModelRecordsError("no packet length was received without error")
                first = min(longest, LENGTH_CAP)
                outcome["spacing_first"] = first
                futures["spacing"] = pool.submit(spacings, runner, first, False)
                futures["spacing_noise"] = pool.submit(spacings, runner, first, True)
            if "ber" in chosen:
                levels = [future.result() for future in futures.pop("ber")]
                more = list(BER_MORE_LEVELS)
                while more and ber_crossing(levels) is None and levels[-1][2] > 1e-3 * levels[-1][1]:
                    pair = [pool.submit(ber_level, runner, level) for level in more[:2]]
                    levels += [future.result() for future in pair]
                    more = more[2:]
                outcome["ber"] = levels
            for name, future in futures.items():
                if isinstance(future, list):
                    outcome[name] = [item.result() for item in future]
                else:
                    outcome[name] = future.result()
        except BaseException:
            runner.stop()
            raise
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
        if "wakeups" in outcome:
            upper, lower = outcome["wakeups"]
            outcome["wakeups"] = lower + upper

        write_report(runner, arguments, outcome, figures, report)
    except (ModelRecordsError, RecordError, OSError) as error:
        report(f"model_records: {error}")
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    finally:
        if runner is not None and not arguments.keep_noise:
            runner.remove_noise()

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_seconds"] = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    figures["wall_seconds"] = time.time() - began
    report("")
    with open(results_path, "w") as handle:
        handle.write("# Generated by benches/model_records.py; figures from the real-number model.\n")
        for name, value in figures.items():
            line = f"{name} = {value:.6g}"
            handle.write(line + "\n")
            report(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
