#!/usr/bin/env python3
import argparse
import os
import sys

from records import RecordError, read_columns

UNITS = {"s": 1.0, "ms": 1e3, "us": 1e6}
SUPPLY_TOLERANCE = 1e-4  # relative, marks the supply's arrival at its final value


def last_excursion(time, values, relative=None, absolute=None, origin=None):
    """Last instant at which the signal lies outside its band about the final value, which
    is taken after the origin (the first sample unless given)."""
    start = time[0] if origin is None else origin
    end = time[-1]
    if not time[0] <= start < end:
        raise RecordError("the time origin lies outside the record")
    tail = [v for t, v in zip(time, values) if t >= start + 0.95 * (end - start)]
    final = sum(tail) / len(tail)
    band = absolute if absolute is not None else abs(final) * relative
    if band <= 0:
        raise RecordError("the band about the final value is empty")
    late = [v for t, v in zip(time, values) if t >= start + 0.9 * (end - start)]
    if max(late) - min(late) > band / 2:
        raise RecordError("the signal is still moving at the end of the record")

    # A signal that never leaves its band shows no settling at all, which must not read as zero.
    outside = [t for t, v in zip(time, values) if abs(v - final) > band]
    if not outside:
        raise RecordError("the signal never leaves its band about the final value")
    return outside[-1], final


def settling_time(time, values, relative=None, absolute=None, origin=None):
    """Time from the origin to the last excursion, zero if the signal settles before it."""
    start = time[0] if origin is None else origin
    instant, final = last_excursion(time, values, relative, absolute, origin)
    return max(instant - start, 0.0), final


def supply_origin(time, supply):
    """Instant at which the supply last comes to its final value."""
    final = supply[-1]
    tolerance = abs(final) * SUPPLY_TOLERANCE
    deviation = [abs(v - final) for v in supply]
    outside = [index for index, value in enumerate(deviation) if value > tolerance]
    if final <= 0 or not outside:
        raise RecordError("the supply does not ramp to a positive final value in the record")

    # Interpolate the crossing, because a record need not hold the supply's corner.
    last = outside[-1]
    before, after = deviation[last], deviation[last + 1]
    fraction = (before - tolerance) / (before - after)
    return time[last] + fraction * (time[last + 1] - time[last])


def measure(path, names, relative, absolute, supply=False):
    time, columns = read_columns(path, len(names) + (1 if supply else 0))
    origin = supply_origin(time, columns.pop(0)) if supply else time[0]
    results, settled = {}, time[0]
    for name, values in zip(names, columns):
        instant, final = last_excursion(time, values, relative, absolute, origin)
        results[name] = (max(instant - origin, 0.0), final)
        settled = max(settled, instant)
    return origin, settled, time[-1] - origin, results


def check_case(record, span, results, reference_span, reference, relative, absolute):
    """A case must run as long after its origin as the reference record does, and settle
    to the same values."""
    if span < reference_span * (1 - 1e-6):
        raise RecordError(f"{record} ends {span:.4g} s after the supply settles, "
                          f"short of the {reference_span:.4g} s of the reference record")
    for name, (_, final) in results.items():
        expected = reference[name][1]
        band = absolute if absolute is not None else abs(expected) * relative
        if abs(final - expected) > band / 2:
            raise RecordError(f"{record}: {name} settles at {final:.6g}, "
                              f"away from {expected:.6g} in the reference record")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("figure")
    parser.add_argument("--names", nargs="+", required=True)
    band = parser.add_mutually_exclusive_group(required=True)
    band.add_argument("--relative", type=float)
    band.add_argument("--absolute", type=float)
    parser.add_argument("--unit", choices=sorted(UNITS), required=True)
    parser.add_argument("--case", nargs=2, action="append", default=[], metavar=("RECORD", "FIGURE"),
                        help="a further record with the supply as its first column, timed from "
                             "the supply's last arrival at its final value")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    relative, absolute = arguments.relative, arguments.absolute
    try:
        _, _, reference_span, reference = measure(
            os.path.join(folder, arguments.record), arguments.names, relative, absolute)
        cases = []
        for record, figure in arguments.case:
            origin, settled, span, results = measure(
                os.path.join(folder, record), arguments.names, relative, absolute, supply=True)
            check_case(record, span, results, reference_span, reference, relative, absolute)
            cases.append((figure, origin, settled, results))
    except RecordError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    # REPORT
    scale = UNITS[arguments.unit]
    for name, (elapsed, final) in reference.items():
        print(f"{name}_final = {final:.6g}")
        print(f"{arguments.figure}_{name} = {elapsed * scale:.4g}")
    worst = max(elapsed for elapsed, _ in reference.values())
    print(f"{arguments.figure} = {worst * scale:.4g}")

    # A case reads zero when its lines settle before the supply arrives, and then
    # settled_at, on the record's own clock, lies before the origin.
    for figure, origin, settled, results in cases:
        print(f"{figure}_origin = {origin * scale:.4g}")
        print(f"{figure}_settled_at = {settled * scale:.4g}")
        for name, (elapsed, _) in results.items():
            print(f"{figure}_{name} = {elapsed * scale:.4g}")
        worst = max(elapsed for elapsed, _ in results.values())
        print(f"{figure} = {worst * scale:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
