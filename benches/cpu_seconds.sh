#!/bin/sh
# CPU seconds of the ngspice run that calls this script, printed as a figure.
# The leading newline keeps the figure off ngspice's progress line.
pid=$PPID
while [ "$pid" -gt 1 ]; do
  name=$(cat /proc/"$pid"/comm 2>/dev/null) || break
  if [ "$name" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{ printf "\ncpu_seconds = %.0f\n", ($14 + $15) / tick }' /proc/"$pid"/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/"$pid"/stat)
done
echo "cpu_seconds.sh: no ngspice process above this script" >&2
exit 1
