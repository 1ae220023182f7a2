#!/usr/bin/env bash
# Wake sequencer through the stock ORFS flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")
results=$work/results/ihp-sg13g2/wake_sequencer/base
reports=$work/reports/ihp-sg13g2/wake_sequencer/base
logs=$work/logs/ihp-sg13g2/wake_sequencer/base

# Start from a clean work folder
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to routing, the final report and the GDS
echo "flow: synthesis to GDS in $work"
if ! "${orfs[@]}" finish > "$work/finish.log" 2>&1; then
  tail -40 "$work/finish.log"
  echo "flow: error: the ORFS flow stopped, see $work/finish.log" >&2
  exit 1
fi

# Fill the block so that the deck's density rules see a finished layout
echo "flow: fill"
if ! klayout -zz -rd in_gds="$results/6_final.gds" -rd out_gds="$results/6_final_filled.gds" \
    -r "$root/flow/fill.py" > "$work/fill.log" 2>&1; then
  tail -20 "$work/fill.log"
  echo "flow: error: the fill stopped, see $work/fill.log" >&2
  exit 1
fi
grep '^fill:' "$work/fill.log" || true

# Run the platform's full KLayout DRC on the filled GDS
# The maximal deck is used because only it holds the filler rules. The flow's own lvs target fails as
# installed, so it is left out.
platform=$("${orfs[@]}" -s print-PLATFORM_DIR | sed -n 's/^PLATFORM_DIR: //p')
deck=$platform/drc/sg13g2_maximal.lydrc
if [ ! -f "$deck" ]; then
  echo "flow: error: the platform has no DRC deck at $deck" >&2
  exit 1
fi
echo "flow: KLayout DRC with $(basename "$deck")"
if ! klayout -zz -rd in_gds="$results/6_final_filled.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -r "$deck" > "$logs/6_drc.log" 2>&1; then
  tail -40 "$logs/6_drc.log"
  echo "flow: error: the DRC run stopped, see $logs/6_drc.log" >&2
  exit 1
fi

# Time each corner alone with the derate
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  variable=${corner^^}_LIB_FILES
  libs=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  if [ -z "$libs" ]; then
    echo "flow: error: the platform gives no $variable" >&2
    exit 1
  fi
  if ! FLOW_LIBS=$libs FLOW_RESULTS=$results FLOW_CORNER=$corner \
      openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1; then
    tail -20 "$work/slack_$corner.log"
    echo "flow: error: timing at the $corner corner stopped" >&2
    exit 1
  fi
done

# Print the figures
python3 "$root/flow/figures.py" "$work" "$reports" "$logs"
