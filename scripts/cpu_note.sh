#!/bin/sh
# =============================================================================
# cpu_note.sh   CPU seconds of the calling ngspice run
# =============================================================================

# ngspice reaches this through system(), so the run is found by walking up
# the parents to the first ngspice process.
pid=$$
while [ "$pid" -gt 1 ]; do
    name=$(ps -o comm= -p "$pid")
    if [ "$name" = "ngspice" ]; then
        echo "note: cpu $(ps -o times= -p "$pid" | tr -d ' ') s"
        exit 0
    fi
    pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
done
echo "note: cpu unknown, no ngspice parent" >&2
exit 1
