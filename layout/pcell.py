"""One kit PCell (SG13_dev) into one GDS, flattened into CELLNAME; runs in $PYTHON_EXE.

usage: pcell.py KIND 'JSON parameters' OUT.gds CELLNAME
"""

import json
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main():
    kind, params, out, name = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3], sys.argv[4]
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(kind, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcell: SG13_dev has no {kind}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcell: {kind} {params} drew nothing")
    layout.write(out)


if __name__ == "__main__":
    main()
