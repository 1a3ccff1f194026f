import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.lay as lay  # noqa: E402

from sugiweave import catalog  # noqa: E402

WIDTH_PX = 800


def main(name: str, gds: str, png: str) -> None:
    kit = catalog.get(name).kit

    # kit layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit.root, kit.layer_map))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # image of the whole cell
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height_px = max(1, round(WIDTH_PX * box.height() / box.width()))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, box, False)


try:
    main(cell, gds, png)  # noqa: F821 (set by klayout -rd)
except Exception as err:
    import traceback
    traceback.print_exc()
    print(f"preview: {err}", file=sys.stderr)
    sys.exit(1)
