"""Pictures of the drawn blocks, rendered from the GDS that `make layout` builds."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def render(gds, png, size=700):
    if not gds.exists():
        sys.exit(f"layout_plots: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().layout().top_cell().dbbox()
    scale = size / max(box.width(), box.height())
    view.save_image(str(png), max(100, int(box.width() * scale)), max(100, int(box.height() * scale)))
    print(f"{png.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        render(ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "doc" / "img" / f"{cell}.png")
