#!/bin/sh
# CPU seconds of the ngspice run whose .control section calls this, from its own rusage in /proc
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" '{ printf "note: ngspice CPU %.2f s\n", ($14 + $15) / tick }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "error: no ngspice run above bench/cputime.sh"
exit 1
