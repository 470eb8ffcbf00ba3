#!/usr/bin/env python3
"""The noise bench: benches/noise.sp, then benches/noise_count.sp, then benches/wakeups.py.

noise.sp takes the detector's noise, gains and sensitivity, bisects the thresholds with its
comparator copy, picks the counted code and sizes the generator's noise. noise_count.sp then runs
the 100 ms noise-only transient at that code on the circuit without the copy, which only the search
needs, and benches/wakeups.py turns the written records into the rates and the count. Every
figure that the decks and wakeups.py print is passed on, in that order.
"""
import os
import subprocess
import sys

import decks
from decks import DeckError, figure_lines, read_figures, require

WAKEUPS = [sys.executable, os.path.join(decks.ROOT, "benches", "wakeups.py"), "count",
           "spectrum.txt", "thresholds.txt", "dout.txt", "--start", "5e-3", "--stop", "105e-3"]


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"noise: no usable signoff environment ({error})", file=sys.stderr)
        return 1
    # A corner of a record may force the counted code (records/false_wakeups.toml).
    forced = os.environ.get("SIGNOFF_FORCED_CODE", "0")

    try:
        search = decks.run_deck("noise", "search", decks.body("benches/noise.sp"),
                                {"forced_code": float(forced)}, run_dir, header, netlist)
        print("\n".join(figure_lines(search)))
        code, gain = require(read_figures(search), ["check_code", "generator_gain"], "the search run")
        if code != int(code) or not 0 <= code <= 31:
            raise DeckError(f"the search run printed check_code {code}, not a code")
        bits = {f"code{bit}": (int(code) >> bit) & 1 for bit in range(5)}
        count = decks.run_deck("noise", "count", decks.body("benches/noise_count.sp"),
                               {**bits, "generator_gain": gain}, run_dir, header, netlist)
        print("\n".join(figure_lines(count)))
    except (DeckError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    sys.stdout.flush()
    return subprocess.run(WAKEUPS, cwd=run_dir).returncode


if __name__ == "__main__":
    sys.exit(main())
