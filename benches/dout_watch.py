#!/usr/bin/env python3
"""Last DOUT edge after the supply reaches its final value, in a start-up record.

A record has the columns time, supply, DOUT, OUTAMP - VREF, VREF and WN - WP. A case is one
record, or a record and its tail. A tail runs the case on from the record's last state on long
steps, to show where the case ends, and its clock starts at the record's end. Edges are timed
in the record up to its end and in the tail after it.

The last edge means something only if DOUT cannot switch again after the record ends. With no
carrier DOUT switches only where OUTAMP - VREF crosses the comparator's threshold, some mV
below zero. Once the bias lines have settled, the one slow state left is VREF on C_ext, which
moves monotonically towards its settled value, and OUTAMP - VREF with it. So the record must
end with, over its final hold time:
- DOUT low at its rail, with no edge,
- OUTAMP - VREF at or above the quiet bound, between the threshold and zero, and
- OUTAMP - VREF rising, or falling no faster than the stated rate: either it moves away from
  the threshold towards a settled value that lies higher still, or it has settled.
A record that starts at the final supply (the dip) must also start in that state, because it
stands for the settled circuit. And every case must end with the ladder's WN - WP, which sets
the threshold, where the settled circuit has it: the kit's res_xhigh_po string can fall into
a false state in which the comparator cannot switch at all, and a case in it would read as
quiet.
"""
import argparse
import os
import sys

from records import RecordError, read_columns
from settling import UNITS, supply_origin

LOW, HIGH = 0.3, 0.7        # DOUT's levels, as fractions of the final supply, with hysteresis
RAIL = 0.1                  # DOUT at a rail lies within this fraction of the supply of it
SEAM_OVR = 2e-3             # V, largest difference of OUTAMP - VREF between record and tail
SEAM_VREF = 0.2e-3          # V, the same for VREF
SEAM_TAPS = 0.2e-3          # V, the same for WN - WP
START_OVR = 0.1e-3          # V, largest change of OUTAMP - VREF before a settled start leaves it


class Record:
    def __init__(self, path):
        self.path = path
        self.time, (self.supply, self.dout, self.ovr, self.vref, self.taps) = read_columns(path, 5)

    def at(self, values, instant):
        """Linear interpolation, for an instant inside the record."""
        time = self.time
        if not time[0] <= instant <= time[-1]:
            raise RecordError(f"{self.path}: {instant:.6g} s lies outside the record")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if time[middle] <= instant:
                low = middle
            else:
                high = middle
        if time[high] == time[low]:
            return values[low]
        fraction = (instant - time[low]) / (time[high] - time[low])
        return values[low] + fraction * (values[high] - values[low])


def edges(time, dout, level, begin=None, end=None):
    """DOUT's edges between begin and end (the whole record unless given), each (instant,
    rising), timed where DOUT crosses half the supply. A state is entered above HIGH or below
    LOW of the supply, so a wobble between them is no edge."""
    begin = time[0] if begin is None else begin
    end = time[-1] if end is None else end
    state, found = None, []
    for index, (t, value) in enumerate(zip(time, dout)):
        if t > end:
            break
        new = True if value > HIGH * level else False if value < LOW * level else state
        if state is not None and new != state and t >= begin:
            # The crossing of half the supply, in the last step that crossed it.
            half = 0.5 * level
            instant = t
            for back in range(index, 0, -1):
                before, after = dout[back - 1], dout[back]
                if (before - half) * (after - half) <= 0 and before != after:
                    instant = time[back - 1] + (half - before) / (after - before) * (time[back] - time[back - 1])
                    break
            found.append((max(instant, begin), new))
        state = new
    return found


def check_levels(record, level, begin):
    """DOUT must lie between the rails once the supply is final: a column out of place or a
    record of another node fails here."""
    for t, value in zip(record.time, record.dout):
        if t >= begin and not -RAIL * level <= value <= (1 + RAIL) * level:
            raise RecordError(f"{record.path}: DOUT is {value:.4g} V at {t:.6g} s, "
                              f"beyond the rails of a {level:.4g} V supply")


def check_supply(record, level, begin):
    for t, value in zip(record.time, record.supply):
        if t >= begin and abs(value - level) > abs(level) * 1e-3:
            raise RecordError(f"{record.path}: the supply is {value:.6g} V at {t:.6g} s, "
                              f"not its final {level:.6g} V")


