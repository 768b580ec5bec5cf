# ==============================================================================
# picture.py  PNG of a drawn block for the documents
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[1]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH  = 900
HEIGHT = 700

# drawing layers shown; implants, markers and labels hide the devices
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (64, 5), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: picture.py CELL")
    cell = sys.argv[1]
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"picture: {gds} is missing, run make layout first")
    if not LAYERS.is_file():
        sys.exit(f"picture: no layer properties at {LAYERS}")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    target = ROOT / "doc" / f"{cell}_layout.png"
    view.save_image(str(target), WIDTH, HEIGHT)
    print(f"picture: wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
