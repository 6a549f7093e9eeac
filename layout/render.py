# ============================================================================
# render.py           PNG of the drawn biquad for the docs
# ============================================================================

import sys

import klayout.lay as lay

WIDTH_PX = 900
HEIGHT_PX = 600


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
