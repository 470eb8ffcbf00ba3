#!/usr/bin/env python3
import argparse
import math
import os
import sys

from records import RecordError, read_columns
from wakeups import HOUR, crossing_rate, read_spectrum, weighted_moments

COLUMNS = ("vdd", "vsg_vbp", "x", "difference", "wp", "wn", "threshold", "dout")
SWINGS = ("vsg_vbp", "x", "difference", "wp", "wn", "threshold")
SETTLED = 1e-3  # relative, the supply's arrival at each level


def read_record(path):
    time, columns = read_columns(path, len(COLUMNS), least=1000)
    return time, dict(zip(COLUMNS, columns))


def value_at(time, values, instant):
    """Linear interpolation inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"{instant:.6g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= instant:
            share = (instant - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def check_steps(time, supply, first, second, change):
    """The record must hold the supply at its start value before the first step, at the stepped
    value before the second and back at the start value at its end."""
    start = value_at(time, supply, first)
    stepped = value_at(time, supply, second)
    end = supply[-1]
    if not first < second < time[-1]:
        raise RecordError("the steps do not lie inside the record in order")
    if abs(abs(stepped - start) - change) > SETTLED * start:
        raise RecordError(f"the supply steps by {(stepped - start) * 1e3:.4g} mV, not {change * 1e3:.4g} mV")
    if abs(end - start) > SETTLED * start:
        raise RecordError("the supply does not return to its start value")
    return start, stepped


def swing(time, values, origin):
    """Largest departure from the value at the origin after it, signed."""
    reference = value_at(time, values, origin)
    departures = [value - reference for instant, value in zip(time, values) if instant >= origin]
    return max(departures, key=abs)


def edges(time, values, supply, origin):
    """Crossings of half the supply, either way, after the origin."""
    count = 0
    for index in range(1, len(time)):
        if time[index] > origin:
            before = values[index - 1] - supply[index - 1] / 2
            after = values[index] - supply[index] / 2
            if (before < 0) != (after < 0):
                count += 1
    return count


def hourly_level(variance, f0):
    """Distance from VREF at which the noise alone crosses once an hour."""
    if f0 * HOUR <= 1:
        raise RecordError("the noise crosses no level once an hour")
    return math.sqrt(2 * variance * math.log(f0 * HOUR))


def expected_wakeups(time, difference, variance, f0, level, reference, start, stop):
    """Rice's rate integrated along OUTAMP - VREF over [start, stop], where it exceeds the quiet rate.

    The threshold sits the level below the reference, the settled OUTAMP - VREF before the
    first step, so a fall of OUTAMP - VREF brings it closer. At or past the threshold the rate
    is taken as f0. Where the step takes OUTAMP away from the threshold the quieter stretch is
    not set against the louder one, so the figure is never negative.
    """
    quiet = crossing_rate(variance, f0, level)
    total = 0.0
    previous = None
    for instant, value in zip(time, difference):
        if not start <= instant <= stop:
            continue
        distance = max(level + (value - reference), 0.0)
        rate = max(crossing_rate(variance, f0, distance) - quiet, 0.0)
        if previous is not None:
            total += (instant - previous[0]) * (rate + previous[1]) / 2
        previous = (instant, rate)
    if previous is None:
        raise RecordError("no samples between the steps")
    return total


def measure(arguments):
    time, record = read_record(arguments.record)
    frequency, density, response = read_spectrum(arguments.spectrum)
    variance, f0 = weighted_moments(frequency, density, response)
    start, stepped = check_steps(time, record["vdd"], arguments.first, arguments.second, arguments.change)
    figures = {"step_mv": (stepped - start) * 1e3}
    for name in SWINGS:
        figures[f"{name}_swing_mv"] = swing(time, record[name], arguments.first) * 1e3
    figures["outamp_swing_mv"] = abs(figures["difference_swing_mv"])
    figures["dout_edges"] = edges(time, record["dout"], record["vdd"], arguments.first)
    level = hourly_level(variance, f0)
    figures["sigma_weighted_mv"] = math.sqrt(variance) * 1e3
    figures["f0_hz"] = f0
    figures["hourly_level_mv"] = level * 1e3
    reference = value_at(time, record["difference"], arguments.first)
    first = expected_wakeups(time, record["difference"], variance, f0, level, reference, arguments.first, arguments.second)
    second = expected_wakeups(time, record["difference"], variance, f0, level, reference, arguments.second, time[-1])
    figures["wakeups_first_step"] = first
    figures["wakeups_second_step"] = second
    figures["wakeups_per_step"] = max(first, second)
    figures["difference_end_mv"] = (record["difference"][-1] - reference) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("spectrum")
    parser.add_argument("--first", type=float, required=True, help="instant of the first step")
    parser.add_argument("--second", type=float, required=True, help="instant of the step back")
    parser.add_argument("--change", type=float, required=True, help="size of the step (V)")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    arguments.record = os.path.join(folder, arguments.record)
    arguments.spectrum = os.path.join(folder, arguments.spectrum)
    try:
        figures = measure(arguments)
    except RecordError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
