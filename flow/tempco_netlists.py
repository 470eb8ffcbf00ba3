#!/usr/bin/env python3
"""Copies of the cell netlists with res_xhigh_po's temperature coefficient put back by length.

ngspice drops the temperature coefficient of the kit's res_xhigh_po body: the kit puts tc1 and
tc2 on the .model of a behavioural resistor (r = {expression with v(...)}), and ngspice reads a
behavioural resistor's tc1/tc2 only from its instance line. The two heads are plain resistors,
whose model tc1/tc2 ngspice does apply. So at a corner's temperature T the body simulates at its
value at the model's tnom.

For each corner named on the command line, this script reads the kit's model at run time (the
combined library that signoff loads, the corner's process section with its resistor corner swapped
in as signoff swaps it), and writes a copy of every given cell netlist into OUT/<corner>/ in which
every res_xhigh_po instance's L is changed so that the body, as simulated, equals the kit's body
with its coefficient at T:

    body(L') = body(L) * (1 + tc1 (T - tnom) + tc2 (T - tnom)^2)

body() is the kit's own body expression at zero bias (end term leff = l - ..., width and
current-crowding terms), evaluated with the corner's parameters, so the body resistance scales
and not just the drawn length. tc1, tc2 and tnom are read from the body's .model (tc1 depends on
the corner's sheet resistance). The heads are left alone, since ngspice gives them their own
coefficient.

What the longer copy does not put back: the model's parasitic capacitance (l + 2.08) and its
voltage-coefficient term (Efac, 1/leff) follow the new length, and the mismatch term uses it.

Usage: tempco_netlists.py [--limits FILE] [--pdk-root DIR] [--out DIR] --corner slow --corner fast
       build/xschem/arcwake_bias.spice ...
"""
import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

