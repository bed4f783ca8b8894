# Layout pictures

import os
import sys
from pathlib import Path

import gdstk
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
PLOTS = ROOT / "doc" / "plots"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LEAVES = ["bias_cgm", "peak_det", "agc_amp", "vtoi", "q_servo"]
LEAF_GAP = 20.0
LABEL_LAYER = (83, 44)


def picture(gds, png, long_side=900):
    # load the flat view with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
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

    # keep the layout's aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = long_side / max(box.width(), box.height())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), round(box.width() * scale), round(box.height() * scale))
    print(f"plot_layout: wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")


def leaves_sheet():
    """Place the drawn leaves side by side, bottoms aligned, each named below."""
    sheet = gdstk.Library("leaves", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("leaves")
    x = 0.0
    for name in LEAVES:
        library = gdstk.read_gds(str(GDS / f"{name}.gds"))
        cell = next(cell for cell in library.top_level() if cell.name == name)
        for dependency in [cell] + cell.dependencies(True):
            if dependency.name not in {existing.name for existing in sheet.cells}:
                sheet.add(dependency)
        (left, bottom), (right, _) = cell.bounding_box()
        top.add(gdstk.Reference(cell, (x - left, -bottom)))
        top.add(*gdstk.text(name, 8.0, (x, -14.0), layer=LABEL_LAYER[0], datatype=LABEL_LAYER[1]))
        x += right - left + LEAF_GAP
    sheet.add(top)
    path = ROOT / "build" / "plots" / "leaves.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    sheet.write_gds(str(path))
    return path


def main():
    missing = [name for name in ["qosc_core"] + LEAVES if not (GDS / f"{name}.gds").exists()]
    if missing:
        sys.exit(f"plot_layout: no layout of {', '.join(missing)}, run make layout first")
    picture(GDS / "qosc_core.gds", PLOTS / "qosc_core_layout.png")
    picture(leaves_sheet(), PLOTS / "leaves_layout.png", long_side=1200)


if __name__ == "__main__":
    main()
