#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
FIGURE = re.compile(r"^(failures|reset_unknowns) = (\d+)$", re.MULTILINE)

# The register as written and as synthesised onto the kit's cells, each around the model.
VIEWS = {
    "rtl": ["rtl/arcwake_trim.sv"],
    "gates": ["build/logic/arcwake_trim.v", os.path.join(CELLS, "primitives.v"),
              os.path.join(CELLS, "sky130_fd_sc_hd.v")],
}


class LogicError(Exception):
    pass


def run_view(name, sources, run_dir):
    binary = os.path.join(run_dir, f"logic_{name}.vvp")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_tb",
               "-o", binary, "benches/logic_tb.sv", "rtl/arcwake_model.sv"] + sources
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on the {name} view: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, f"logic_{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp stopped with {result.returncode} on the {name} view")
    figures = dict(FIGURE.findall(result.stdout))
    if set(figures) != {"failures", "reset_unknowns"}:
        raise LogicError(f"the {name} view printed no verdict")
    return {key: int(value) for key, value in figures.items()}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic"))
    os.makedirs(run_dir, exist_ok=True)
    totals = {"failures": 0, "reset_unknowns": 0}
    try:
        for name, sources in VIEWS.items():
            figures = run_view(name, sources, run_dir)
            for key, value in figures.items():
                print(f"{key}_{name} = {value}")
                totals[key] += value
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for key, value in totals.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
