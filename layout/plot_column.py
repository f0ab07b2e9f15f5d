#!/usr/bin/env python3
"""Render the drawn column from the GDS that signoff wrote, lying on its side.

Usage: $PYTHON_EXE layout/plot_column.py [GDS] [PNG]

The GDS defaults to build/extracted/column.gds, which `signoff extract signoff/column.toml column`
writes from build/layout/column.mag. The script prints the file it read and when it was written.
"""

import datetime
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1600
HEIGHT_PX = 150
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/extracted/column.gds"
    png = argv[2] if len(argv) > 2 else "doc/column_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"error: {gds} is missing; run `signoff extract signoff/column.toml column` first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # the column is tall and narrow, so it is drawn rotated by 90 degrees
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cell_view = view.cellview(0)
    cell_view.layout().transform(db.Trans(db.Trans.R90))
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)

    layout = cell_view.layout()
    box = layout.top_cell().dbbox()
    written = datetime.datetime.fromtimestamp(os.path.getmtime(gds), datetime.timezone.utc)
    print(f"read {gds} (cell {layout.top_cell().name}, {box.height():.2f} x {box.width():.2f} um),"
          f" written {written:%Y-%m-%d %H:%M} UTC")
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
