# Layout picture for the datasheet

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Wells, implants, markers and the capacitor plates, left out so that the devices show
HIDDEN = {(31, 0), (44, 0), (14, 0), (7, 0), (111, 0), (189, 4), (52, 0), (28, 0),
          (67, 0), (126, 0), (129, 0)}
MIM = (36, 0)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 layout/plot.py GDS PNG")
    gds, png = argv[1:]
    if not Path(gds).is_file():
        sys.exit(f"plot.py: no such file: {gds}")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # Hide those layers and draw the MIM area as a grey frame
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        layer.visible = source not in HIDDEN
        if source == MIM:
            layer.fill_color = 0x808080
            layer.frame_color = 0x404040
            layer.dither_pattern = 1
    view.zoom_fit()

    # Write the picture 1000 pixels high
    box = view.active_cellview().layout().top_cell().dbbox()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, round(1000 * box.width() / box.height()), 1000)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
