#!/usr/bin/env python3
"""Flow bench: ag_search through the stock OpenROAD flow, timed, checked and compared."""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SYNTH_NETLIST = ROOT / "build" / "synth" / "ag_search.v"

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_LIB = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
LIBERTY = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
KIT_CDL = KIT / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"

DESIGN = "ag_search"
NUM_CORES = "2"

# Time-outs in seconds, several times what each step took in CI beside the ngspice benches
# (the whole bench took under 7 minutes), so that a slower machine does not trip them; the
# bench's own 60 minutes bound them all
FLOW_TIMEOUT = 2400
STA_TIMEOUT = 600
DECK_TIMEOUT = 1800

# CTS dummy loads have an open output, so no parasitics are read for them
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


class ReportError(Exception):
    pass


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"flow: {message}", file=sys.stderr)


# Report readers

def route_drc_count(report_text, metrics):
    """Violations left by the detailed router, from its report and its metrics, which must agree."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise ReportError(f"route metrics have no {key}")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    counted = metrics[key]
    if not isinstance(counted, int) or counted < 0:
        raise ReportError(f"route metrics give {key} = {counted!r}")
    if listed != counted:
        raise ReportError(f"route DRC report lists {listed} violations, its metrics count {counted}")
    return counted


def antenna_count(route_log, metrics):
    """Nets that break the antenna rule at the router's last check, from its log and metrics."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", route_log, re.MULTILINE)
    if not found:
        raise ReportError("route log has no antenna check (ANT-0002)")
    key = "detailedroute__antenna__violating__nets"
    if key not in metrics:
        raise ReportError(f"route metrics have no {key}")
    nets = int(found[-1])
    if metrics[key] != nets:
        raise ReportError(f"route log gives {nets} antenna nets, its metrics {metrics[key]!r}")
    return nets


def block(text, name):
    """Lines printed between 'begin NAME' and 'end NAME', exactly once."""
    pattern = rf"^begin {name}\n(.*?)^end {name}$"
    blocks = re.findall(pattern, text, re.MULTILINE | re.DOTALL)
    if len(blocks) != 1:
        raise ReportError(f"timing output has {len(blocks)} '{name}' blocks, expected one")
    return [line.strip() for line in blocks[0].splitlines() if line.strip()]


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"timing output has {len(values)} lines '{name} = N', expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise ReportError(f"{name} = {values[0]} is no number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{name} = {values[0]}: no path was timed")
    return value


def timing_figures(text):
    """Slacks, cell count and core area from one corner's run of flow/sta.tcl."""
    unannotated = block(text, "unannotated")
    partial_lines = [index for index, line in enumerate(unannotated)
                     if re.match(r"^Found \d+ partially unannotated drivers\.$", line)]
    whole = re.match(r"^Found (\d+) unannotated drivers\.$", unannotated[0]) if unannotated else None
    if not whole or len(partial_lines) != 1:
        raise ReportError("annotation report is incomplete")
    drivers = unannotated[1:partial_lines[0]]
    if int(whole.group(1)) != len(drivers):
        raise ReportError(f"annotation report counts {whole.group(1)} drivers but lists {len(drivers)}")
    partial = unannotated[partial_lines[0]].split()[1]
    if partial != "0":
        raise ReportError(f"{partial} drivers are partly without parasitics")
    stray = [driver for driver in drivers if not DUMMY_LOAD.match(driver)]
    if stray:
        raise ReportError(f"no parasitics for {', '.join(stray[:5])}")

    gate = dict(line.split(None, 1) for line in block(text, "clock_gate"))
    try:
        gated, free, registers, checks = (int(gate[key]) for key in ("gated", "free", "registers", "checks"))
    except (KeyError, ValueError):
        raise ReportError("no clock gate found in the routed design") from None
    if not gate.get("cell", "").startswith("sg13g2_and2_"):
        raise ReportError(f"the clock gate is a {gate.get('cell')}, not an AND")
    if gated == 0 or gated + free != registers:
        raise ReportError(f"{gated} registers behind the clock gate and {free} on the free-running "
                          f"tree, of {registers}")
    if checks != 2:
        raise ReportError(f"{checks} clock gating checks on the clock gate, expected setup and hold")

    problems = block(text, "check_setup")
    if problems:
        raise ReportError("check_setup: " + "; ".join(problems[:5]))

    figures = {name: figure(text, name)
               for name in ("setup_slack_ns", "hold_slack_ns", "cells", "core_area_um2")}
    if figures["cells"] < 1 or figures["core_area_um2"] <= 0:
        raise ReportError("no cells or no core area")
    return figures


