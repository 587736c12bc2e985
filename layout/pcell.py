# Run under `klayout -zz -r`, with the kit on KLAYOUT_PATH.
import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcell: the SG13_dev library is not loaded, check KLAYOUT_PATH")

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(os.environ["PCELL_NAME"], "SG13_dev", json.loads(os.environ["PCELL_PARAMS"]))
if device is None:
    raise SystemExit(f"pcell: SG13_dev has no PCell {os.environ['PCELL_NAME']}")

top = layout.create_cell(os.environ["PCELL_CELL"])
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
top.write(os.environ["PCELL_OUT"])
