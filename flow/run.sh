#!/bin/sh
set -eu

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/config.mk
out=${1:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no $FLOW_HOME/Makefile"
for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# A parent make's flags and command-line variables would leak into the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$out" FLOW_VARIANT=base "$@"
}

# FRESH VARIANT
# The flow's make rules do not depend on config.mk, so every run starts empty.
for folder in logs objects reports results; do
  rm -rf "$out/$folder/sky130hd/arcwake_trim/base"
done
rm -f "$out/flow.log" "$out/slack.log" "$out/figures.txt"

# STOCK FLOW
# Yosys's abc hangs with a long TMPDIR.
cd "$out"
export TMPDIR=/tmp
if ! orfs finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow failed, see $out/flow.log"
fi

# FLOW VARIABLES
variables=$(orfs -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RESULTS_DIR \
  print-LOG_DIR print-REPORTS_DIR print-SDC_FILE) || fail "the flow's variables could not be read"
for name in SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR LOG_DIR REPORTS_DIR SDC_FILE; do
  value=$(printf '%s\n' "$variables" | sed -n "s/^$name: *//p")
  [ -n "$value" ] || fail "the flow gives no $name"
  export "$name=$value"
done
export FIGURES_FILE="$out/figures.txt"

# SLACK AND VIOLATIONS
if ! openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$out/slack.log" 2>&1; then
  tail -n 30 "$out/slack.log" >&2
  fail "slack.tcl failed, see $out/slack.log"
fi

names="setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns route_violations"
[ -f "$FIGURES_FILE" ] || fail "slack.tcl wrote no $FIGURES_FILE"
[ "$(wc -l < "$FIGURES_FILE")" -eq 5 ] || fail "$FIGURES_FILE does not hold five figures"
for name in $names; do
  grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?\$" "$FIGURES_FILE" || fail "no figure $name in $FIGURES_FILE"
done
cat "$FIGURES_FILE"
