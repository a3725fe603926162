#!/bin/sh
# CPU seconds of the ngspice run whose .control section calls this, from its own rusage in /proc,
# and a progress line that names the run by its folder (corner and settings)
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v tick="$(getconf CLK_TCK)" -v where="$(date +%H:%M:%S) $(basename "$PWD")" \
            '{ printf "note: ngspice CPU %.2f s\nprogress: %s: ngspice run ends, %.0f s of CPU\n", ($14 + $15) / tick, where, ($14 + $15) / tick }' \
            /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "error: no ngspice run above bench/cputime.sh"
exit 1
