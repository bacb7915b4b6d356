import json

import pya

# LIBRARY CELLS
requests = json.load(open(requests_file))  # noqa: F821, set by klayout -rd
library = pya.Library.library_by_name("SG13_dev")

for name, (pcell, parameters) in requests.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(f"{output_folder}/{name}.gds")
