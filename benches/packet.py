#!/usr/bin/env python3
import os
import sys

from records import RecordError, read_columns

BIT_TIME = 1e-3
SAMPLE_AT = 0.75


def read_waveform(path):
    """Columns written with wr_singlescale: time, v(dout), v(env), v(vdd)."""
    time, (dout, env, vdd) = read_columns(path, 3, least=100)
    return time, dout, env, vdd


def value_at(time, values, instant):
    """Linear interpolation; the instant must lie inside the record."""
    if instant < time[0] or instant > time[-1]:
        raise RecordError(f"{instant:.6g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def first_crossing(time, values, levels, start, stop, rising):
    """First time in [start, stop] at which values cross levels in the given direction."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if time[index - 1] > stop:
            break
        before = values[index - 1] - levels[index - 1]
        after = values[index] - levels[index]
        crossed = before < 0 <= after if rising else before > 0 >= after
        if crossed:
            share = before / (before - after)
            instant = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= instant <= stop:
                return instant
    return None


def count_edges(time, values, levels):
    """Rising and falling crossings of the levels over the whole record."""
    rises = falls = 0
    for index in range(1, len(time)):
        before = values[index - 1] - levels[index - 1]
        after = values[index] - levels[index]
        if before < 0 <= after:
            rises += 1
        elif before >= 0 > after:
            falls += 1
    return rises, falls


def decode(time, dout, env, vdd, bit_count):
    peak = max(env)
    if peak <= 0:
        raise RecordError("no carrier envelope in the record")
    half = [peak / 2] * len(time)
    packet_start = first_crossing(time, env, half, time[0], time[-1], rising=True)
    if packet_start is None:
        raise RecordError("the envelope never rises")
    if packet_start + bit_count * BIT_TIME > time[-1] + 1e-9:
        raise RecordError("the record ends before the last bit")

    sent, received = [], []
    for bit in range(bit_count):
        middle = packet_start + (bit + 0.5) * BIT_TIME
        sample = packet_start + (bit + SAMPLE_AT) * BIT_TIME
        sent.append(1 if value_at(time, env, middle) > peak / 2 else 0)
        level = value_at(time, vdd, sample) / 2
        received.append(1 if value_at(time, dout, sample) > level else 0)

    threshold = [supply / 2 for supply in vdd]
    rise_delays, fall_delays = [], []
    previous = 0
    for bit, value in enumerate(sent):
        if value != previous:
            edge = packet_start + bit * BIT_TIME
            crossing = first_crossing(time, dout, threshold, edge, edge + BIT_TIME, rising=value == 1)
            delay = BIT_TIME if crossing is None else crossing - edge
            (rise_delays if value == 1 else fall_delays).append(delay)
        previous = value

    errors = sum(1 for a, b in zip(sent, received) if a != b)
    rises, falls = count_edges(time, dout, threshold)
    wanted_rises = sum(1 for before, after in zip([0] + sent, sent) if after > before)
    wanted_falls = sum(1 for before, after in zip([0] + sent, sent) if after < before)
    return {
        "sent": sent,
        "received": received,
        "bit_errors": errors,
        "t_rise_max_us": max(rise_delays) * 1e6 if rise_delays else None,
        "t_fall_max_us": max(fall_delays) * 1e6 if fall_delays else None,
        "dout_edges": rises + falls,
        "extra_edges": (rises - wanted_rises) + (falls - wanted_falls),
    }


def read_cases(path):
    """records.txt from the deck: a line 'RECORD BITS' for the plain packet, or 'RECORD BITS NAME'
    for a case whose figures print with the suffix _NAME."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"no list of records ({error})") from None
    cases = []
    for words in lines:
        if len(words) not in (2, 3) or not words[1].isdigit():
            raise RecordError(f"unreadable line in {path}: {' '.join(words)}")
        cases.append((words[0], int(words[1]), words[2] if len(words) == 3 else None))
    if not cases:
        raise RecordError(f"{path} lists no record")
    return cases


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        cases = [(name, decode(*read_waveform(os.path.join(folder, record)), bits))
                 for record, bits, name in read_cases(os.path.join(folder, "records.txt"))]
    except RecordError as error:
        print(f"packet: {error}", file=sys.stderr)
        return 1
    for name, result in cases:
        if name is None:
            print("bits sent     " + "".join(map(str, result["sent"])))
            print("bits received " + "".join(map(str, result["received"])))
            print(f"bit_errors = {result['bit_errors']}")
            print(f"dout_edges = {result['dout_edges']}")
            print(f"extra_edges = {result['extra_edges']}")
            for figure in ("t_rise_max_us", "t_fall_max_us"):
                if result[figure] is None:
                    print(f"packet: the packet has no {figure[2:6]} edge", file=sys.stderr)
                    return 1
                print(f"{figure} = {result[figure]:.1f}")
        else:
            print(f"bits sent {name}     " + "".join(map(str, result["sent"])))
            print(f"bits received {name} " + "".join(map(str, result["received"])))
            print(f"bit_errors_{name} = {result['bit_errors']}")
            print(f"extra_edges_{name} = {result['extra_edges']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
