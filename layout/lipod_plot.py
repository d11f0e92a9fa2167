# ----------------------------------------------------------------------------
# lipod_plot.py : picture and size of a drawn cell
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/lipod_plot.py GDS PNG
# The generator of the committed layout pictures, doc/lipod_core_layout.png
# and doc/lipod_beat_layout.png (make plot), for the top cell of any GDS.

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 480
MIN_HEIGHT_PX = 160
MAX_BYTES = 200_000

# Layers left out of the picture to keep it readable and small
HIDDEN = {"nsdm", "psdm", "npc", "hvtp", "areaid", "pr_boundary", "text", "label", "pin"}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: lipod_plot.py GDS PNG")
    gds, png = sys.argv[1:]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech")

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(kit, "sky130A.lyp"))
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if any(word in props.name.lower() for word in HIDDEN):
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))

    # A wide, low cell is drawn wider, so that its picture keeps a readable
    # height
    aspect = (box.height() + 2.0) / (box.width() + 2.0)
    width_px = max(WIDTH_PX, round(MIN_HEIGHT_PX / aspect))
    height_px = round(width_px * aspect)
    view.save_image(png, width_px, height_px)
    size = os.path.getsize(png)
    if size > MAX_BYTES:
        sys.exit(f"lipod_plot: {png} is {size} bytes, over {MAX_BYTES}")

    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
