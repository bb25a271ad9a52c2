"""Writes the kit's PCells for the cascode block to one GDS file, a cell each (run by KLayout's Python)."""

import json
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main(out, devices):
    layout = db.Layout()
    layout.dbu = 0.001

    # one PCell at a time, each flattened into a cell of its own name
    for name, pcell, params in json.loads(devices):
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"the SG13_dev library has no {pcell} PCell")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)

    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
