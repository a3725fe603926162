#!/bin/sh
# A line in a deck bench's log as its ngspice run starts, named by the run's folder (corner and settings)
echo "progress: $(date +%H:%M:%S) $(basename "$PWD"): ngspice run starts"
