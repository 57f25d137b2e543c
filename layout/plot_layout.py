"""Draw a drawn block's picture doc/layout_CELL.png from its built GDS (make layout-png).

The pictures in doc/ are generated: run `make layout-png` after `make layout` to renew them.
KLayout's own view with the kit's layer colours (sg13g2.lyp), all hierarchy levels shown.
Usage: $PYTHON_EXE layout/plot_layout.py build/layout/ota_core.gds doc/layout_ota_core.png
"""
import os
import sys

import klayout.lay as lay

WIDTH_PX = 900          # the height follows the cell's aspect, within 300..1000 px
# layers left out so that the devices and wires stay readable: the fill-like implant and
# marker layers that cover whole cells
HIDE = {"pSD", "nSD", "EXTBlock", "SalBlock", "Recog", "TEXT", "PolyRes", "RES"}


def main(gds, png):
    if "PDK_ROOT" not in os.environ:
        sys.exit("plot_layout.py: PDK_ROOT is not set (the kit's layer colours)")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        name = props.name.split(".")[0].split(" ")[0] if props.name else ""
        if name in HIDE:
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(min(1000, max(300, round(WIDTH_PX * box.height() / box.width() * 1.05))))
    view.save_image(png, WIDTH_PX, height)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