def check_end(record, level, hold, quiet, fall_rate, label):
    """The state at the end of the case that says DOUT cannot switch again."""
    time = record.time
    end = time[-1]
    begin = end - hold
    if begin < time[0]:
        raise RecordError(f"{label}: the record is shorter than the hold time of {hold:.4g} s")
    # A sample a rounding error before the start of the stretch belongs to it.
    window = [index for index, t in enumerate(time) if t >= begin - 1e-6 * hold]
    if len(window) < 2:
        raise RecordError(f"{label}: fewer than two points in the final {hold:.4g} s")
    high = [time[index] for index in window if record.dout[index] > RAIL * level]
    if high:
        raise RecordError(f"{label}: DOUT is not low at its rail at {high[-1]:.6g} s, within "
                          f"{hold:.4g} s of the end of the record (DOUT still high or switching)")
    ovr_begin = record.at(record.ovr, begin)
    lowest = min([ovr_begin] + [record.ovr[index] for index in window])
    if lowest < quiet:
        raise RecordError(f"{label}: OUTAMP - VREF reaches {lowest * 1e3:.4g} mV within "
                          f"{hold:.4g} s of the end, below the quiet bound of {quiet * 1e3:.4g} mV")
    change = record.ovr[-1] - ovr_begin
    if change < -fall_rate * hold:
        raise RecordError(f"{label}: OUTAMP - VREF falls {-change * 1e3:.4g} mV over the final "
                          f"{hold:.4g} s, towards the threshold: the loop has not settled")


def check_settled_start(record, level, quiet):
    """A record that starts at the final supply stands for the settled circuit: DOUT low and
    OUTAMP - VREF quiet and still until the supply first moves."""
    moved = [index for index, value in enumerate(record.supply) if abs(value - level) > abs(level) * 1e-4]
    stop = moved[0] if moved else len(record.time)
    if stop < 2:
        return
    head = range(stop)
    if any(record.dout[index] > RAIL * level for index in head):
        raise RecordError(f"{record.path}: DOUT is not low before the supply moves")
    values = [record.ovr[index] for index in head]
    if min(values) < quiet:
        raise RecordError(f"{record.path}: OUTAMP - VREF starts at {min(values) * 1e3:.4g} mV, "
                          f"below the quiet bound: the start is not the settled state")
    if max(values) - min(values) > START_OVR:
        raise RecordError(f"{record.path}: OUTAMP - VREF moves {(max(values) - min(values)) * 1e3:.4g} mV "
                          f"before the supply does: the start is not the settled state")


def measure(path, tail_path, hold, quiet, fall_rate):
    """Origin, last edge, edges after the origin, edges in the tail, and the case's final
    OUTAMP - VREF, lowest OUTAMP - VREF after the origin and end, all in s and V."""
    record = Record(path)
    origin = supply_origin(record.time, record.supply)
    level = record.supply[-1]
    check_levels(record, level, origin)
    if record.supply[0] > 0.5 * level:
        check_settled_start(record, level, quiet)
    found = edges(record.time, record.dout, level, begin=origin)
    lowest = min(v for t, v in zip(record.time, record.ovr) if t >= origin)
    last = record

    if tail_path is not None:
        tail = Record(tail_path)
        seam = record.time[-1]
        if tail.time[0] != 0:
            raise RecordError(f"{tail_path}: the tail's clock does not start at zero")
        tail.time = [t + seam for t in tail.time]
        if abs(tail.supply[-1] - level) > abs(level) * 1e-4:
            raise RecordError(f"{tail_path}: the tail's supply ends at {tail.supply[-1]:.6g} V, "
                              f"not at the record's {level:.6g} V")
        check_supply(tail, level, seam)
        check_levels(tail, level, seam)
        # The tail must be the same case where the record ends.
        head_high = record.dout[-1] > 0.5 * level
        tail_high = tail.at(tail.dout, seam) > 0.5 * level
        if head_high != tail_high:
            raise RecordError(f"{tail_path}: DOUT is {'high' if tail_high else 'low'} at {seam:.6g} s, "
                              f"where {path} ends with it {'high' if head_high else 'low'}")
        for name, column, limit in (("OUTAMP - VREF", "ovr", SEAM_OVR), ("VREF", "vref", SEAM_VREF),
                                    ("WN - WP", "taps", SEAM_TAPS)):
            difference = tail.at(getattr(tail, column), seam) - getattr(record, column)[-1]
            if abs(difference) > limit:
                raise RecordError(f"{tail_path}: {name} differs by {difference * 1e3:.4g} mV from "
                                  f"{path} at {seam:.6g} s, more than {limit * 1e3:.4g} mV")
        # The tail starts with DOUT where the record ends it, so its edges all lie after the seam.
        tail_found = [edge for edge in edges(tail.time, tail.dout, level, begin=seam) if edge[0] > seam]
        found += tail_found
        lowest = min([lowest] + [v for t, v in zip(tail.time, tail.ovr) if t > seam])
        last = tail
    else:
        tail_found = []

    check_end(last, level, hold, quiet, fall_rate, last.path)
    instant = found[-1][0] if found else origin
    settled = record.taps[0] if record.supply[0] > 0.5 * level else None
    return {
        "taps_start": settled,
        "taps_end": last.taps[-1],
        "origin": origin,
        "last": max(instant - origin, 0.0),
        "edges": len(found),
        "tail_edges": len(tail_found),
        "ovr_end": last.ovr[-1],
        "ovr_min": lowest,
        "end": last.time[-1] - origin,
    }


