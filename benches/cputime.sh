#!/bin/sh
# ============================================================================
# cputime.sh  CPU time of the ngspice run that calls it
# ============================================================================
# A deck ends with "shell sh $ROOT/benches/cputime.sh". The shell that
# ngspice starts may sit between, so the walk goes up to ngspice itself.

pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/"$pid"/comm)" != ngspice ]; do
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
if [ "$pid" -le 1 ]; then
  echo "cputime.sh: not called from ngspice" >&2
  exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{ printf "cpu: %.1f s\n", ($14 + $15) / tick }' /proc/"$pid"/stat
