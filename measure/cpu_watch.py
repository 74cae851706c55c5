"""CPU time of the sign-off's simulator runs, by configuration and bench, sampled from /proc."""

import json
import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
INTERVAL = 0.25


def owner(path):
    """(configuration, bench) for a working folder inside build/signoff, else None.

    A run of a bench works in build/signoff/NAME/spec/BENCH/...; anything else under
    build/signoff/NAME (DRC, LVS, extraction) counts under the bench name "checks".
    """
    parts = Path(path).parts
    for index in range(len(parts) - 2):
        if parts[index] == "build" and parts[index + 1] == "signoff":
            config = parts[index + 2]
            rest = parts[index + 3:]
            if len(rest) >= 2 and rest[0] == "spec":
                return config, rest[1]
            return config, "checks"
    return None


def cpu_seconds(stat_line):
    """utime + stime of a /proc/PID/stat line, in seconds."""
    fields = stat_line[stat_line.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICK


def sample(proc, seen):
    """Record the CPU time of every process working inside build/signoff."""
    for entry in Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            where = owner(os.readlink(entry / "cwd"))
            if where is None:
                continue
            start_and_cpu = (entry / "stat").read_text()
        except OSError:
            continue
        key = (entry.name, start_and_cpu.split()[21])
        seen[key] = (where, cpu_seconds(start_and_cpu))


def totals(seen):
    """{configuration: {bench: seconds}} from the last sample of each process."""
    found = {}
    for (config, bench), seconds in seen.values():
        found.setdefault(config, {}).setdefault(bench, 0.0)
        found[config][bench] += seconds
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_watch.py OUT.json", file=sys.stderr)
        return 2
    out = Path(argv[1])
    seen = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    while not stopping:
        sample("/proc", seen)
        time.sleep(INTERVAL)
    out.write_text(json.dumps(totals(seen), indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
