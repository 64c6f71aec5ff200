# Run by akelay.pcell inside `klayout -zz -r`; writes one static GDS per requested PCell variant, under its partial name.
import json
import os
import sys
import tempfile

import pya


# KLayout drops the text of a SystemExit and may exit 0, so the message goes to stderr first.
def stop(message):
    sys.stderr.write(f"klayout_pcell: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


request = json.load(open(requests))  # noqa: F821 (set by -rd)

# PRIVATE TEMPORARY FOLDER
# Python falls back to the system folder when TMPDIR is missing or not writable. The kit's library has
# already used that folder while KLayout started, so this can only stop the run, not undo the sharing.
used = tempfile.gettempdir()
if os.path.realpath(used) != os.path.realpath(request["tmp"]):
    stop(f"the temporary folder is {used}, not this run's own {request['tmp']}")

# PCELLS
for item in request["cells"]:
    layout = pya.Layout()
    layout.technology_name = request["technology"]
    cell = layout.create_cell(item["name"], request["library"], item["params"])
    if cell is None:
        stop(f"no PCell {item['name']} in {request['library']}")
    index = layout.convert_cell_to_static(cell.cell_index())
    static = layout.cell(index)
    static.name = item["cell"]
    static.flatten(True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False  # two runs of one variant give the same bytes
    options.select_cell(index)
    layout.write(item["partial"], options)
