#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN_OVER_Q = 8.617333e-5
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
TOKEN = re.compile(r"@([a-z_0-9]+)@")


class ModelError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line; a later line overrides an earlier one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ModelError(f"{source} printed {', '.join(bad)} as not a number")
    return [figures[name] for name in names]


def fill_tokens(text, values, source):
    def replace(match):
        name = match.group(1)
        if name not in values:
            raise ModelError(f"{source} needs a value for @{name}@")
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


def run_deck(name, body, values, run_dir, header, netlist):
    """Writes model_NAME.sp around the body and returns what its ngspice run printed."""
    parameters = "\n".join(f".param {key}={value:.9g}" for key, value in values.items())
    deck = "\n".join([
        f"model {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice/arcwake_comparator.spice')}",
        f".include {os.path.join(ROOT, 'spice/arcwake_afe.spice')}",
        f".include {os.path.join(ROOT, 'benches/board.spice')}",
        parameters,
        fill_tokens(body, values, name),
        ".end",
        "",
    ])
    path = os.path.join(run_dir, f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(run_dir, f"model_{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=run_dir,
                                stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped with {result.returncode} in {name} ({log})")
    if re.search(r"^\s*Error", text, re.MULTILINE):
        raise ModelError(f"ngspice reported an error in {name} ({log})")
    return read_figures(text)


def body(name):
    with open(os.path.join(ROOT, "benches", "model", f"{name}.sp")) as handle:
        return includes_made_absolute(handle.read())


def bench_deck_body(name):
    """A bench's own deck without its title line, so that both read the same circuit."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        lines = handle.read().splitlines()[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    return includes_made_absolute("\n".join(lines))


def fit(run_dir, header, netlist, temperature):
    """Every model parameter from its own block run, none from the step."""
    loop = run_deck("loop", bench_deck_body("loop"), {}, run_dir, header, netlist)
    vref_op, x_op, out_op, i_ref_na, gm1ro, fp_hz, ffb_hz, gain_fol, n_slope, ro_mohm = require(
        loop, ["vref_v", "x_v", "outamp_v", "i_ref_na", "gm1ro", "fp_hz", "ffb_hz", "gain_fol",
               "n_slope", "ro_mohm"], "the loop run")

    values = {"x_op": x_op, "vref_op": vref_op, "x_low": max(0.05, x_op - 0.6),
              "x_slope": x_op - 0.02, "amp": 5e-3, "carrier": 1e6, "onset": 100e-6,
              "quiet_from": 60e-6, "loaded_from": 120e-6, "stop": 160e-6}
    rectifier = run_deck("rectifier", body("rectifier"), values, run_dir, header, netlist)
    out_floor, krect, pin_ratio = require(rectifier, ["out_floor", "krect", "pin_ratio"],
                                          "the rectifier run")

    values = {"vref_op": vref_op, "period": 20e-3, "span": 60e-3}
    threshold = run_deck("threshold", body("threshold"), values, run_dir, header, netlist)
    trip0, trip16, trip31, t_rise_us, t_fall_us = require(
        threshold, ["trip0_mv", "trip16_mv", "trip31_mv", "t_rise_us", "t_fall_us"],
        "the threshold run")

    v_t = BOLTZMANN_OVER_Q * (temperature + 273.15)
    r_o = ro_mohm * 1e6
    ideal = n_slope * gm1ro / r_o / (4 * v_t)
    return {
        "K_RECT": krect,
        "R_O": r_o,
        "GM1_RO": gm1ro,
        "N_SLOPE": n_slope,
        "F_POLE": fp_hz,
        "GAIN_FOL": gain_fol,
        "TAU_FB": 1 / (2 * math.pi * ffb_hz),
        "V_T": v_t,
        "OUT_REST": out_op,
        "VREF_REST": vref_op,
        "OUT_FLOOR": out_floor,
        "TRIP_0": trip0 * 1e-3,
        "TRIP_16": trip16 * 1e-3,
        "TRIP_31": trip31 * 1e-3,
        "TAU_COMP": (t_rise_us + t_fall_us) / 2 * 1e-6 / math.log(2),
    }, {
        "i_ref_na": i_ref_na,
        "rect_law_ratio": krect / ideal,
        "pin_ratio": pin_ratio,
    }


def write_parameters(path, parameters, time_step):
    """The fitted parameters as SystemVerilog constants for the model's testbenches."""
    with open(path, "w") as handle:
        handle.write("// Generated by benches/model.py from the model runs in this folder.\n")
        handle.write(f"localparam real TIME_STEP = {time_step:.9g};\n")
        for name, value in parameters.items():
            handle.write(f"localparam real {name} = {value:.9g};\n")


def run_model(run_dir, parameters, time_step):
    write_parameters(os.path.join(run_dir, "model_parameters.svh"), parameters, time_step)
    binary = os.path.join(run_dir, "model_tb.vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-s", "model_tb", "-I", run_dir]
    command += [os.path.join(ROOT, "rtl", "arcwake_model.sv"),
                os.path.join(ROOT, "benches", "model_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    log = os.path.join(run_dir, "model_tb.log")
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", binary], cwd=run_dir, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ModelError(f"vvp stopped with {result.returncode} ({log})")
    return read_figures(text)


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: no usable signoff environment ({error})", file=sys.stderr)
        return 1

    try:
        parameters, checks = fit(run_dir, header, netlist, temperature)

        step = run_deck("step", bench_deck_body("step"), {}, run_dir, header, netlist)
        (vstep_mv,) = require(step, ["vstep_mv"], "the step run")

        model = run_model(run_dir, parameters, 2e-6)
        vstep_model_mv, packet_errors, max_run_bits = require(
            model, ["vstep_model_mv", "packet_errors", "max_run_bits"], "the model")
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    print(f"vstep_mv = {vstep_mv:.4f}")
    print(f"vstep_model_mv = {vstep_model_mv:.4f}")
    print(f"step_error_pct = {abs(vstep_model_mv / vstep_mv - 1) * 100:.3f}")
    print(f"bit_errors = {packet_errors:.0f}")
    print(f"max_run_bits = {max_run_bits:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
