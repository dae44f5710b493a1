# MDAC layout picture
import sys

import klayout.lay as lay

GDS = "build/gds/mdac.gds"
PNG = "doc/mdac_layout.png"
LYP = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Show only the layers that read at this scale
SHOWN = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    box = view.active_cellview().layout().top_cell().dbbox()
    view.save_image(PNG, 1800, round(1800 * box.height() / box.width()))
    print("picture: wrote %s from %s" % (PNG, GDS))


if __name__ == "__main__":
    sys.exit(main())
