"""The kit's GDS layers, and its device PCells written to GDS by KLayout's Python for the gdstk layout scripts."""

import fcntl
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# GDS layers of the kit's sg13g2.map (drawing datatype 0; pins and text on the purposes below)
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO, EXTBLOCK = 1, 5, 6, 14, 31, 44, 111
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = 8, 19, 10, 29, 30, 49, 50, 66, 67
TOPVIA1, TOPMETAL1 = 125, 126
PIN, TEXT = 2, 25


def draw(entries, listing):
    """Has KLayout's Python write every entry (path, name, pcell, params) to its GDS file.

    Each PCell becomes a flat cell of its own name, and files with several entries hold
    one cell an entry. The entries are listed in `listing` for the run."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE is not set: KLayout's Python draws the kit's PCells")
    listing = Path(listing)
    listing.parent.mkdir(parents=True, exist_ok=True)
    listing.write_text(json.dumps([dict(entry, path=str(entry["path"])) for entry in entries], indent=1))
    env = dict(os.environ, PYTHONPYCACHEPREFIX=str(listing.parent / "pycache"))

    # The kit's via_stack PCell writes and removes one fixed file in the temporary folder, so
    # two drawings at once (the sign-off builds its planted faults side by side) can remove
    # each other's. A lock there lets one drawing run at a time.
    with open(Path(tempfile.gettempdir()) / "joitrim_kit_pcells.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        subprocess.run([python, str(Path(__file__).resolve()), str(listing)], check=True, env=env)


def write(listing):
    import klayout.db as db

    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    files = {}
    for entry in json.loads(Path(listing).read_text()):
        files.setdefault(entry["path"], []).append(entry)

    # one PCell at a time, each flattened into a cell of its own name
    for path, entries in files.items():
        layout = db.Layout()
        layout.dbu = 0.001
        for entry in entries:
            device = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
            if device is None:
                raise SystemExit(f"the SG13_dev library has no {entry['pcell']} PCell")
            top = layout.create_cell(entry["name"])
            top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
            top.flatten(True)
        layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(write(sys.argv[1]))
