"""Wall time of each bench in a signoff run folder, from its runs' files."""

import sys
from pathlib import Path


def bench_times(run_folder):
    """{bench: (runs, longest run s, span s)} from build/signoff/NAME/spec/BENCH/*/."""
    spec = Path(run_folder) / "spec"
    times = {}
    for bench in sorted(p for p in spec.glob("*") if p.is_dir()):
        starts, stops, longest, runs = [], [], 0.0, 0
        for run in bench.iterdir():
            inputs = [p for p in run.glob("*") if p.suffix in (".sp", ".cmd", ".spice")]
            outputs = [p for p in run.glob("*.log")]
            if not inputs or not outputs:
                continue
            start = min(p.stat().st_mtime for p in inputs)
            stop = max(p.stat().st_mtime for p in outputs)
            starts.append(start)
            stops.append(stop)
            longest = max(longest, stop - start)
            runs += 1
        if runs:
            times[bench.name] = (runs, longest, max(stops) - min(starts))
    return times


def main(argv):
    for folder in argv[1:]:
        found = bench_times(folder)
        if not found:
            print(f"{folder}: no bench runs found")
            continue
        for bench, (runs, longest, span) in found.items():
            print(f"wall time {Path(folder).name} {bench}: {runs} runs, longest {longest:.0f} s, "
                  f"all {span:.0f} s")


if __name__ == "__main__":
    main(sys.argv)
