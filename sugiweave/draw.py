import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from sugiweave import catalog  # noqa: E402


def main(name: str, out: str) -> None:
    # The kit's PCells load only when KLAYOUT_PATH names the kit's libs.tech/klayout. The
    # Makefile sets it.
    primitive = catalog.get(name)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = primitive.kit.tech_name
    top = primitive.draw(layout)
    lef = primitive.lef(layout, top)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "lef"), exist_ok=True)

    # PCell variants become static cells, so the GDS reads back without the kit's library
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(os.path.join(out, "gds", name + ".gds"), options)
    with open(os.path.join(out, "lef", name + ".lef"), "w") as lef_file:
        lef_file.write(lef)


# One run draws every cell it is given, because loading the kit's PCell library costs about
# 2 s a run and the drawing itself a fraction of that.
try:
    for name in cell.split():  # noqa: F821 (set by klayout -rd)
        main(name, out)  # noqa: F821
except Exception as err:  # a failed draw must stop make with a message
    import traceback
    traceback.print_exc()
    print(f"draw: {err}", file=sys.stderr)
    sys.exit(1)
