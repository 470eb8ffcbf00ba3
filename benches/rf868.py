import math
import os
import sys
from pathlib import Path

RECORD = "rf868.txt"
KEYS = ("rest_a", "mean_a", "set_a", "rms_a", "rest_b", "mean_b", "set_b", "rms_b")

# Least rectified current taken as a signal. The bench resolves about 0.5 pA at 868 MHz,
# and 5 mV rectifies about 30 pA.
FLOOR = 1e-12

# Largest gap between the pin's amplitude and the one asked for. The square law corrects
# a small gap, a large one means the deck did not set its generator.
AMPLITUDE_TOLERANCE = 0.05


class RecordError(Exception):
    pass


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record, so the deck did not finish")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in KEYS:
            raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'")
        if words[0] in record:
            raise RecordError(f"{path}:{number}: {words[0]} given twice")
        try:
            value = float(words[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: {words[1]} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {words[0]} is {words[1]}")
        record[words[0]] = value
    missing = [key for key in KEYS if key not in record]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return record


def amplitude(record, run):
    wanted = record[f"set_{run}"]
    found = math.sqrt(2) * record[f"rms_{run}"]
    if wanted <= 0:
        raise RecordError(f"run {run} asked for no carrier")
    if abs(found / wanted - 1) > AMPLITUDE_TOLERANCE:
        raise RecordError(f"run {run} has {found * 1e3:.4g} mV at the pin, not {wanted * 1e3:.4g} mV")
    return wanted, found


def rectified(record, run):
    # The hold source at X sinks what M1 does not draw, so M1's extra current is the fall
    # of the hold current from its value at rest. It is scaled to the set amplitude by the
    # square law.
    wanted, found = amplitude(record, run)
    current = (record[f"rest_{run}"] - record[f"mean_{run}"]) * (wanted / found) ** 2
    if current < FLOOR:
        raise RecordError(f"run {run} rectified {current * 1e12:.4g} pA, below the {FLOOR * 1e12:g} pA floor")
    return current


def measure(record):
    current_a = rectified(record, "a")
    current_b = rectified(record, "b")
    return {
        "pin_a_mv": amplitude(record, "a")[1] * 1e3,
        "pin_b_mv": amplitude(record, "b")[1] * 1e3,
        "rect_a_pa": current_a * 1e12,
        "rect_b_pa": current_b * 1e12,
        "rect_ratio": current_a / current_b,
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_record(folder / RECORD))
    except RecordError as error:
        print(f"rf868: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
