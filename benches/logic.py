#!/usr/bin/env python3
"""Logic bench: the search's self-checking testbench and its reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "ag_search_tb": ["rtl/ag_search.sv", "model/ag_model.sv", "tb/ag_search_tb.sv"],
    "ag_search_reset_tb": ["rtl/ag_search.sv", "tb/ag_search_reset_tb.sv"],
}


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def figure(log, name, bench):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(values) != 1:
        fail(f"{bench} printed {len(values)} lines '{name} = N', expected one")
    return int(values[0])


def simulate(bench, sources, work):
    image = work / f"{bench}.vvp"
    compile_log = work / f"{bench}.compile.log"
    sim_log = work / f"{bench}.log"

    command = ["iverilog", "-g2012", "-s", bench, "-o", str(image)]
    command += [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        fail(f"{bench} did not compile, see {compile_log}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    sim_log.write_text(log)
    if result.returncode != 0:
        fail(f"{bench} exited with {result.returncode}, see {sim_log}")
    if f"{bench} complete" not in log:
        fail(f"{bench} did not reach its end, see {sim_log}")

    for line in log.splitlines():
        if line.startswith(("PASS ", "FAIL ")):
            print(f"{bench}: {line}", file=sys.stderr)
    return log


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    search_log = simulate("ag_search_tb", BENCHES["ag_search_tb"], work)
    reset_log = simulate("ag_search_reset_tb", BENCHES["ag_search_reset_tb"], work)

    # Every case line must be matched by the bench's own count
    failures = 0
    for bench, log in (("ag_search_tb", search_log), ("ag_search_reset_tb", reset_log)):
        count = figure(log, "failures", bench)
        listed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
        passed = len(re.findall(r"^PASS ", log, re.MULTILINE))
        if count != listed or passed + listed == 0:
            fail(f"{bench} counted {count} failures but listed {listed} FAIL and {passed} PASS lines")
        failures += count
    unknown = figure(reset_log, "unknown_outputs", "ag_search_reset_tb")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
