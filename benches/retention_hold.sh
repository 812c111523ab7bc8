#!/usr/bin/env bash
# DC hold margin of every array cell at the rail that the retention run settled on
# the regulator and the latches are switched off, so that each DC step converges without gmin stepping
set -euo pipefail
root=$(pwd)
cd "$SIGNOFF_DIR"
rail=$(cat rail.txt)
/usr/bin/python3 "$root/benches/dc_deck.py" run.sp "$root/benches/retention_hold.ctl" hold.sp "rail=$rail" \
    "off:xregulator=vdd" "off:xregulator=vrail" "off:xsense=vdd"
ngspice -b hold.sp > hold.log 2>&1
if grep -qi "^error" hold.log; then
  grep -i "^error" hold.log | sed 's/^/hold sweep: /' >&2
  exit 1
fi
/usr/bin/python3 "$root/benches/butterfly.py" "$rail" vtc_q.txt vtc_qb.txt
