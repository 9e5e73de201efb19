#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/logic
work=$out/flow
export LOGIC_HOME=$root/logic
results=$work/results/ihp-sg13g2/spread/base
logs=$work/logs/ihp-sg13g2/spread/base

rm -rf "$work" "$out/spread.v" "$out/slack.txt"
mkdir -p "$work"

/usr/bin/time -o "$out/flow_time.txt" -f '%e %U %S' \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$LOGIC_HOME/config.mk" WORK_HOME="$work" NUM_CORES=3 finish \
  > "$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log"; echo "flow: failed, see $out/flow.log" >&2; exit 1; }

cp "$results/1_2_yosys.v" "$out/spread.v"

# worst slack of the routed design, each corner on its own
cat > "$out/slack.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  foreach check {max min} {
    puts "slack \$corner \$check [format %.4f [sta::worst_slack -corner \$corner -\$check]]"
  }
}
TCL
openroad -no_init -exit "$out/slack.tcl" > "$out/slack.txt" 2>&1 || { cat "$out/slack.txt"; exit 1; }

python3 - "$out" "$logs" <<'PY'
import json, math, re, sys
from pathlib import Path

out, logs = Path(sys.argv[1]), Path(sys.argv[2])

def metric(name, key):
    value = json.loads((logs / name).read_text()).get(key)
    if value is None or not math.isfinite(float(value)):
        sys.exit(f"flow: no {key} in {name}")
    return value

slack = {}
for line in (out / "slack.txt").read_text().splitlines():
    found = re.fullmatch(r"slack (slow|fast) (max|min) (\S+)", line.strip())
    if found:
        slack[found[1], found[2]] = float(found[3])
if len(slack) != 4:
    sys.exit("flow: worst slack missing from slack.txt")

wall, user, system = (float(word) for word in (out / "flow_time.txt").read_text().split()[-3:])

# slack_CORNER_ns is the worse of setup and hold
for corner in ("slow", "fast"):
    print(f"slack_{corner}_setup_ns = {slack[corner, 'max']:.4f}")
    print(f"slack_{corner}_hold_ns = {slack[corner, 'min']:.4f}")
    print(f"slack_{corner}_ns = {min(slack[corner, 'max'], slack[corner, 'min']):.4f}")
print(f"route_violations = {int(metric('5_2_route.json', 'detailedroute__route__drc_errors'))}")
print(f"cells = {int(metric('6_report.json', 'finish__design__instance__count__stdcell'))}")
print(f"area_um2 = {float(metric('6_report.json', 'finish__design__instance__area__stdcell')):.2f}")
print(f"flow_wall_s = {wall:.1f}")
print(f"flow_cpu_s = {user + system:.1f}")
PY
