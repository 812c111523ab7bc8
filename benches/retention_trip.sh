#!/usr/bin/env bash
# majority canary trip in DC, run from the retention deck's control block in its run folder
# the regulator and the latches are switched off, and every array row is held in a write so that no cell sits on
# its metastable point, because each of them makes every DC step take gmin stepping
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
if ! /usr/bin/python3 "$root/benches/dc_deck.py" run.sp "$root/benches/retention_trip.ctl" trip.sp \
    "off:xregulator=vdd,vrail" "off:xsense=vdd" "tie:c_active={vdd}" "tie:h_pre_n={vdd}" "tie:h_we={vdd}" \
    "tie:h_wl0={vdd}" "tie:h_wl1={vdd}" "tie:h_wl2={vdd}" "tie:h_wl3={vdd}" "tie:h_wl4={vdd}" "tie:h_wl5={vdd}" "tie:h_wl6={vdd}" "tie:h_wl7={vdd}" "tie:h_wl8={vdd}" "tie:h_wl9={vdd}" "tie:h_wl10={vdd}" "tie:h_wl11={vdd}" "tie:h_wl12={vdd}" "tie:h_wl13={vdd}" "tie:h_wl14={vdd}" "tie:h_wl15={vdd}" \
    "tie:h_din0={vdd}" "tie:h_din2={vdd}" "tie:h_din4={vdd}" "tie:h_din6={vdd}" "tie:h_din8={vdd}" "tie:h_din10={vdd}" "tie:h_din12={vdd}" "tie:h_din14={vdd}"; then
  echo "error: the trip deck could not be derived"
  exit 1
fi
ngspice -b trip.sp > trip.log 2>&1
if [ ! -s trip.raw ] || grep -qi "^error" trip.log; then
  grep -i "^error" trip.log | sed 's/^/error: trip sweep: /'
  echo "error: the trip sweep failed, see trip.log"
  exit 1
fi
grep -i "trip_rail\|nflip_top" trip.log
