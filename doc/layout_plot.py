"""Draws doc/img/bank_layout.png from the bank layout that `make layout` writes (build/layout/bank.gds)."""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "bank.gds")
PNG = os.path.join(ROOT, "doc", "img", "bank_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# implants, markers and boundaries hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (81, 53), (64, 16), (122, 16)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(PNG, 640, 980)
    print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")


if __name__ == "__main__":
    main()
