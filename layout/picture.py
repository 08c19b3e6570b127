"""PNG of drawn cells for the documents, run by make layout-picture with KLayout's Python.

One GDS is drawn as it is. Several are stacked as the column strip holds them, the first on top,
and the strip is turned on its side so that it fits a page, its top to the left.
"""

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


def stack(sources, target):
    """Writes one GDS with the cells placed edge to edge from the top down, and returns its path."""
    layout = db.Layout()
    strip = layout.create_cell("strip")
    y = 0
    for source in sources:
        part = db.Layout()
        part.read(str(source))
        top = part.top_cell()
        y -= top.bbox().height()
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
        origin = db.Trans(0, y - cell.bbox().bottom)
        strip.insert(db.CellInstArray(cell.cell_index(), origin))
    turned = layout.create_cell("strip_turned")
    turned.insert(db.CellInstArray(strip.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    path = target.with_suffix(".gds")
    layout.write(str(path), db.SaveLayoutOptions())
    return path, "strip_turned"


def main():
    target = Path(sys.argv[1])
    sources = [Path(name) for name in sys.argv[2:]]
    if not sources:
        sys.exit("usage: picture.py OUT.png CELL.gds [CELL.gds ...]")
    size = (560, 700)
    top_name = None
    source = sources[0]
    if len(sources) > 1:
        source, top_name = stack(sources, Path("build") / target.name)
        size = (1400, 100)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(source), True)
    layout = view.cellview(index).layout()
    if top_name:
        view.select_cell(layout.cell(top_name).cell_index(), index)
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
    view.save_image(str(target), *size)
    cell = layout.cell(top_name) if top_name else layout.top_cell()
    print(f"{target}: {cell.name}, {cell.bbox().width() * layout.dbu:.1f} x {cell.bbox().height() * layout.dbu:.1f} um")


if __name__ == "__main__":
    main()
