#!/usr/bin/env python3
"""Picture of the drawn sampling core for the documents (needs `make layout` first)."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "sscore.gds")
PNG = os.path.join(ROOT, "doc", "sscore_layout.png")

# implants and markers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (125, 44), (95, 20), (235, 4), (86, 20), (66, 13), (78, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(PNG, 1000, 760)


if __name__ == "__main__":
    main()
