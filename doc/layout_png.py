"""Pictures of the drawn core from the GDS that 'make layout' writes; the PNG files go beside this script."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent
GDS = HERE.parent / "build" / "layout"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# cell, picture, window in um (None for the whole cell), longer side in pixels
PICTURES = [
    ("smivref_pnp", "layout_smivref_pnp.png", None, 640),
    ("smivref_res", "layout_smivref_res.png", None, 900),
    ("smivref_res", "layout_smivref_res_end.png", (-52.0, 183.0, 52.0, 197.0), 900),
    ("smivref_inpair", "layout_smivref_inpair.png", None, 720),
]


def picture(cell, name, window, pixels):
    gds = GDS / f"{cell}.gds"
    if not gds.exists():
        sys.exit(f"layout_png: {gds} is missing; run 'make layout' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("no-stipple", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    box = db.DBox(*window) if window else view.active_cellview().cell.dbbox()
    scale = pixels / max(box.width(), box.height())
    width, height = max(int(box.width() * scale), 64), max(int(box.height() * scale), 64)
    view.zoom_box(box)
    view.save_image(str(HERE / name), width, height)
    print(f"wrote {HERE / name} ({(HERE / name).stat().st_size // 1024} kB)")


for entry in PICTURES:
    picture(*entry)
