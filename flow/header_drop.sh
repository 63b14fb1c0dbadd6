#!/bin/bash
# Dip of the logic's switched rail at the clock edges, after make flow: the routed netlist's current
# on an ideal supply, replayed behind the supply switch
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$root/build/flow/leakage/lfwake_cal.spice
work=$root/build/header_drop
if [ ! -f "$netlist" ]; then
  echo "run make flow first: $netlist is missing" >&2
  exit 1
fi

declare -A corners=([fast]="ff 105 1.32 bcs" [tt]="tt 27 1.2 typ")
run() {
  local corner=$1 process temperature supply passives
  read -r process temperature supply passives <<< "${corners[$corner]}"
  mkdir -p "$work/$corner"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$root/flow/logic_current.sp" \
    "$root/flow/header_drop.sp" "$root/spice/lfwake.spice" "$netlist" "$work/$corner/"
  printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerCAP.lib cap_%s\n.temp %s\n.param supply=%s\n' \
    "$process" "$passives" "$temperature" "$supply" > "$work/$corner/corner.sp"
  (cd "$work/$corner" && PDK=ihp-sg13g2 ngspice -b logic_current.sp > logic_current.log 2>&1)
  (cd "$work/$corner" && PDK=ihp-sg13g2 python3 "$root/tools/header_drop.py" . > drop.log)
}
rm -rf "$work"
run fast &
fast=$!
run tt &
typical=$!
wait "$fast" && wait "$typical" || { echo "a header drop run failed" >&2; exit 1; }
for corner in fast tt; do
  echo "== $corner"
  cat "$work/$corner/drop.log"
  grep -h "Total CPU time\|totcputime" "$work/$corner/logic_current.log" || true
done
