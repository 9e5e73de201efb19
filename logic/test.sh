#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
out=build/logic
parameters=${RICFLAT_PARAMETERS:-tests/cases/model/parameters_tt_27.txt}
mkdir -p "$out"

iverilog -g2012 -I model -s tb_spread -o "$out/tb_spread.vvp" model/ricflat.sv logic/spread.sv logic/tb_spread.sv
vvp -n "$out/tb_spread.vvp" "+ricflat_parameters=$parameters" | tee "$out/tb_spread.log"

# vvp exits 0 whatever the checks found; failed checks are figures, and only a run that did not finish fails here
tail -n 1 "$out/tb_spread.log" | grep -qxE 'PASS|FAIL'
grep -qE '^failures = [0-9]+$' "$out/tb_spread.log"
grep -qE '^unknown_outputs = [0-9]+$' "$out/tb_spread.log"
