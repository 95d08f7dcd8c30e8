#!/bin/bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base

# FLOW
# Every run starts from an empty folder, so no result of an older RTL or SDC is reused.
rm -rf "$work"
mkdir -p "$work"
if ! TMPDIR=/tmp make -C "${FLOW_HOME:?}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: a step failed, see build/flow/flow.log" >&2
  exit 1
fi

# FIGURES
for file in "$logs/5_2_route.log" "$reports/5_route_drc.rpt" "$reports/6_corners.rpt" "$logs/6_report.json"; do
  if [ ! -f "$file" ]; then
    echo "flow: no ${file#$root/}" >&2
    exit 1
  fi
done

field() {
  local value
  value=$(awk -v key="$1" -v name="$2" '$1 == key && $2 == name { print $3 }' "$reports/6_corners.rpt")
  if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
    echo "flow: no $1 $2 in 6_corners.rpt" >&2
    exit 1
  fi
  echo "$value"
}

drc=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
if [ "$drc" != "$logged" ]; then
  echo "flow: 5_route_drc.rpt lists $drc violations and 5_2_route.log ${logged:-none}" >&2
  exit 1
fi
unrouted=$(awk '$1 == "unrouted" { print $2 }' "$reports/6_corners.rpt")
if ! [[ $unrouted =~ ^[0-9]+$ ]]; then
  echo "flow: no unrouted count in 6_corners.rpt" >&2
  exit 1
fi

setup_slow=$(field setup slow)
hold_slow=$(field hold slow)
setup_fast=$(field setup fast)
hold_fast=$(field hold fast)
setup=$(field setup worst)
hold=$(field hold worst)

echo "slow corner: setup slack $setup_slow ns, hold slack $hold_slow ns"
echo "fast corner: setup slack $setup_fast ns, hold slack $hold_fast ns"

# CONSTRAINED PATHS
# OpenSTA gives an unclocked register an infinite slack and only a warning, so a clock on
# the wrong port would pass on its numbers alone. Where a register endpoint is unconstrained
# or a slack is longer than the period, no path is timed there, and that slack is reported
# as minus one period so the row fails on its figure. The period is the one STA read from
# the SDC, as corners.tcl writes it.
unconstrained=$(awk '$1 == "unconstrained" { print $2 }' "$reports/6_corners.rpt")
if ! [[ $unconstrained =~ ^[0-9]+$ ]]; then
  echo "flow: no unconstrained endpoint count in 6_corners.rpt" >&2
  exit 1
fi
period=$(awk '$1 == "period" { print $3 }' "$reports/6_corners.rpt" | sort -g | head -1)
if ! [[ $period =~ ^[0-9]+(\.[0-9]+)?$ ]] || ! awk -v period="$period" 'BEGIN { exit !(period > 0) }'; then
  echo "flow: no clock period in 6_corners.rpt" >&2
  exit 1
fi
untimed_setup=0
untimed_hold=0
if [ "$unconstrained" -gt 0 ]; then
  echo "flow: $unconstrained register endpoints have no timing constraint (listed in" \
    "build/flow/logs/sky130hd/sequencer/base/6_report.log)" >&2
  untimed_setup=1
  untimed_hold=1
fi
for slack in "setup slow $setup_slow" "hold slow $hold_slow" "setup fast $setup_fast" "hold fast $hold_fast"; do
  read -r check corner value <<< "$slack"
  if awk -v value="$value" -v period="$period" 'BEGIN { exit !(value > period) }'; then
    echo "flow: the $check slack at the $corner corner, $value ns, is longer than the clock period of" \
      "$period ns, so no path there is timed" >&2
    declare "untimed_$check=1"
  fi
done
if [ "$untimed_setup" = 1 ]; then
  setup=-$period
fi
if [ "$untimed_hold" = 1 ]; then
  hold=-$period
fi
python3 -c 'import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["finish__design__instance__count__stdcell"] - metrics["finish__design__instance__count__class:tap_cell"]
area = metrics["finish__design__instance__area__stdcell"] - metrics["finish__design__instance__area__class:tap_cell"]
print(f"routed sequencer: {count} cells, {area:.1f} um2 without tap and fill cells")' "$logs/6_report.json"
echo "route violations $drc, unrouted nets $unrouted"
echo "violations = $((drc + unrouted))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
