# Layout pictures for the documents

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = 800


def render(gds, png):
    """Draw every layer of the top cell into a PNG whose longer side is a fixed number of pixels."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    scale = SIZE / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.save_image(str(png), width, height)
    print(f"render: {gds} -> {png} ({width} x {height})")


def main(argv):
    if len(argv) != 2:
        print("usage: render.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        print(f"render: {gds} is missing, run make layout first", file=sys.stderr)
        return 1
    render(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
