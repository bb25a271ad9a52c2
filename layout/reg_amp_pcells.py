"""Writes the kit's PCells that layout/reg_amp.py places, one cell each, to a GDS file (run by KLayout's Python)."""

import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main(out, *specs):
    """Each spec reads NAME:PCELL:KEY=VALUE,KEY=VALUE."""
    layout = db.Layout()
    layout.dbu = 0.001
    for spec in specs:
        name, pcell, text = spec.split(":")
        params = dict(item.split("=") for item in text.split(","))
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"the SG13_dev library has no {pcell} PCell")
        top = layout.create_cell(name)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        top.flatten(True)
    layout.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
