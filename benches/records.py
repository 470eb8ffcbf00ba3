import math
import os


class RecordError(Exception):
    pass


def read_columns(path, count, least=20):
    if not os.path.isfile(path):
        raise RecordError(f"no record {path}")
    time, columns = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count + 1:
                raise RecordError(f"{path}:{number}: expected {count + 1} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                values = None
            if values is None or not all(math.isfinite(value) for value in values):
                raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if time and values[0] <= time[-1]:
                raise RecordError(f"{path}:{number}: time does not increase")
            time.append(values[0])
            for column, value in zip(columns, values[1:]):
                column.append(value)
    if len(time) < least:
        raise RecordError(f"{path}: only {len(time)} points")
    return time, columns
