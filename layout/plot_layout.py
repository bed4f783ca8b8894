# qosc_core layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "qosc_core.gds"
PNG = ROOT / "doc" / "plots" / "qosc_core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not GDS.exists():
        sys.exit(f"plot_layout: {GDS.relative_to(ROOT)} is missing, run make layout first")

    # load the flat view with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # hide the implant, marker and well layers that cover the devices
    hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (235, 4), (81, 4), (66, 13), (64, 20), (89, 44)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = view.cellview(node.cellview()).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in hidden:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

    # keep the layout's aspect ratio, 900 pixels on the long side
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = 900 / max(box.width(), box.height())
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), round(box.width() * scale), round(box.height() * scale))
    print(f"plot_layout: wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
