#!/bin/sh
# Controller bench and reset test, compiled and run with Icarus, from the project's root; prints their figures.
set -u
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder" || exit 1

# COMPILE
iverilog -g2012 -Wall -Wno-timescale -o "$folder/controller_tb.vvp" \
  logic/controller_tb.sv model/felsic_ion_model.sv rtl/controller.sv || exit 1
iverilog -g2012 -Wall -Wno-timescale -o "$folder/reset_tb.vvp" logic/reset_tb.sv rtl/controller.sv || exit 1

# RUN: a simulation that stops or leaves out its figure fails the bench
status=0
vvp -n "$folder/controller_tb.vvp" +model_params=tests/cases/logic/model_parameters.txt > "$folder/controller_tb.log" 2>&1 || status=1
vvp -n "$folder/reset_tb.vvp" > "$folder/reset_tb.log" 2>&1 || status=1
cat "$folder/controller_tb.log" "$folder/reset_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$folder/controller_tb.log" || { echo "logic: no failures figure"; status=1; }
grep -q '^reset_unknown_outputs = [0-9][0-9]*$' "$folder/reset_tb.log" || { echo "logic: no reset_unknown_outputs figure"; status=1; }
exit $status
