import re

import pya

SOURCE = globals().get("source", "build/trim/flow/results/ihp-sg13g2/trim/base/6_final.gds")
OUT = globals().get("out", "build/gds/caurb_trim.gds")

# The flow labels its ports t[0] and VDD. The routed block is kept as it is, and only the
# labels of its top cell take the names of build/trim/caurb_trim.sp (t0, vdd), which
# extraction and LVS match by name.
layout = pya.Layout()
layout.read(SOURCE)
top = layout.top_cell()
if top.name != "caurb_trim":
    raise SystemExit(f"{SOURCE}: top cell {top.name}, not caurb_trim")

renamed = 0
for index in layout.layer_indexes():
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        text = shape.text
        name = re.sub(r"^(\w+)\[(\d+)\]$", r"\1\2", text.string)
        name = {"VDD": "vdd", "VSS": "vss"}.get(name, name)
        if name != text.string:
            text.string = name
            shape.text = text
            renamed += 1
if renamed == 0:
    raise SystemExit(f"{SOURCE}: no port label to rename")

layout.write(OUT)
