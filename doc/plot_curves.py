#!/usr/bin/env python3
"""Datasheet curves from the model bench's run at one corner: efficiency at 0.9 V, T_R against power, tracking."""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import model  # noqa: E402

PLOTS = ROOT / "doc" / "plots"


def sweep_at_hold(folder, vpv):
    """Every code with the cell voltage held, on the run's own model parameters."""
    with tempfile.TemporaryDirectory() as work:
        image = model.compile_model(Path(work))
        run = subprocess.run(["vvp", "-n", str(image), "+lux=300", "+mode=sweep",
                              f"+vpv_hold={vpv}", f"+model_parameters={folder / 'model_parameters.txt'}"],
                             capture_output=True, text=True, timeout=1800)
    if "ag_model_tb complete" not in run.stdout:
        raise SystemExit(f"the held-cell sweep did not finish: {run.stderr.strip()[:300]}")
    return model.parse_sweep(run.stdout)


def efficiency_plot(codes, corner):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=90)
    for f in range(8):
        rows = [codes[(c, f)] for c in range(8) if codes[(c, f)]["cell"] > 0]
        axis.plot([row["power"] for row in rows], [100 * row["power"] / row["cell"] for row in rows],
                  marker="o", markersize=3, linewidth=0.8, label=f"f = {f}")
    axis.set_xlabel("delivered power (uW)")
    axis.set_ylabel("converter efficiency (%)")
    axis.set_title(f"VPV held at 0.9 V, 3x, codes (c, f), {corner} (model)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "efficiency_0v9.png")


def tr_plot(sweeps, corner):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=90)
    for lux, codes in sweeps.items():
        rows = [row for row in codes.values() if row["power"] > 0]
        axis.scatter([row["power"] for row in rows], [model.scaled_tr(row) for row in rows],
                     s=6, label=f"{lux} lux")
    axis.set_xlabel("delivered power (uW)")
    axis.set_ylabel("T_R scaled to a 4 us dump (us)")
    axis.set_yscale("log")
    axis.set_title(f"T_R over all 64 codes, {corner} (model)", fontsize=9)
    axis.grid(True, linewidth=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "tr_power.png")


def tracking_plot(sweeps, locks, corner):
    figure, axis = plt.subplots(figsize=(5, 3.0), dpi=90)
    lights = list(sweeps)
    best = [max(row["power"] for row in sweeps[lux].values()) for lux in lights]
    locked = [sweeps[lux][locks[lux]]["power"] for lux in lights]
    positions = range(len(lights))
    axis.bar([p - 0.2 for p in positions], best, width=0.4, label="best of 64 codes")
    axis.bar([p + 0.2 for p in positions], locked, width=0.4, label="locked by the search")
    for p, (high, low) in enumerate(zip(best, locked)):
        axis.text(p + 0.2, low, f"{100 * low / high:.1f}%", ha="center", va="bottom", fontsize=7)
    axis.set_xticks(list(positions), [f"{lux} lux" for lux in lights])
    axis.set_ylabel("delivered power (uW)")
    axis.set_title(f"tracking, {corner} (model)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "tracking.png")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_curves.py RUN_FOLDER (the model bench's folder of one corner)")
    folder = Path(sys.argv[1]).resolve()
    corner = folder.name
    sweeps, locks = {}, {}
    for lux, _ in model.LIGHTS:
        sweeps[lux] = model.parse_sweep((folder / f"model_sweep_{lux}.log").read_text())
        locks[lux], _, _ = model.parse_lock((folder / f"model_search_{lux}.log").read_text())
    PLOTS.mkdir(parents=True, exist_ok=True)
    efficiency_plot(sweep_at_hold(folder, 0.9), corner)
    tr_plot(sweeps, corner)
    tracking_plot(sweeps, locks, corner)
    for name in ("efficiency_0v9", "tr_power", "tracking"):
        print(f"plot: doc/plots/{name}.png")


if __name__ == "__main__":
    main()
