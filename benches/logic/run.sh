#!/usr/bin/env bash
# Logic bench: the configuration register and four channel models in Icarus and Verilator
set -u -o pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in iverilog vvp verilator python3; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

sources=(rtl/gasdpet_config.sv model/gasdpet_channel.sv rtl/tb/gasdpet_config_tb.sv)
for file in "${sources[@]}" model/gasdpet_channel_params.svh benches/logic/figures.py; do
  [[ -f $file ]] || fail "missing $file"
done

# builds
iverilog -g2012 -Imodel -o "$work/tb.vvp" "${sources[@]}" > "$work/icarus_build.log" 2>&1 \
  || fail "Icarus compile failed, see $work/icarus_build.log"
rm -rf "$work/verilator"
verilator --binary --timing -j 1 --timescale 1ns/1ps -Wno-fatal -Imodel \
  --top-module gasdpet_config_tb -Mdir "$work/verilator" -o tb "${sources[@]}" \
  > "$work/verilator_build.log" 2>&1 \
  || fail "Verilator compile failed, see $work/verilator_build.log"
grep "^%Warning" "$work/verilator_build.log" >&2

# runs
"$work/verilator/tb" > "$work/verilator.log" 2>&1 \
  || fail "Verilator run failed, see $work/verilator.log"
vvp -n "$work/tb.vvp" > "$work/icarus.log" 2>&1 \
  || fail "Icarus run failed, see $work/icarus.log"

grep -h "^FAIL\|^UNKNOWN" "$work/icarus.log" "$work/verilator.log" >&2
python3 benches/logic/figures.py "$work/icarus.log" "$work/verilator.log"
