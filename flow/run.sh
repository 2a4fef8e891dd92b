#!/usr/bin/env bash
# Flow bench: the configuration register through the stock OpenROAD flow on sky130hd
set -u -o pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=$work/orfs

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the OpenROAD flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"
for file in rtl/gasdpet_config.sv flow/config.mk flow/gasdpet_config.sdc flow/timing.tcl flow/figures.py; do
  [[ -f $file ]] || fail "missing $file"
done

orfs_make() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" GASDPET_ROOT="$root" \
    WORK_HOME="$orfs" NUM_CORES=2 "$@"
}

# synthesis to the final layout
rm -rf "$orfs"
mkdir -p "$orfs"
(cd "$orfs" && orfs_make) > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"

results=$orfs/results/sky130hd/gasdpet_config/base
reports=$orfs/reports/sky130hd/gasdpet_config/base
logs=$orfs/logs/sky130hd/gasdpet_config/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
  "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [[ -f $file ]] || fail "the flow left no $file"
done

# slack at both corners, antennas and cells on the routed layout
library() {
  (cd "$orfs" && orfs_make --no-print-directory "print-$1") | sed -n "s/^$1: *//p"
}
slow=$(library SLOW_LIB_FILES)
fast=$(library FAST_LIB_FILES)
[[ -f $slow && -f $fast ]] || fail "no slow or fast Liberty from flow/config.mk"
FLOW_RESULTS=$results FLOW_SDC=$root/flow/gasdpet_config.sdc \
  FLOW_TIMING_REPORT=$work/timing.rpt FLOW_ANTENNA_REPORT=$work/antenna.rpt \
  SLOW_LIB_FILES=$slow FAST_LIB_FILES=$fast \
  openroad -no_init -exit flow/timing.tcl > "$work/timing.log" 2>&1 \
  || fail "the timing run stopped, see $work/timing.log"

python3 flow/figures.py --timing "$work/timing.rpt" --timing-log "$work/timing.log" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
