import sys
from pathlib import Path

import klayout.lay as lay

# Diffusion, tap, poly, contacts, li, metal1, via, metal2 and the capacitor: the layers that show
# the devices and the mirrored wiring. The metal4 ground plane would hide everything.
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "89/44"}
PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = f"{properties.source_layer}/{properties.source_datatype}" in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(png, pixels, pixels)


if __name__ == "__main__":
    gds, png = sys.argv[1], sys.argv[2]
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    main(gds, png, int(sys.argv[3]) if len(sys.argv) > 3 else 700)
