#!/usr/bin/env bash
set -u

out=${SIGNOFF_DIR:-build/controller}
mkdir -p "$out"
status=0

# BUILD
iverilog -g2012 -Wall -o "$out/controller_tb.vvp" rtl/controller.sv model/semper_model.sv tb/controller_tb.sv \
  || { echo "controller_tb does not compile"; exit 1; }
iverilog -g2012 -Wall -s reset_tb -o "$out/reset_tb.vvp" rtl/controller.sv tb/reset_tb.sv \
  || { echo "reset_tb does not compile"; exit 1; }

# RUN
# vvp exits 0 after $finish, so each log must also hold its figure line, exactly once.
run() {
  local bench=$1 figure=$2
  vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1
  local code=$?
  cat "$out/$bench.log"
  if [ $code -ne 0 ]; then
    echo "$bench exited with $code"
    status=1
  elif [ "$(grep -Ec "^$figure = [0-9]+$" "$out/$bench.log")" -ne 1 ]; then
    echo "$bench printed no single line $figure"
    status=1
  fi
}

run controller_tb failures
run reset_tb unknown_outputs
exit $status
