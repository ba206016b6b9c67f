# Layout plot from the GDS

import os
import shutil
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("31/0", "#c8e6c9", "NWell"),
    ("1/0", "#4caf50", "Activ"),
    ("5/0", "#e53935", "GatPoly"),
    ("128/0", "#ff9800", "PolyRes"),
    ("8/0", "#1e88e5", "Metal1"),
    ("10/0", "#8e24aa", "Metal2"),
    ("30/0", "#00acc1", "Metal3"),
    ("50/0", "#fdd835", "Metal4"),
    ("67/0", "#6d4c41", "Metal5"),
    ("36/0", "#f06292", "MIM"),
    ("126/0", "#90a4ae", "TopMetal1"),
    ("134/0", "#37474f", "TopMetal2"),
]


def stacked(sources, path):
    """Several GDS files as one layout, each top cell above the one before, 20 um apart."""
    layout = db.Layout()
    top = layout.create_cell("stacked")
    y = 0
    for source in sources:
        part = db.Layout()
        part.read(source)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        y += box.height() + 20
    layout.write(path)
    return path


def main():
    *sources, target = sys.argv[1:]
    print(f"plotting {', '.join(sources)}")
    folder = tempfile.mkdtemp()
    source = sources[0] if len(sources) == 1 else stacked(sources, os.path.join(folder, "stacked.gds"))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.max_hier()
    for spec, color, name in LAYERS:
        layer, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(target, 1400, 900)
    shutil.rmtree(folder)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
