"""Wait until the machine has idle cores to spare, read from /proc/stat.

make signoff starts the whole-core configuration first and the drawn cells' configurations
once it leaves cores idle: after a sample on which it kept the cores busy, the wait ends on
the first run of consecutive samples that each found at least the asked number of cores
idle, or as soon as the whole-core configuration's exit-code file exists. The samples are
counted, not timed out, and the exit-code file bounds the wait.

    python3 measure/wait_idle.py CORES SAMPLES LEAD_EXIT_FILE
"""

import os
import sys
import time
from pathlib import Path

INTERVAL = 5.0


def jiffies(stat_text):
    """(idle, total) jiffies of all cores from the first line of /proc/stat."""
    line = stat_text.splitlines()[0].split()
    if line[0] != "cpu":
        raise ValueError(f"/proc/stat starts with {line[0]!r}, not the line of all cores")
    values = [int(value) for value in line[1:]]
    # user nice system idle iowait irq softirq steal (guest time is inside user)
    return values[3] + values[4], sum(values[:8])


def idle_cores(before, after, cores):
    """Cores idle on average between two (idle, total) readings."""
    idle = after[0] - before[0]
    total = after[1] - before[1]
    if total <= 0:
        return float(cores)
    return cores * idle / total


def wait(cores_wanted, samples, lead_done, stat=Path("/proc/stat"), interval=INTERVAL,
         cores=None):
    """Return once the lead has been busy and then left `cores_wanted` cores idle on
    `samples` consecutive samples, or once the file `lead_done` exists."""
    cores = cores or os.cpu_count()
    cores_wanted = min(cores_wanted, cores)
    busy_seen = False
    streak = 0
    before = jiffies(stat.read_text())
    while streak < samples and not lead_done.exists():
        time.sleep(interval)
        after = jiffies(stat.read_text())
        if idle_cores(before, after, cores) >= cores_wanted:
            streak = streak + 1 if busy_seen else 0
        else:
            busy_seen = True
            streak = 0
        before = after


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    wait(float(sys.argv[1]), int(sys.argv[2]), Path(sys.argv[3]))
