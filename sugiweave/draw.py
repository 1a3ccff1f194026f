"""The entry that `klayout -zz -r sugiweave/draw.py -rd cell=NAME -rd out=build` runs:
draws one characterisation cell with the kit's PCells and writes build/gds/NAME.gds and
build/lef/NAME.lef. Needs KLAYOUT_PATH on the kit's libs.tech/klayout (the Makefile sets it)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from sugiweave import catalog  # noqa: E402


def main(name: str, out: str) -> None:
    c = catalog.get(name)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = c.kit.tech_name
    top = c.draw(layout)
    lef = c.lef(layout, top)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, "lef"), exist_ok=True)
    # PCell variants become static cells, so the GDS reads back without the kit's library
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    layout.write(os.path.join(out, "gds", name + ".gds"), opts)
    with open(os.path.join(out, "lef", name + ".lef"), "w") as f:
        f.write(lef)


try:
    main(cell, out)  # noqa: F821 (set by klayout -rd)
except Exception as err:  # a failed draw must stop make with a message
    import traceback; traceback.print_exc()
    print(f"draw: {err}", file=sys.stderr)
    sys.exit(1)
