#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
params=build/model/ideal.params
mkdir -p "$out"

# Each step writes its own log. A step that fails, or a bench that does not print its
# figure exactly once, stops the run with a non-zero exit.
step() {
  local log=$1 figure=$2
  shift 2
  if ! "$@" > "$log" 2>&1; then
    cat "$log"
    echo "logic: $* failed" >&2
    exit 1
  fi
  if [ -z "$figure" ]; then
    return
  fi
  cat "$log"
  if [ "$(grep -c "^$figure = [0-9][0-9]*$" "$log")" != 1 ]; then
    echo "logic: $* printed no single $figure" >&2
    exit 1
  fi
}

# IDEAL PARAMETERS
step "$out/params.log" "" make -s "$params"

# SEQUENCE BENCH
step "$out/sequencer_tb.compile.log" "" \
  iverilog -g2012 -o "$out/sequencer_tb.vvp" rtl/sequencer_tb.sv rtl/sequencer.sv model/kelbiq_model.sv
step "$out/sequencer_tb.log" failures vvp -n "$out/sequencer_tb.vvp" "+params=$params"

# RESET TEST
step "$out/sequencer_reset_tb.compile.log" "" \
  iverilog -g2012 -o "$out/sequencer_reset_tb.vvp" rtl/sequencer_reset_tb.sv rtl/sequencer.sv
step "$out/sequencer_reset_tb.log" reset_unknowns vvp -n "$out/sequencer_reset_tb.vvp"
