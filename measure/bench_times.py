"""Wall and CPU time of each bench in signoff run folders, and the CPU time of every run."""

import argparse
import json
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


def read_time(path):
    """(wall s, CPU s) from a GNU time file written with -f '%e %U %S'."""
    fields = Path(path).read_text().split()
    if len(fields) < 3:
        raise ValueError(f"{path}: not a time record")
    wall, user, system = (float(value) for value in fields[-3:])
    return wall, user + system


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cpu", help="per-bench CPU seconds written by cpu_watch.py")
    parser.add_argument("--time", action="append", default=[],
                        help="GNU time record of one signoff run (NAME.time)")
    parser.add_argument("folders", nargs="*")
    args = parser.parse_args(argv[1:])

    cpu = json.loads(Path(args.cpu).read_text()) if args.cpu else {}
    status = 0
    for folder in args.folders:
        name = Path(folder).name
        found = bench_times(folder)
        if not found:
            print(f"{folder}: no bench runs found")
            status = 1
            continue
        sampled = cpu.get(name, {})
        for bench, (runs, longest, span) in found.items():
            cpu_text = (f", CPU {sampled[bench] / 60:.1f} min" if bench in sampled
                        else ", CPU not sampled")
            print(f"wall time {name} {bench}: {runs} runs, longest {longest:.0f} s, "
                  f"all {span:.0f} s{cpu_text}")
        if "checks" in sampled:
            print(f"CPU {name} checks outside the benches: {sampled['checks'] / 60:.1f} min")

    total = 0.0
    for record in args.time:
        try:
            wall, seconds = read_time(record)
        except (OSError, ValueError) as error:
            print(f"CPU time: {error}")
            status = 1
            continue
        total += seconds
        print(f"signoff run {Path(record).stem}: wall {wall / 60:.1f} min, CPU {seconds / 60:.1f} min")
    if args.time:
        print(f"signoff CPU total: {total / 60:.1f} min (every configuration, simulators included)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
