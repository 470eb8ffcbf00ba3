#!/usr/bin/env python3
import argparse
import math
import os
import sys

from records import RecordError, read_columns

HOUR = 3600.0


def read_spectrum(path):
    """Columns: frequency, noise density (V/sqrt(Hz)), magnitude of the comparator's response."""
    frequency, (density, response) = read_columns(path, 2)
    if frequency[0] <= 0:
        raise RecordError(f"{path}: frequencies must be positive")
    if min(response) <= 0:
        raise RecordError(f"{path}: the comparator's response is not positive everywhere")
    if min(density) < 0:
        raise RecordError(f"{path}: negative noise density")
    return frequency, density, response


def read_thresholds(path):
    """Lines of 'name millivolts'; a threshold is a distance from VREF, so its sign is dropped."""
    if not os.path.isfile(path):
        raise RecordError(f"no record {path}")
    thresholds = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 2:
                    raise ValueError
                value = float(fields[1])
            except ValueError:
                raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if not math.isfinite(value) or value == 0:
                raise RecordError(f"{path}:{number}: no threshold in {line.strip()!r}")
            thresholds[fields[0]] = abs(value) * 1e-3
    if not thresholds:
        raise RecordError(f"{path}: no thresholds")
    return thresholds


def integrate(x, y):
    return sum((x[i] - x[i - 1]) * (y[i] + y[i - 1]) / 2 for i in range(1, len(x)))


def weighted_moments(frequency, density, response):
    """Variance and Rice's f0 of the noise as the comparator sees it.

    The power spectrum is weighted by the squared response, normalised to its value at the
    lowest frequency, so the comparator's own bandwidth sets the band.
    """
    reference = response[0]
    power = [(d * r / reference) ** 2 for d, r in zip(density, response)]
    variance = integrate(frequency, power)
    if variance <= 0:
        raise RecordError("the weighted noise has no power")
    second = integrate(frequency, [f * f * p for f, p in zip(frequency, power)])
    return variance, math.sqrt(second / variance)


def crossing_rate(variance, f0, level):
    """Rice's formula: crossings a second of a level, in one direction, by Gaussian noise."""
    return f0 * math.exp(-level * level / (2 * variance))


def band_edge(frequency, response):
    """Frequency at which the response has fallen 3 dB below its low-frequency value."""
    corner = response[0] / math.sqrt(2)
    for index in range(1, len(frequency)):
        if response[index] <= corner:
            low, high = response[index - 1], response[index]
            share = (math.log(low) - math.log(corner)) / (math.log(low) - math.log(high))
            return math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    raise RecordError("the comparator's response never falls by 3 dB inside the record")


def count_rises(time, values, supply, start, stop):
    """Rising crossings of half the supply inside [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"the window {start:.6g} to {stop:.6g} s does not lie inside the record")
    rises = 0
    for index in range(1, len(time)):
        if start <= time[index] <= stop:
            if values[index - 1] < supply[index - 1] / 2 <= values[index]:
                rises += 1
    return rises


def estimate(arguments):
    frequency, density, response = read_spectrum(arguments.spectrum)
    thresholds = read_thresholds(arguments.thresholds)
    variance, f0 = weighted_moments(frequency, density, response)
    figures = {
        "comparator_band_hz": band_edge(frequency, response),
        "sigma_weighted_mv": math.sqrt(variance) * 1e3,
        "f0_hz": f0,
    }
    for name, level in thresholds.items():
        rate = crossing_rate(variance, f0, level)
        figures[f"rate_{name}_hz"] = rate
        figures[f"wakeups_{name}_per_hour"] = rate * HOUR
    return figures


def count(arguments):
    figures = estimate(arguments)
    if "rate_check_hz" not in figures:
        raise RecordError(f"{arguments.thresholds}: no 'check' threshold")
    time, (dout, supply) = read_columns(arguments.record, 2, least=1000)
    rises = count_rises(time, dout, supply, arguments.start, arguments.stop)
    figures["wakeups_counted"] = rises
    figures["rate_counted_hz"] = rises / (arguments.stop - arguments.start)
    figures["count_ratio"] = figures["rate_counted_hz"] / figures["rate_check_hz"]
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["estimate", "count"])
    parser.add_argument("spectrum")
    parser.add_argument("thresholds")
    parser.add_argument("record", nargs="?")
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    arguments = parser.parse_args()
    if arguments.mode == "count" and None in (arguments.record, arguments.start, arguments.stop):
        parser.error("count needs a record, --start and --stop")

    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name in ("spectrum", "thresholds", "record"):
        if getattr(arguments, name) is not None:
            setattr(arguments, name, os.path.join(folder, getattr(arguments, name)))
    try:
        figures = estimate(arguments) if arguments.mode == "estimate" else count(arguments)
    except RecordError as error:
        print(f"wakeups: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
