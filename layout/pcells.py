# Kit PCells to a device GDS

import os
import shutil
import sys
import tempfile

import klayout.db as db

# Load the kit's PCell library
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(kit, "python"),
                os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

# Keep the library's helper files out of the shared temp folder, so that two jobs never meet
scratch = tempfile.mkdtemp(prefix="pcells.")
os.environ["TMPDIR"] = scratch
tempfile.tempdir = None

import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def parse(argument):
    name, rest = argument.split("=", 1)
    device, _, settings = rest.partition(":")
    parameters = {}
    for pair in filter(None, settings.split(",")):
        key, value = pair.split("=", 1)
        parameters[key] = int(value) if key == "Nx" else value
    return name, device, parameters


def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: pcells.py OUT.gds NAME=DEVICE:key=value,... ...")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    # Make each device a static cell of its own name
    for argument in arguments[1:]:
        name, device, parameters = parse(argument)
        variant = layout.create_cell(device, "SG13_dev", parameters)
        if variant is None:
            sys.exit(f"pcells: no PCell {device} in SG13_dev")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        print(f"pcells: {name} = {device} {parameters}, {static.bbox().width() / 1000:.2f} x "
              f"{static.bbox().height() / 1000:.2f} um")

    # Keep only the named cells and what they hold
    keep = set()
    for argument in arguments[1:]:
        top = layout.cell(parse(argument)[0])
        keep.add(top.cell_index())
        keep.update(top.called_cells())
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep and not cell._destroyed():
            layout.delete_cell(cell.cell_index())
    layout.write(arguments[0])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