def drc_count(report_path):
    """Markers and rule categories in a KLayout results database."""
    try:
        root = ElementTree.parse(report_path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise ReportError(f"cannot read {report_path}: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{report_path} is no KLayout results database")
    rules = len(categories.findall(".//category"))
    if rules == 0:
        raise ReportError(f"{report_path} holds no rules")
    return len(items.findall("item")), rules


def lvs_mismatches(lvsdb_path, top):
    """Circuits, nets, devices, pins and subcircuits that the comparison did not match."""
    try:
        import klayout.db as db
    except ImportError:
        raise ReportError("the klayout Python module is not installed") from None
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    xref = lvs.xref()
    if xref is None:
        raise ReportError(f"{lvsdb_path} holds no comparison")
    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    mismatches = 0
    top_seen = False
    for pair in xref.each_circuit_pair():
        names = [circuit.name.lower() for circuit in (pair.first(), pair.second()) if circuit]
        top_seen |= names == [top, top]
        if pair.status() not in matched:
            mismatches += 1
        if not (pair.first() and pair.second()):
            continue
        for each in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair,
                     xref.each_subcircuit_pair):
            mismatches += sum(1 for item in each(pair) if item.status() not in matched)
    if not top_seen:
        raise ReportError(f"{lvsdb_path} does not pair {top} in layout and schematic")
    return mismatches


# Steps

CHILDREN = []


def stop_children(*_):
    """End every tool still running, each in its own process group."""
    for process in CHILDREN:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()


def stop_on_signal(signum, _):
    stop_children()
    fail(f"stopped by signal {signum}")


def start(command, log, env=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
    process.log = log
    CHILDREN.append(process)
    return process


def finish(process, deadline, what):
    try:
        return process.wait(timeout=max(1.0, deadline - time.monotonic()))
    except subprocess.TimeoutExpired:
        stop_children()
        fail(f"{what} passed its time-out, see {process.log}")


def run(command, log, timeout, what, env=None):
    return finish(start(command, log, env), time.monotonic() + timeout, what)


def need(path):
    if not Path(path).is_file() or Path(path).stat().st_size == 0:
        fail(f"missing or empty {path}")
    return Path(path)


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    env = dict(os.environ, NUM_CORES=NUM_CORES)
    code = run([str(FLOW / "run.sh"), str(work)], work.parent / "orfs.log", FLOW_TIMEOUT,
               "the flow", env=env)
    if code != 0:
        fail(f"the flow exited with {code}, see {work.parent / 'orfs.log'}")


def compare_netlist(netlist):
    if not SYNTH_NETLIST.is_file():
        note(f"{SYNTH_NETLIST.relative_to(ROOT)} does not exist, so it was not compared")
        return
    if netlist.read_bytes() != SYNTH_NETLIST.read_bytes():
        fail(f"the flow's netlist {netlist} differs from {SYNTH_NETLIST.relative_to(ROOT)}; "
             "run make synth again")
    note(f"netlist equals {SYNTH_NETLIST.relative_to(ROOT)}")


def time_corner(corner, results, reports):
    env = dict(os.environ, STA_RESULTS=str(results), STA_LIBERTY=str(need(LIBERTY[corner])),
               STA_REPORTS=str(reports))
    log = reports / "sta.log"
    code = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                str(FLOW / "sta.tcl")], log, STA_TIMEOUT, f"timing at {corner}", env=env)
    if code != 0:
        fail(f"timing at {corner} exited with {code}, see {log}")
    try:
        return timing_figures(log.read_text())
    except ReportError as error:
        fail(f"timing at {corner}: {error} (see {log})")


def write_cdl(results, work):
    schematic = work / f"{DESIGN}.cdl"
    env = dict(os.environ, CDL_RESULTS=str(results), CDL_MASTERS=str(need(KIT_CDL)),
               CDL_OUT=str(schematic))
    code = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                str(FLOW / "cdl.tcl")], work / "cdl.log", STA_TIMEOUT, "write_cdl", env=env)
    if code != 0:
        fail(f"write_cdl exited with {code}, see {work / 'cdl.log'}")
    netlist = work / "lvs_schematic.cdl"
    netlist.write_text(need(schematic).read_text() + KIT_CDL.read_text())
    return netlist


