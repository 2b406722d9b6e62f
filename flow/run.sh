#!/usr/bin/env bash
# ==============================================================================
# run.sh                   arnica_logic through the stock ORFS flow
# ==============================================================================
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
project=$(dirname "$flow_dir")
work=${1:-$project/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-2}

for file in "$FLOW_HOME/Makefile" /usr/bin/time \
            "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
            "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
  [ -e "$file" ] || { echo "run.sh: missing $file" >&2; exit 1; }
done

# Every setting and source goes into the variant's name, because ORFS reruns
# no stage when only a setting changes.
variant=v$(cat "$flow_dir"/config.mk "$flow_dir"/*.sdc "$flow_dir"/*.tcl "$project"/rtl/*.sv \
           | sha1sum | cut -c1-12)
for folder in logs objects reports results; do
  rm -rf "$work/$folder/ihp-sg13g2/arnica_logic/$variant"
done
echo "$variant" > "$work/variant"

status=0
/usr/bin/time -v -o "$work/time_$variant.log" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" \
       WORK_HOME="$work" FLOW_VARIANT="$variant" NUM_CORES="$NUM_CORES" finish \
  > "$work/flow_$variant.log" 2>&1 || status=$?

if [ "$status" -ne 0 ]; then
  echo "run.sh: the flow stopped with status $status; see $work/flow_$variant.log" >&2
  tail -n 20 "$work/flow_$variant.log" >&2
  exit "$status"
fi
echo "run.sh: variant $variant finished in $work"
