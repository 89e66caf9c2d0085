import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

# Variables from klayout -rd NAME=VALUE, with the core as the default.
GDS = Path(globals().get("input", ROOT / "build/gds/hc_core.gds"))
PNG = Path(globals().get("output", ROOT / "doc/hc_core.png"))
WIDTH = int(globals().get("width", 1000))

# Drawing layers only. The kit's pin, text and boundary purposes hide the devices at this scale.
SHOWN = {"Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
         "Via1", "Via2", "Via3", "Via4", "TRANS", "EmWind", "PolyRes", "SalBlock"}


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    if not GDS.is_file():
        fail(f"no layout at {GDS}")
    table = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not table.is_file():
        fail(f"no layer table at {table} (is PDK_ROOT set?)")

    view = pya.LayoutView()
    view.load_layout(str(GDS), False)
    view.load_layer_props(str(table))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.name.endswith(".drawing") and layer.name.split(".")[0] in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    outline = view.active_cellview().cell.dbbox()
    height = max(1, round(WIDTH * outline.height() / outline.width()))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, height)
    print(f"layout_png: {PNG} {WIDTH} x {height} px, {PNG.stat().st_size // 1024} kB")


main()
