#!/usr/bin/env python3
"""Perturbed copies of the whole-core decks: each must reach its end, as the original does."""

import copy
import importlib.util
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spice import Corner, SimulationError, deck_body, figures, run_deck  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

LEVELS = [ROOT / "spice" / "ag_conv.spice", ROOT / "spice" / "ag_core.spice"]

# (initial VSC shift in V, maximum step shift in ns); the deck as it is runs in the benches
SHIFTS = [(0.002, -1), (-0.003, -2), (0.004, -3)]


def load_eff():
    spec = importlib.util.spec_from_file_location("eff_bench", ROOT / "benches" / "eff.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def shifted_deck(text, dv, dt_ns):
    """The deck with its initial VSC moved by dv and its maximum time step by dt_ns."""
    def ic(match):
        return f"{match.group(1)}{float(match.group(2)) + dv:.4f}"

    text, count = re.subn(r"(v\(vsc\)=)([0-9.]+)", ic, text, count=1)
    if count != 1:
        raise SimulationError("deck has no initial VSC")

    def tran(match):
        step = float(match.group(2))
        return f"{match.group(1)}{step + dt_ns}n"

    text, count = re.subn(r"^(\.tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)n", tran, text, count=1,
                          flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("deck has no maximum step in ns")
    return text


def run_copy(corner, deck, index, dv, dt_ns, code):
    """One copy in a folder of its own. Returns (label, reached end, wall seconds, figures)."""
    own = copy.copy(corner)
    own.folder = corner.folder / f"{deck}_{index}"
    own.folder.mkdir(parents=True, exist_ok=True)
    label = f"{deck} copy {index} (VSC {dv * 1e3:+.0f} mV, step {dt_ns:+d} ns)"
    start = time.monotonic()
    try:
        if deck == "eff":
            eff = load_eff()
            c, f = code
            result = eff.full_run(own, c, f, 20.0, vsc0=eff.VSC0 + dv, max_step=f"{20 + dt_ns}n")
            found = {"eff_pct": result["eff_pct"], "pout_uw": result["pout_uw"]}
        else:
            body = shifted_deck(deck_body(ROOT / "benches" / f"{deck}.spice"), dv, dt_ns)
            body = body.replace("$ROOT", str(ROOT))
            found = dict(figures(run_deck(own, deck, body)))
            post = ROOT / "benches" / f"{deck}_post.py"
            if post.is_file():
                run = subprocess.run([sys.executable, str(post)], capture_output=True, text=True,
                                     env={**os.environ, "SIGNOFF_DIR": str(own.folder)})
                if run.returncode != 0:
                    raise SimulationError(f"{post.name}: {run.stderr.strip()[-200:]}")
                found.update(figures(run.stdout))
        return label, True, time.monotonic() - start, found, ""
    except (SimulationError, MeasureError) as error:
        return label, False, time.monotonic() - start, {}, str(error)[:300]


def main():
    corner = Corner()
    decks = os.environ.get("PERTURB_DECKS", "eff main wake").split()
    jobs = int(os.environ.get("PERTURB_JOBS", "2"))
    # the codes the eff bench picks at each corner
    picked = {"tt": "7,5", "ss_cold": "7,6", "ff_hot": "6,5"}.get(corner.name, "7,5")
    code = tuple(int(x) for x in os.environ.get("PERTURB_EFF_CODE", picked).split(","))
    work = [(deck, index, dv, dt) for deck in decks
            for index, (dv, dt) in enumerate(SHIFTS, start=1)]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda w: run_copy(corner, *w, code), work))
    reached = 0
    for label, ok, seconds, found, error in results:
        reached += ok
        state = "reached its end" if ok else f"stopped: {error}"
        values = " ".join(f"{name} {value:.4g}" for name, value in found.items()
                          if name in ("eff_pct", "pout_uw", "dumps", "t_wake_us"))
        print(f"{label}: {state}, {seconds / 60:.1f} min {values}")
    print(f"copies = {len(results)}")
    print(f"reached_end = {reached}")
    return 0 if reached == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
