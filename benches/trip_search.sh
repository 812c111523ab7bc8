#!/usr/bin/env bash
# majority canary trip in DC, in a second ngspice run from a deck's control block in its run folder
# usage: trip_search.sh CONTROL [dc_deck.py options]
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
control=$1
shift
if ! /usr/bin/python3 "$root/benches/dc_deck.py" run.sp "$root/benches/$control" trip.sp "$@"; then
  echo "error: the trip deck could not be derived"
  exit 1
fi
ngspice -b trip.sp > trip.log 2>&1
if [ ! -s trip.raw ] || grep -qi "^error" trip.log; then
  grep -i "^error" trip.log | sed 's/^/error: trip sweep: /'
  echo "error: the trip sweep failed, see trip.log"
  exit 1
fi
grep -i "trip_rail" trip.log
