#!/usr/bin/env python3
"""nova-merge: a small PNG of the drawn core (doc/layout.png), from build/gds/nova_core.gds.

Drawn by KLayout's layout view with the kit's layer colours (sky130A.lyp), metals and wells only, so
that the bands, channels and MIMs read at a glance. Run with the Python that has the klayout module:
    $PYTHON_EXE layout/plot.py [GDS] [PNG]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
DITHER = {(64, 20): 1, (65, 20): 0, (65, 44): 0, (66, 20): 0, (89, 44): 2}   # others: coarse dots


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/nova_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        p = it.current()
        key = (p.source_layer, p.source_datatype)
        p.visible = key in SHOWN
        if key in SHOWN:
            p.dither_pattern = DITHER.get(key, 3)     # 0 solid, 1 hollow, 2 dots, 3 coarse dots
            p.width = 1
        view.set_layer_properties(it, p)
        it.next()
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, 900, 980)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
