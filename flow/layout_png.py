"""A PNG of the routed rx_logic from the flow's GDS, drawn by KLayout with the platform's layer colours."""

import argparse
import re
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=600)
    options = parser.parse_args()
    if not options.gds.is_file():
        sys.exit(f"layout_png: no GDS at {options.gds}")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layers.is_file():
        sys.exit(f"layout_png: no layer properties at {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(options.gds), True)
    view.load_layer_props(str(layers))

    # routing metal alone, filled, so that the picture shows the wiring rather than the cells' base layers
    colours = {"M2": 0x3060FF, "M3": 0xE03030, "M4": 0x20A040, "M5": 0xE0A000, "M6": 0x9040C0, "M7": 0x505050}
    shown = re.compile(r"\b(M[2-7]) drawing$")
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        metal = shown.search(properties.name)
        properties.visible = bool(metal)
        if metal:
            properties.fill_color = properties.frame_color = colours[metal[1]]
            properties.dither_pattern = 0
        view.set_layer_properties(iterator, properties)
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(options.width * box.height() / box.width())
    options.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.png), options.width, height)
    print(f"layout_png: {options.png} ({options.width} x {height})")


if __name__ == "__main__":
    main()
