# Run by akelay.pcell inside `klayout -zz -r`; writes one static GDS per requested PCell variant, under its partial name.
import json

import pya

request = json.load(open(requests))  # noqa: F821 (set by -rd)
for item in request["cells"]:
    layout = pya.Layout()
    layout.technology_name = request["technology"]
    cell = layout.create_cell(item["name"], request["library"], item["params"])
    if cell is None:
        raise SystemExit(f"no PCell {item['name']} in {request['library']}")
    index = layout.convert_cell_to_static(cell.cell_index())
    static = layout.cell(index)
    static.name = item["cell"]
    static.flatten(True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"  # the partial name has no .gds suffix to infer it from
    options.select_cell(index)
    layout.write(item["partial"], options)
