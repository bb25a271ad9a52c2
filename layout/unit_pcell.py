"""Writes the kit's sg13_lv_nmos PCell for one array unit to a GDS file (run by KLayout's Python)."""

import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main(out, width, length):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("nmos", "SG13_dev", {"model": "sg13_lv_nmos", "w": width, "l": length, "ng": "1"})
    if device is None:
        raise SystemExit("the SG13_dev library has no nmos PCell")
    top = layout.create_cell("unit_nmos")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
