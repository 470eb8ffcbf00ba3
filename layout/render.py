import os
import sys

import klayout.db as db
import klayout.lay as lay

LONGEST = 800


def render(gds, png, properties):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.bbox()
    scale = LONGEST / max(box.width(), box.height())
    width, height = max(100, int(box.width() * scale)), max(100, int(box.height() * scale))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    if len(sys.argv) != 4:
        print("usage: render.py LAYOUT.gds IMAGE.png LAYERS.lyp", file=sys.stderr)
        return 2
    gds, png, properties = sys.argv[1:]
    for path in (gds, properties):
        if not os.path.isfile(path):
            print(f"render: no file {path}", file=sys.stderr)
            return 1
    render(gds, png, properties)
    return 0


if __name__ == "__main__":
    sys.exit(main())
