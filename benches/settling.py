#!/usr/bin/env python3
import argparse
import os
import sys

from records import RecordError, read_columns

UNITS = {"s": 1.0, "ms": 1e3, "us": 1e6}


def settling_time(time, values, relative=None, absolute=None):
    """Last instant at which the signal lies outside its band about the final value."""
    end = time[-1]
    tail = [v for t, v in zip(time, values) if t >= time[0] + 0.95 * (end - time[0])]
    final = sum(tail) / len(tail)
    band = absolute if absolute is not None else abs(final) * relative
    if band <= 0:
        raise RecordError("the band about the final value is empty")
    late = [v for t, v in zip(time, values) if t >= time[0] + 0.9 * (end - time[0])]
    if max(late) - min(late) > band / 2:
        raise RecordError("the signal is still moving at the end of the record")
    last_outside = time[0]
    for instant, value in zip(time, values):
        if abs(value - final) > band:
            last_outside = instant
    return last_outside - time[0], final


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("figure")
    parser.add_argument("--names", nargs="+", required=True)
    band = parser.add_mutually_exclusive_group(required=True)
    band.add_argument("--relative", type=float)
    band.add_argument("--absolute", type=float)
    parser.add_argument("--unit", choices=sorted(UNITS), required=True)
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        time, columns = read_columns(path, len(arguments.names))
        results = {}
        for name, values in zip(arguments.names, columns):
            results[name] = settling_time(time, values, arguments.relative, arguments.absolute)
    except RecordError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    scale = UNITS[arguments.unit]
    for name, (elapsed, final) in results.items():
        print(f"{name}_final = {final:.6g}")
        print(f"{arguments.figure}_{name} = {elapsed * scale:.4g}")
    worst = max(elapsed for elapsed, _ in results.values())
    print(f"{arguments.figure} = {worst * scale:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
