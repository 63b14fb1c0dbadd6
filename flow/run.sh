#!/bin/bash
# Stock OpenROAD flow on the calibration logic, then timing and leakage one Liberty at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/lfwake_cal/base
logs=$work/logs/ihp-sg13g2/lfwake_cal/base
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
start=$(date +%s)

if [ -z "${FLOW_HOME:-}" ]; then
  echo "FLOW_HOME must name the OpenROAD flow scripts" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work/power" "$work/sta"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  exit 1
fi

# routed netlist in power-down; Icarus warns on every cell's timing paths, which are dropped
(
  cd "$work/power"
  iverilog -g2012 -gno-specify -o powerdown.vvp -s powerdown_tb "$root/flow/powerdown_tb.sv" \
    "$results/6_final.v" "$stdcells/verilog/sg13g2_stdcell.v" "$stdcells/verilog/sg13g2_udp.v" \
    > compile.log 2>&1 || { tail -20 compile.log; exit 1; }
  vvp -n powerdown.vvp > powerdown.log
)
cat "$work/power/powerdown.log"

# slow and fast are the flow's corners; typ and the 1.35 V library only add leakage figures
declare -A libraries=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
  [typ]=sg13g2_stdcell_typ_1p20V_25C.lib
  [slow_1v35]=sg13g2_stdcell_slow_1p35V_125C.lib
)
for corner in slow fast typ slow_1v35; do
  {
    echo "set final_odb $results/6_final.odb"
    echo "set final_spef $results/6_final.spef"
    echo "set liberty $stdcells/lib/${libraries[$corner]}"
    echo "set constraints $root/flow/constraint.sdc"
    echo "set powerdown_vcd $work/power/powerdown.vcd"
    echo "set power_json $work/sta/power_$corner.json"
    echo "source $root/flow/sta.tcl"
  } > "$work/sta/$corner.tcl"
  openroad -no_init -threads 2 -exit "$work/sta/$corner.tcl" > "$work/sta/$corner.log" 2>&1 || {
    tail -20 "$work/sta/$corner.log"
    exit 1
  }
done

# The Liberty has no corner at 105 C. The routed netlist is also simulated on transistors in
# power-down at the receiver's hot corner, and at the slow Liberty's own point to compare.
mkdir -p "$work/leakage"
{
  echo "read_db $results/6_final.odb"
  echo "write_cdl -masters $stdcells/cdl/sg13g2_stdcell.cdl $work/leakage/lfwake_cal.cdl"
} > "$work/leakage/write_cdl.tcl"
openroad -no_init -exit "$work/leakage/write_cdl.tcl" > "$work/leakage/write_cdl.log" 2>&1 || {
  tail -20 "$work/leakage/write_cdl.log"
  exit 1
}
# plain net names for ngspice
sed -e 's/\\\[/_/g' -e 's/\\\]//g' -e 's/\[\([0-9]\)\]/_\1/g' "$work/leakage/lfwake_cal.cdl" \
  > "$work/leakage/lfwake_cal.spice"
declare -A transistor_corners=([ff_hot]="ff 105 1.32" [ss_hot]="ss 125 1.08")
for corner in ff_hot ss_hot; do
  read -r process temperature supply <<< "${transistor_corners[$corner]}"
  mkdir -p "$work/leakage/$corner"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$root/flow/leakage.sp" \
    "$work/leakage/lfwake_cal.spice" "$work/leakage/$corner/"
  printf '.lib cornerMOSlv.lib mos_%s\n.temp %s\n.param supply=%s\n' \
    "$process" "$temperature" "$supply" > "$work/leakage/$corner/corner.sp"
  (cd "$work/leakage/$corner" && PDK=ihp-sg13g2 ngspice -b leakage.sp > leakage.log 2>&1) &
done
for job in $(jobs -p); do
  wait "$job" || { echo "a leakage simulation failed" >&2; exit 1; }
done

python3 "$root/tools/flow_report.py" \
  --route-log "$logs/5_2_route.log" \
  --metrics "$logs/6_report.json" \
  --powerdown-log "$work/power/powerdown.log" \
  --timing slow="$work/sta/slow.log" --timing fast="$work/sta/fast.log" \
  --power slow="$work/sta/power_slow.json" --power fast="$work/sta/power_fast.json" \
  --power typ="$work/sta/power_typ.json" --power slow_1v35="$work/sta/power_slow_1v35.json" \
  --transistors ff_hot="$work/leakage/ff_hot/leakage.log" \
  --transistors ss_hot="$work/leakage/ss_hot/leakage.log" \
  --leakage-from slow

# wall and processor time of the whole run
echo "flow_wall_s = $(($(date +%s) - start))"
times > "$work/times.log"
tail -1 "$work/times.log" | awk '{ split($1, user_time, "m"); split($2, system_time, "m");
  printf "flow_cpu_s = %.1f\n", user_time[1] * 60 + user_time[2] + system_time[1] * 60 + system_time[2] }'