def run_decks(gds, schematic, work):
    """The kit's KLayout DRC (one thread) and LVS side by side."""
    drc_dir = work / "drc"
    lvs_dir = work / "lvs"
    for folder in (drc_dir, lvs_dir):
        if folder.exists():
            shutil.rmtree(folder)
    python = sys.executable

    # Density rules are left out: they hold for a whole chip after its fill, not for a block
    drc = start([python, str(need(KLAYOUT_TECH / "drc" / "run_drc.py")), f"--path={gds}",
                 f"--topcell={DESIGN}", f"--run_dir={drc_dir}", "--mp=1", "--density_thr=1",
                 "--no_density", "--antenna"], work / "drc.log")
    lvs = start([python, str(need(KLAYOUT_TECH / "lvs" / "run_lvs.py")), f"--layout={gds}",
                 f"--netlist={schematic}", f"--topcell={DESIGN}", f"--run_dir={lvs_dir}",
                 "--run_mode=deep"], work / "lvs.log")
    deadline = time.monotonic() + DECK_TIMEOUT
    lvs_code = finish(lvs, deadline, "the kit's LVS")
    drc_code = finish(drc, deadline, "the kit's DRC")

    drc_log = (work / "drc.log").read_text()
    merged = drc_dir / f"{gds.stem}_{DESIGN}_full.lyrdb"
    if drc_code not in (0, 1) or "Total DRC Run time" not in drc_log or not merged.is_file():
        fail(f"the kit's DRC did not run to its end (exit {drc_code}), see {work / 'drc.log'}")
    try:
        markers, rules = drc_count(merged)
    except ReportError as error:
        fail(f"DRC: {error}")
    if (markers == 0) != (drc_code == 0):
        fail(f"DRC counted {markers} markers but exited with {drc_code}, see {work / 'drc.log'}")
    note(f"kit DRC: {markers} markers over {rules} rules")

    lvs_log = (work / "lvs.log").read_text()
    lvsdb = lvs_dir / f"{gds.stem}.lvsdb"
    if not lvsdb.is_file():
        fail(f"the kit's LVS wrote no {lvsdb.name} (exit {lvs_code}), see {work / 'lvs.log'}")
    try:
        mismatches = lvs_mismatches(lvsdb, DESIGN)
    except ReportError as error:
        fail(f"LVS: {error}")
    said_match = "Netlists match." in lvs_log
    said_differ = "Netlists don't match" in lvs_log
    if lvs_code != 0 or said_match == said_differ:
        fail(f"the kit's LVS gave no verdict (exit {lvs_code}), see {work / 'lvs.log'}")
    if said_match != (mismatches == 0):
        fail(f"LVS counted {mismatches} mismatches but its log says the netlists "
             f"{'match' if said_match else 'differ'}, see {work / 'lvs.log'}")
    return markers, mismatches


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("SIGNOFF_DIR is not set")
    signal.signal(signal.SIGTERM, stop_on_signal)
    signal.signal(signal.SIGINT, stop_on_signal)
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    # Stock flow
    orfs = work / "orfs"
    run_flow(orfs)
    stem = f"ihp-sg13g2/{DESIGN}/base"
    results = orfs / "results" / stem
    reports = orfs / "reports" / stem
    logs = orfs / "logs" / stem
    for name in ("1_2_yosys.v", "6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        need(results / name)
    compare_netlist(results / "1_2_yosys.v")

    # Router's own checks
    try:
        metrics = json.loads(need(logs / "5_2_route.json").read_text())
        report = reports / "5_route_drc.rpt"
        if not report.is_file():
            raise ReportError(f"missing {report}")
        route_drc = route_drc_count(report.read_text(), metrics)
        antenna = antenna_count(need(logs / "5_2_route.log").read_text(), metrics)
    except (ReportError, json.JSONDecodeError) as error:
        fail(f"route reports: {error}")

    # Timing, one corner loaded at a time
    corners = {}
    for corner in LIBERTY:
        folder = work / "sta" / corner
        folder.mkdir(parents=True, exist_ok=True)
        corners[corner] = time_corner(corner, results, folder)
        note(f"{corner}: setup {corners[corner]['setup_slack_ns']:.4f} ns, "
             f"hold {corners[corner]['hold_slack_ns']:.4f} ns")
    if corners["slow"]["cells"] != corners["fast"]["cells"]:
        fail("the two corners counted different cells")

    # Kit decks on the final GDS
    schematic = write_cdl(results, work)
    klayout_drc, lvs_mismatch = run_decks(results / "6_final.gds", schematic, work)

    setup = min(figures["setup_slack_ns"] for figures in corners.values())
    hold = min(figures["hold_slack_ns"] for figures in corners.values())
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route_drc + antenna + klayout_drc + lvs_mismatch}")
    print(f"route_drc = {route_drc}")
    print(f"antenna = {antenna}")
    print(f"klayout_drc = {klayout_drc}")
    print(f"lvs_mismatch = {lvs_mismatch}")
    print(f"cells = {int(corners['slow']['cells'])}")
    print(f"core_area_um2 = {corners['slow']['core_area_um2']:.1f}")


if __name__ == "__main__":
    main()
