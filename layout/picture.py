"""PNG of the drawn core for the documents, run by make layout-picture with KLayout's Python."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = {
    (64, 20): "#c8c8ff",   # nwell
    (65, 20): "#40a040",   # diffusion
    (66, 20): "#d04040",   # poly
    (67, 20): "#8080ff",   # li
    (68, 20): "#4060c0",   # met1
    (69, 20): "#c060c0",   # met2
    (70, 20): "#40c0c0",   # met3
    (89, 44): "#e0a000",   # capm
    (71, 20): "#a0a0a0",   # met4
}


def main():
    source = Path(sys.argv[1])
    target = Path(sys.argv[2])
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(source), True)
    layout = view.cellview(index).layout()
    for (layer, datatype), color in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 1 if (layer, datatype) in ((71, 20), (89, 44)) else 0
        properties.transparent = (layer, datatype) in ((71, 20),)
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), 560, 700)
    print(f"{target}: {layout.top_cell().name}, {layout.top_cell().bbox().width() * layout.dbu:.1f} x "
          f"{layout.top_cell().bbox().height() * layout.dbu:.1f} um")


if __name__ == "__main__":
    main()
