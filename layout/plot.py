#!/usr/bin/env python3
"""Layout pictures for the datasheet: doc/plots/layout_CELL.png from build/layout/CELL.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"no {gds}: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    out = ROOT / "doc" / "plots" / f"layout_{cell}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 800, 600)
    print(f"plot: {out.relative_to(ROOT)}")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        plot(name)
