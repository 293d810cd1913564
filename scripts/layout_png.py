"""A small picture of a layout, for the docs.

    $PYTHON_EXE scripts/layout_png.py build/layout/power_stage.gds docs/power_stage_layout.png

Draws the GDS with klayout.lay (no window): wells, diffusion, poly and metal1 to metal5 and the
MIM layer, each in a fixed colour, the whole cell 1200 pixels wide.
"""
import sys
import klayout.lay as lay

LAYERS = [  # (layer, datatype, fill colour, name): drawn bottom first
    (64, 18, 0x808080, "dnwell"), (64, 20, 0xa0a0ff, "nwell"), (65, 20, 0x00c000, "diff"),
    (65, 44, 0x008000, "tap"), (66, 20, 0xff0000, "poly"), (68, 20, 0x0000ff, "met1"),
    (69, 20, 0xff00ff, "met2"), (70, 20, 0x00c0c0, "met3"), (89, 44, 0xffa000, "capm"),
    (71, 20, 0x8000c0, "met4"), (72, 20, 0xc0a060, "met5"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        lp = lay.LayerPropertiesNode()
        lp.source = "%d/%d@1" % (layer, datatype)
        lp.name = name
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = 0 if name in ("dnwell", "nwell") else 5
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    bbox = view.cellview(0).cell.dbbox()
    m = 0.01 * bbox.width()
    target = bbox.enlarged(m, m)
    view.save_image_with_options(png, 1200, int(1200 * target.height() / target.width()), 0, 0, 0,
                                 target, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
