#!/usr/bin/env bash
# The kit's stock OpenROAD flow on the CDR logic, then its timing and power report
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/flow.sh WORK_FOLDER}")
here=$(dirname "$(realpath "$0")")
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-$(nproc)}")

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp
mkdir -p "$work"

liberty() {
  "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# Make would take an earlier run's results as up to date.
"${flow[@]}" clean_all > "$work/clean.log"
"${flow[@]}" synth

# A period in the wrong unit would leave timing repair working on an impossible clock for half an
# hour, so we stop after synthesis when any register's clock pin can't take the clocks as given.
export FLOW_RESULTS=$work/results/asap7/cdr_logic/base
FLOW_LIBERTY=$(liberty WC_NLDM_LIB_FILES) sta -no_splash -exit "$here/clock_check.tcl" > "$work/clock_check.log"
if ! grep -q "^slow clock_pin_violations = 0$" "$work/clock_check.log"; then
  echo "flow: stopped after synthesis, since a register's clock pin can't take the SDC's clocks (clock_check.log)"
  exit 3
fi

"${flow[@]}"

for corner in slow:WC fast:BC typical:TC; do
  FLOW_CORNER=${corner%:*} FLOW_LIBERTY=$(liberty "${corner#*:}_NLDM_LIB_FILES") \
    sta -no_splash -exit "$here/report.tcl"
done > "$work/report.log"
