"""PNG view of a layout with the kit layer colours (kit sg13g2.lyp)."""
from __future__ import annotations

from pathlib import Path

import klayout.lay as lay

from ubrio import env


def write_png(gds: Path, out: Path, width: int = 900, height: int = 1000, box=None) -> Path:
    """box: optional klayout.db.DBox to zoom on (um)."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = env.klayout_path() / "tech" / "sg13g2.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    if box is not None:
        view.zoom_box(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return out
