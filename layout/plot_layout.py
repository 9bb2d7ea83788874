import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Diffusion, tap, poly, contacts, li, metal1, via, metal2, resistor marker and the capacitor: the
# layers that show the devices and the wiring. The metal4 ground plane would hide everything.
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "86/20",
         "89/44"}
PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# The kit's colour for the capacitor's top plate is pale and sparse, so it is drawn as an outline
# in a strong colour over the metals below it.
CAPACITOR = "89/44"
CAPACITOR_COLOUR = 0xd95f02


def main(gds, png, pixels, bar_um):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        source = f"{properties.source_layer}/{properties.source_datatype}"
        properties.visible = source in SHOWN
        if source == CAPACITOR:
            properties.frame_color = properties.fill_color = CAPACITOR_COLOUR
            properties.width = 3
            properties.dither_pattern = 1
        view.set_layer_properties(layer, properties)
        layer.next()

    # SCALE BAR
    # A ruler of bar_um under the lower left corner of the cell.
    extent = view.cellview(0).cell.dbbox()
    gap = 0.04 * max(extent.width(), extent.height())
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(extent.left, extent.bottom - gap)
    ruler.p2 = db.DPoint(extent.left + bar_um, extent.bottom - gap)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{bar_um:g} um"
    view.insert_annotation(ruler)

    # The image takes the shape of the framed box, with pixels along its longer side.
    box = extent.enlarged(db.DVector(gap, 2.5 * gap))
    scale = pixels / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(png, round(box.width() * scale), round(box.height() * scale))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Plot a cell's layout with a scale bar.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=700)
    parser.add_argument("--bar", type=float, default=2.0, help="length of the scale bar in um")
    arguments = parser.parse_args()
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    main(arguments.gds, arguments.png, arguments.pixels, arguments.bar)
