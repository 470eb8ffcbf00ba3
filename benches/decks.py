"""ngspice runs for the command benches: a deck body between signoff's header and netlist.

signoff hands a command bench $SIGNOFF_HEADER (models, corner, temperature, seed, vdd) and
$SIGNOFF_NETLIST (the cells, extracted where drawn); each deck here is written around them into
the run folder and run in batch, and what it prints as 'name = number' is read back.
"""
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
TOKEN = re.compile(r"@([a-z_0-9]+)@")
# The project's own subcircuits, which every deck here reads after the cells.
SHARED = ["spice/arcwake_comparator.spice", "spice/arcwake_afe.spice", "benches/board.spice"]


class DeckError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line; a later line overrides an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure_lines(text):
    """The 'name = number' lines themselves, in order, to be passed on to signoff."""
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DeckError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise DeckError(f"{source} printed {', '.join(bad)} as not a number")
    return [figures[name] for name in names]


def fill_tokens(text, values, source):
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise DeckError(f"{source} needs a value for @{name}@")
        return f"{values[name]:.9g}"
    return TOKEN.sub(replace, text)


def includes_made_absolute(text):
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        lines.append(line)
    return "\n".join(lines)


def body(path):
    """A deck file without its title line and .end, its includes made absolute."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    return includes_made_absolute("\n".join(lines))


def run_deck(prefix, name, text, values, run_dir, header, netlist):
    """Writes PREFIX_NAME.sp around the body and returns its log's text.

    values become .param lines and fill @name@ tokens. A non-zero exit or an 'Error' line in
    the log raises DeckError."""
    parameters = "\n".join(f".param {key}={value:.9g}" for key, value in values.items())
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {os.path.join(ROOT, path)}" for path in SHARED]
    # A body that includes one of these itself would define its subcircuits twice.
    text = "\n".join(line for line in text.splitlines() if line.strip() not in includes)
    deck = "\n".join([
        f"{prefix} {name}",
        *includes,
        parameters,
        fill_tokens(text, values, name),
        ".end",
        "",
    ])
    path = os.path.join(run_dir, f"{prefix}_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(run_dir, f"{prefix}_{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=run_dir,
                                stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise DeckError(f"ngspice stopped with {result.returncode} in {name} ({log})")
    if re.search(r"^\s*Error", text, re.MULTILINE):
        raise DeckError(f"ngspice reported an error in {name} ({log})")
    return text
