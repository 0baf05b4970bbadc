"""Write one IHP SG13G2 PCell instance to a GDS file."""

import os
import sys

import pya

# Load the kit's PCell library
python_dir = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [python_dir, os.path.join(python_dir, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: pcell.py PCELL CELLNAME OUT.gds [NAME=VALUE ...]")
    pcell, name, path = sys.argv[1:4]
    params = dict(argument.split("=", 1) for argument in sys.argv[4:])

    # Draw the device and flatten it under its own name
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcell: {pcell} is not in the SG13_dev library")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(path)
    box = top.dbbox()
    print(f"pcell: {pcell} {' '.join(sys.argv[4:])} -> {path}, {box.width():.3f} x {box.height():.3f} um", flush=True)


if __name__ == "__main__":
    main()
