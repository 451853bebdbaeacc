import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1600
MARGIN_UM = 2.0


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/ring_layout.png"

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # whole ring, at the aspect ratio of its bounding box
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    main()
