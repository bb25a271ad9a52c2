"""Writes kit PCells for the trim ladder, one GDS file a size (run by KLayout's Python)."""

import json
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def write(path, name, pcell, params):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"the SG13_dev library has no {pcell} PCell")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(path)


def main(requests):
    # sizes are drawn one after another, never in parallel
    for request in json.loads(open(requests).read()):
        write(request["path"], request["name"], request["pcell"], request["params"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
