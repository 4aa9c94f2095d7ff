#!/usr/bin/env python3
# =============================================================================
# ngspice_cpu.py   CPU seconds of the ngspice that runs it
# =============================================================================

import os
import sys

# ngspice's shell command runs this under /bin/sh, so ngspice is the
# grandparent. Two more levels allow for a shell that forks again.
LEVELS = 4


def fail(text):
    # The message starts a line of its own, because ngspice's progress output
    # leaves its line open and the run's log check reads line starts only.
    sys.exit(f"\nerror: ngspice_cpu.py: {text}")


def stat(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1: text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    if len(sys.argv) != 2:
        fail("the loop time of the write is its only argument")
    try:
        loop_time = float(sys.argv[1])
    except ValueError:
        fail(f"loop time {sys.argv[1]!r} is not a number")
    pid = os.getppid()
    for _ in range(LEVELS):
        try:
            name, parent, ticks = stat(pid)
        except (OSError, ValueError, IndexError) as error:
            fail(f"process {pid} can't be read ({error})")
        if name.startswith("ngspice"):
            print(f"{loop_time:.6g} {ticks / os.sysconf('SC_CLK_TCK'):.2f}", flush=True)
            return
        pid = parent
    fail(f"no ngspice among its {LEVELS} nearest ancestors")


if __name__ == "__main__":
    main()