def check_ladder(results, band):
    """Every case must end with WN - WP where the others end and where a settled start has it."""
    values = [(f"{figure} at its settled start", result["taps_start"])
              for figure, result in results if result["taps_start"] is not None]
    values += [(f"{figure} at its end", result["taps_end"]) for figure, result in results]
    if len(values) < 2:
        raise RecordError("one WN - WP alone: a second case or a settled start is needed to "
                          "show that the ladder ends where the settled circuit has it")
    low, high = min(values, key=lambda item: item[1]), max(values, key=lambda item: item[1])
    if high[1] - low[1] > band:
        raise RecordError(f"WN - WP is {high[1] * 1e3:.4g} mV in {high[0]} and {low[1] * 1e3:.4g} mV "
                          f"in {low[0]}, more than {band * 1e3:.4g} mV apart: the ladder is in a "
                          f"false state in one of them")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--case", nargs="+", action="append", required=True,
                        metavar="FIGURE RECORD [TAIL]",
                        help="a figure name, its record and perhaps its tail")
    parser.add_argument("--hold", type=float, required=True,
                        help="s: the final stretch over which the end state must hold")
    parser.add_argument("--quiet-above-mv", type=float, required=True,
                        help="mV: the least OUTAMP - VREF allowed over the final stretch")
    parser.add_argument("--fall-rate", type=float, required=True,
                        help="V/s: the fastest fall of OUTAMP - VREF allowed over the final stretch")
    parser.add_argument("--taps-band-mv", type=float, required=True,
                        help="mV: the widest spread of WN - WP over the cases' ends and settled starts")
    parser.add_argument("--unit", choices=sorted(UNITS), required=True)
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    if arguments.hold <= 0 or arguments.fall_rate < 0:
        print("dout_watch: the hold time must be positive and the fall rate not negative",
              file=sys.stderr)
        return 2
    results = []
    try:
        for case in arguments.case:
            if len(case) not in (2, 3):
                raise RecordError(f"--case {' '.join(case)}: give a figure, a record and perhaps a tail")
            figure, path, *tail = case
            result = measure(os.path.join(folder, path),
                             os.path.join(folder, tail[0]) if tail else None,
                             arguments.hold, arguments.quiet_above_mv * 1e-3, arguments.fall_rate)
            results.append((figure, result))
        check_ladder(results, arguments.taps_band_mv * 1e-3)
    except RecordError as error:
        print(f"dout_watch: {error}", file=sys.stderr)
        return 1

    # REPORT
    # Nothing is printed unless every case holds, so a failed case leaves no figure behind.
    scale = UNITS[arguments.unit]
    for figure, result in results:
        print(f"{figure}_origin = {result['origin'] * scale:.4g}")
        print(f"{figure}_edges = {result['edges']}")
        print(f"{figure}_tail_edges = {result['tail_edges']}")
        print(f"{figure}_ovr_min_mv = {result['ovr_min'] * 1e3:.4g}")
        print(f"{figure}_ovr_end_mv = {result['ovr_end'] * 1e3:.4g}")
        print(f"{figure}_taps_end_mv = {result['taps_end'] * 1e3:.4g}")
        print(f"{figure}_end = {result['end'] * scale:.4g}")
        print(f"{figure} = {result['last'] * scale:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
