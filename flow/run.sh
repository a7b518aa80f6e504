#!/usr/bin/env bash
# The ready logic through ORFS on ihp-sg13g2, then the kit's KLayout DRC; prints the flow bench's figures
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base

rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS

# flow
# The flow's `make lvs` fails as installed on this machine, so it is not called and the logic has no
# LVS result.
echo "flow: make, log in $work/flow.log" >&2
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > flow.log 2>&1; then
  tail -n 20 flow.log >&2
  echo "flow: make failed" >&2
  exit 1
fi

# kit DRC
# Density is left out because it is judged on the finished die, not on this block. The kit's extra
# rules are left out too: it marks them as not verified, and they take longer than the whole flow.
echo "flow: kit DRC, log in $work/drc.log" >&2
drc_status=0
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=seq --run_dir="$work/drc" \
  --no_density --disable_extra_rules --antenna > drc.log 2>&1 || drc_status=$?

echo "flow: $((SECONDS - start)) s" >&2

# figures
python3 - "$logs" "$work/drc/6_final_seq_full.lyrdb" "$drc_status" <<'EOF'
import json, math, sys
import xml.etree.ElementTree as ET

logs, lyrdb, drc_status = sys.argv[1], sys.argv[2], int(sys.argv[3])

def metric(stage, key):
    with open(f"{logs}/{stage}.json") as f:
        value = json.load(f)[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {stage}.json has no number for {key}")
    return value

setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
route_drc = metric("5_2_route", "detailedroute__route__drc_errors")
antennas = metric("5_2_route", "detailedroute__antenna__violating__nets")

kit_drc = sum(1 for _ in ET.parse(lyrdb).getroot().iter("item"))
if drc_status not in (0, 1) or (drc_status == 0) != (kit_drc == 0):
    sys.exit(f"flow: the kit's DRC exited {drc_status} with {kit_drc} markers")

print(f"flow: router DRC {route_drc}, check_antennas {antennas} nets, kit DRC {kit_drc}",
      file=sys.stderr)
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {int(route_drc + antennas + kit_drc)}")
EOF
