import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 900


def main(argv):
    if len(argv) != 2:
        print("usage: python doc/plot_layout.py IN.gds OUT.png", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("plot_layout: PDK_ROOT is not set, so the kit's layer colours can't be read", file=sys.stderr)
        return 1
    properties = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not properties.is_file():
        print(f"plot_layout: no layer properties at {properties}", file=sys.stderr)
        return 1
    if not source.is_file() or source.stat().st_size == 0:
        print(f"plot_layout: {source} is missing or empty", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(source), True)
    except RuntimeError as error:
        print(f"plot_layout: {source}: unreadable ({str(error).splitlines()[0]})", file=sys.stderr)
        return 1
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        print(f"plot_layout: {source} needs exactly one top cell with shapes", file=sys.stderr)
        return 1
    view.load_layer_props(str(properties))
    view.max_hier()

    # frame the cell with a small margin, with its longer side at the full size
    box = tops[0].dbbox()
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    scale = SIZE / max(box.width(), box.height())
    width = max(100, round(scale * box.width()))
    height = max(100, round(scale * box.height()))

    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), width, height, 0, 1, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