SCRIPT = "flow/tempco_netlists.py"
BASE = "sky130_fd_pr__res_xhigh_po"
# The base device and its fixed-width wrappers (sky130_fd_pr__res_xhigh_po_0p35 ...).
DEVICE = re.compile(rf"{BASE}(_\w+)?", re.I)
PLAIN_NUMBER = re.compile(r"[+]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class TempcoError(Exception):
    pass


# SPICE TEXT

def logical_lines(text):
    """(physical lines, [[first line number, [indexes of its physical lines], card text]]).

    A '+' line continues the last card above it, across comment and blank lines as in ngspice.
    Comments (a '*' line, or ';' or ' $ ' to the end of a line) are left out of the card text."""
    physical = text.split("\n")
    found, last = [], None
    for index, line in enumerate(physical):
        if line.startswith("+") and last is not None:
            last[1].append(index)
            last[2] += " " + without_comment(line[1:])
            continue
        entry = [index + 1, [index], without_comment(line)]
        found.append(entry)
        if entry[2].strip():
            last = entry
    return physical, found


def without_comment(line):
    """The line without a ';' or ' $ ' comment; a '*' line is all comment."""
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$\s", line, maxsplit=1)[0]


def assignments(text):
    """{name: value text} of 'a = 1 b = {x+y} + z' (a value runs to the next name= outside brackets)."""
    marks, depth = [], 0
    for index, char in enumerate(text):
        if char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        elif char == "=" and depth == 0 and text[index + 1:index + 2] != "=" and text[index - 1:index] not in "<>!=":
            end = index
            while end > 0 and text[end - 1].isspace():
                end -= 1
            start = end
            while start > 0 and (text[start - 1].isalnum() or text[start - 1] in "_."):
                start -= 1
            if start == end or not (text[start].isalpha() or text[start] == "_"):
                raise TempcoError(f"no name before '=' in: {text.strip()}")
            marks.append((start, index + 1, text[start:end].lower()))
    values = {}
    for (start, value_start, name), following in zip(marks, marks[1:] + [(len(text), None, None)]):
        values[name] = text[value_start:following[0]].strip()
    return values


# EXPRESSIONS

FUNCTIONS = {
    "max": max, "min": min, "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
    "log10": math.log10, "abs": abs, "tanh": math.tanh, "sin": math.sin, "cos": math.cos,
    "pow": lambda x, y: x ** y, "pwr": lambda x, y: math.copysign(abs(x) ** y, x),
    "sgn": lambda x: (x > 0) - (x < 0), "int": int, "floor": math.floor, "ceil": math.ceil,
    # Random draws give their mean: the kit multiplies them by MC switches that are 0 outside Monte Carlo.
    "gauss": lambda nominal, *rest: nominal, "agauss": lambda nominal, *rest: nominal,
    "unif": lambda nominal, *rest: nominal, "aunif": lambda nominal, *rest: nominal,
}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def python_expression(text):
    """A SPICE expression as Python, node voltages and currents at zero (the zero-bias value)."""
    text = text.strip().lower()
    if text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    text = re.sub(r"\b[vi]\([^()]*\)", "0", text).replace("{", "(").replace("}", ")").replace("^", "**")
    if re.search(r"[?:]|\btemper\b|\bhertz\b|\btime\b", text):
        raise TempcoError(f"cannot evaluate {text!r}: it needs a condition, the temperature or the time")

    def number(match):
        scale = SUFFIX.get(match[3] or "", 1)
        return repr(float(match[1] + (match[2] or "")) * scale)

    return re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?[a-z]*", number, text)


class Scope(dict):
    """Names resolved on demand: this scope's expressions first, then the enclosing scope's."""

    def __init__(self, expressions, outer=None, where="the kit"):
        super().__init__()
        self.expressions, self.outer, self.where, self.open = expressions, outer, where, set()

    def __missing__(self, name):
        if name in FUNCTIONS:
            return FUNCTIONS[name]
        if name in self.expressions:
            if name in self.open:
                raise TempcoError(f"{name} refers to itself in {self.where}")
            self.open.add(name)
            try:
                value = self.value(self.expressions[name])
            finally:
                self.open.discard(name)
            self[name] = value
            return value
        if self.outer is not None:
            return self.outer[name]
        raise TempcoError(f"{name} is not defined in {self.where}")

    def value(self, expression):
        code = python_expression(expression)
        try:
            result = eval(code, {"__builtins__": {}}, self)  # noqa: S307 - the kit's own arithmetic, names resolved above
        except TempcoError:
            raise
        except Exception as error:
            raise TempcoError(f"cannot evaluate {expression!r} in {self.where}: {error}") from None
        if not isinstance(result, (int, float)) or not math.isfinite(result):
            raise TempcoError(f"{expression!r} in {self.where} is {result!r}, not a number")
        return float(result)


# THE KIT

class Kit:
    """The res_xhigh_po model as signoff loads it at one corner: global parameters and the subcircuit."""

    def __init__(self, pdk_root, process, res="typ", cap="typ"):
        self.library = Path(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
        if not self.library.is_file():
            raise TempcoError(f"no kit library {self.library} (set --pdk-root or PDK_ROOT)")
        self.parameters, self.subcircuits = {}, {}
        self.files = []
        for part in self._parts(self.library, process, res, cap):
            if isinstance(part, Path):
                self._read_file(part)
            else:
                self._read(part, self.library.parent, self.library)
        if BASE not in self.subcircuits:
            raise TempcoError(f"no .subckt {BASE} in the files of section {process} of {self.library}")
        self.scope = Scope(self.parameters, where=f"section {process} of {self.library}")
        self.body = self._body()

    @staticmethod
    def _parts(library, process, res, cap):
        """The section's own cards and the files that it includes, in order, with the resistor corner swapped
        in as signoff swaps it (the kit pairs its passive corners with typical transistors only)."""
        def section(path, name):
            text = path.read_text()
            match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
            if not match:
                raise TempcoError(f"no section {name} in {path}")
            for line in match[1].split("\n"):
                words = [word.strip("\"'") for word in line.split()]
                if line.startswith(".lib "):
                    yield from section(path.parent / words[1], words[2])
                elif line.startswith(".include "):
                    yield path.parent / words[1]
                elif line.startswith("."):
                    yield line

        def swapped(path):
            if res == "typ":
                return path
            return Path(str(path).replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                        .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}"))

        for part in section(library, process):
            if isinstance(part, Path):
                part = swapped(part)
                if not part.is_file():
                    raise TempcoError(f"the kit has no {part}")
            yield part

    def _read_file(self, path):
        if path.resolve() in self.files:
            return
        self.files.append(path.resolve())
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise TempcoError(f"cannot read the kit's {path}: {error}") from None
        self._read(text, path.parent, path)

    def _read(self, text, folder, source=None):
        inside = None
        for _, _, joined in logical_lines(text)[1]:
            card = joined.strip()
            lower = card.lower()
            if lower.startswith(".include") and inside is None:
                self._read_file(folder / card.split(None, 1)[1].strip().strip("\"'"))
            elif lower.startswith(".subckt"):
                words = card.split()
                inside = {"name": words[1].lower(), "header": card, "params": {}, "elements": [], "models": {},
                          "source": source or self.library}
            elif lower.startswith(".ends"):
                if inside is not None and inside["name"] not in self.subcircuits:  # ngspice keeps the first
                    self.subcircuits[inside["name"]] = inside
                inside = None
            elif lower.startswith(".param"):
                target = inside["params"] if inside is not None else self.parameters
                target.update(assignments(card[len(".param"):]))
            elif lower.startswith(".model") and inside is not None:
                words = card.split(None, 3)
                inside["models"][words[1].lower()] = assignments(words[3] if len(words) > 3 else "")
            elif inside is not None and card and not card.startswith("."):
                inside["elements"].append(card)

    def _body(self):
        """The body: the one behavioural resistor of the subcircuit, with its model's tc1, tc2 and tnom."""
        subcircuit = self.subcircuits[BASE]
        behavioural = []
        for card in subcircuit["elements"]:
            if not card[:1].lower() == "r":
                continue
            words = card.split()
            values = assignments(" ".join(words[3:]))
            model = next((word.lower() for word in words[3:] if "=" not in word and word.lower() in subcircuit["models"]), None)
            if "r" in values and re.search(r"\b[vi]\(", values["r"], re.I):
                behavioural.append((words[0], values["r"], model))
        if len(behavioural) != 1:
            raise TempcoError(f"expected one behavioural resistor (the body) in {BASE}, found {len(behavioural)}")
        name, expression, model = behavioural[0]
        if model is None:
            raise TempcoError(f"the body {name} of {BASE} names no .model of its subcircuit")
        card = subcircuit["models"][model]
        for key in ("tc1", "tc2", "tnom"):
            if key not in card:
                raise TempcoError(f".model {model} of {BASE} has no {key}")
        first = re.search(r"\s([A-Za-z_]\w*)\s*=", subcircuit["header"])
        header = assignments(subcircuit["header"][first.start():]) if first else {}
        return {"name": name, "expression": expression, "source": subcircuit["source"], "model": model, "card": card,
                "defaults": header, "params": subcircuit["params"]}

    def coefficient(self):
        """(tc1, tc2, tnom) of the body's model at this corner."""
        card = self.body["card"]
        return tuple(self.scope.value(card[key]) for key in ("tc1", "tc2", "tnom"))

    def factor(self, temp):
        tc1, tc2, tnom = self.coefficient()
        return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2

    def body_ohms(self, w, l, mult=1.0):
        """The body's resistance at zero bias for an instance of width w and length l (um)."""
        instance = {key: repr(float(value)) for key, value in (self.body["defaults"] | {"w": w, "l": l, "mult": mult}).items()}
        local = Scope(instance | self.body["params"], outer=self.scope, where=f".subckt {BASE}")
        return local.value(self.body["expression"])

    def width(self, device):
        """The fixed width of a wrapper such as sky130_fd_pr__res_xhigh_po_0p35, or None for the base device."""
        device = device.lower()
        if device == BASE:
            return None
        wrapper = self.subcircuits.get(device)
        if wrapper is None:
            raise TempcoError(f"the kit has no .subckt {device}")
        calls = [card for card in wrapper["elements"] if re.search(rf"\s{BASE}(\s|$)", card, re.I)]
        values = assignments(" ".join(calls[0].split()[5:])) if len(calls) == 1 else {}
        if "w" not in values or not PLAIN_NUMBER.fullmatch(values["w"]) or values.get("l", "").lower() != "l":
            raise TempcoError(f"cannot read how {device} calls {BASE} (a plain w and l=l are expected)")
        return float(values["w"])

    def length_for(self, w, l, factor, mult=1.0):
        """The L whose body is factor times the body of L, found by the secant method on the kit's expression."""
        target = factor * self.body_ohms(w, l, mult)
        if not target > 0:
            raise TempcoError(f"the body of W={w} L={l} is {target / factor} Ohm, not a resistance")
        a, b = l, l * factor
        fa, fb = self.body_ohms(w, a, mult) - target, self.body_ohms(w, b, mult) - target
        for _ in range(60):
            if fa == 0:
                return a
            if fb == fa:
                break
            a, fa, b = b, fb, b - fb * (b - a) / (fb - fa)
            fb = self.body_ohms(w, b, mult) - target
            if abs(fb) <= 1e-12 * target:
                return b
        raise TempcoError(f"no length gives {target:.6g} Ohm at W={w} (from L={l})")


# CORNERS

def corners(path, seen=()):
    """{name: corner table} of a signoff configuration and the files it includes."""
    path = Path(path)
    if path.resolve() in seen:
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TempcoError(f"{path}: {error}") from None
    found = {}
    includes = data.get("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        found |= corners(other, (*seen, path.resolve()))
    for entry in data.get("corner", []):
        found.setdefault(entry["name"], entry)
    return found


# NETLISTS

def instance(card, where):
    """(token index of L, its width or None, L, mult) of a res_xhigh_po instance card, or raises."""
    words = card.split()
    if not words[0][:1].lower() == "x":
        raise TempcoError(f"{where}: {words[0]} names {BASE} but is not a subcircuit instance (X...): {card.strip()}")
    models = [index for index, word in enumerate(words) if DEVICE.fullmatch(word)]
    if len(models) != 1:
        raise TempcoError(f"{where}: cannot find the device name in: {card.strip()}")
    model = models[0]
    if model < 4 or any("=" in word for word in words[1:model]):
        raise TempcoError(f"{where}: {words[0]} needs three nodes before {words[model]}: {card.strip()}")
    found = {}
    for index, word in enumerate(words[model + 1:], model + 1):
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise TempcoError(f"{where}: {words[0]}: cannot read {word!r} (parameters are written name=value): {card.strip()}")
        key = key.lower()
        if key in found:
            raise TempcoError(f"{where}: {words[0]} gives {key} twice")
        found[key] = (index, value)
    for key in ("l", "w", "mult", "m"):
        if key in found and not PLAIN_NUMBER.fullmatch(found[key][1]):
            raise TempcoError(f"{where}: {words[0]}: {key}={found[key][1]} is not a plain number")
    if "l" not in found:
        raise TempcoError(f"{where}: {words[0]} has no L")
    return words, model, found


def scale_netlist(text, kit, factor, source, where=None):
    """(the netlist with every res_xhigh_po instance's L scaled, [(instance, old L, new L)])."""
    where = where or source
    if not re.search(r"(?im)^\s*\.subckt\s", text):
        raise TempcoError(f"{where}: not a cell netlist (no .subckt line)")
    physical, cards = logical_lines(text)
    changed = []
    for number, indexes, card in cards:
        if not re.search(BASE, card, re.I):
            continue
        at = f"{where}:{number}"
        if card.lstrip().startswith("."):
            raise TempcoError(f"{at}: a card that names {BASE} in the cell's own netlist: {card.strip()}")
        words, model, found = instance(card, at)
        width = kit.width(words[model])
        if width is None:
            if "w" not in found:
                raise TempcoError(f"{at}: {words[0]} has no W")
            width = float(found["w"][1])
        old = float(found["l"][1])
        mult = float(found["mult"][1]) if "mult" in found else 1.0
        if old <= 0 or width <= 0:
            raise TempcoError(f"{at}: {words[0]} has W={width} L={old}")
        new = old if factor == 1 else kit.length_for(width, old, factor, mult)
        if not (new > 0 and math.isfinite(new)):
            raise TempcoError(f"{at}: {words[0]}: no positive length gives the scaled body")
        changed.append((words[0], old, new))
        if new == old:
            continue
        token = words[found["l"][0]]
        replacement = f"{token.partition('=')[0]}={new:.10g}"
        # Only the L token changes, on the physical line that holds it, so every line keeps its place.
        pattern = re.compile(rf"(?<=[\s+]){re.escape(token)}(?=\s|$|;)")
        holders = [index for index in indexes if pattern.search(without_comment(physical[index]))]
        if len(holders) != 1:
            raise TempcoError(f"{at}: cannot find {token} of {words[0]} on one line")
        physical[holders[0]] = pattern.sub(replacement, physical[holders[0]], count=1)
    return "\n".join(physical), changed


def header_line(source, corner, entry, temp, factor, coefficient):
    tc1, tc2, tnom = coefficient
    return (f"* generated by {SCRIPT} from {source} for corner {corner} ({entry.get('process')}, {temp:g} C, "
            f"res {entry.get('res', 'typ')}): every {BASE} length scaled so that its body is the kit's at {temp:g} C "
            f"(tc1={tc1:.6g}, tc2={tc2:.6g}, tnom={tnom:g}, body x{factor:.6f}); do not edit")


def generate(netlists, corner_names, limits, pdk_root, out):
    """Writes OUT/<corner>/<netlist name> for each corner; returns the report's lines."""
    table = corners(limits)
    texts = []
    for path in netlists:
        try:
            texts.append((Path(path), Path(path).read_text()))
        except OSError as error:
            raise TempcoError(f"cannot read {path}: {error}") from None
    names = [path.name for path, _ in texts]
    if len(set(names)) != len(names):
        raise TempcoError("two netlists have the same file name")
    report, outputs = [], []
    for name in corner_names:
        if name not in table:
            raise TempcoError(f"{limits} names no corner {name} (it has {', '.join(table)})")
        entry = table[name]
        for key in ("process", "temp"):
            if key not in entry:
                raise TempcoError(f"corner {name} of {limits} has no {key}")
        kit = Kit(pdk_root, entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"))
        coefficient = kit.coefficient()
        temp = float(entry["temp"])
        factor = kit.factor(temp)
        written, total = [], 0
        lines = [f"corner {name}: {entry['process']}, {temp:g} C, res {entry.get('res', 'typ')}; body tc1={coefficient[0]:.6g} "
                 f"tc2={coefficient[1]:.6g} tnom={coefficient[2]:g} of {kit.subcircuits[BASE]['source']}; body factor {factor:.6f}"]
        for path, text in texts:
            scaled, changed = scale_netlist(text, kit, factor, str(path))
            total += len(changed)
            written.append((path.name, header_line(str(path), name, entry, temp, factor, coefficient) + "\n" + scaled))
            lines.append(f"  {path.name}: {len(changed)} {BASE}" + "".join(
                f"\n    {device} L {old:g} -> {new:.10g}" for device, old, new in changed))
        if total == 0:
            raise TempcoError(f"no {BASE} instance in {', '.join(map(str, netlists))}: nothing to scale, so the copies would "
                              f"miss nothing and mean nothing; is the device named otherwise now?")
        outputs.append((Path(out, name), written, lines))
        report += lines
    # Nothing is written until every corner has been worked out, and a corner's folder holds this run's copies alone.
    for folder, written, lines in outputs:
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.spice"):
            stale.unlink()
        for file_name, text in written:
            (folder / file_name).write_text(text)
        (folder / "scaling.txt").write_text("\n".join(lines) + "\n")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("netlists", nargs="+", help="cell netlists (build/xschem/CELL.spice)")
    parser.add_argument("--corner", action="append", required=True, help="a corner of the limits file; repeat for more")
    parser.add_argument("--limits", default="signoff/arcwake.limits.toml", help="signoff configuration that names the corners")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--out", default="build/tempco")
    args = parser.parse_args(argv)
    try:
        report = generate(args.netlists, args.corner, args.limits, args.pdk_root, args.out)
    except TempcoError as error:
        print(f"{SCRIPT}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
