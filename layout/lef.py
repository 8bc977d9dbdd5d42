import os

import pya

GDS = globals().get("gds", "build/gds/caurb.gds")
OUT = globals().get("out", "build/lef/caurb.lef")

# GDS layer, text layer and LEF name of each metal
METALS = [((8, 0), (8, 25), "Metal1"), ((10, 0), (10, 25), "Metal2"), ((30, 0), (30, 25), "Metal3"),
          ((50, 0), (50, 25), "Metal4"), ((67, 0), (67, 25), "Metal5"), ((126, 0), (126, 25), "TopMetal1")]
DIRECTION = {port: "INPUT" for port in ("rng", "t0", "t1", "t2", "t3", "ld", "rst_n")}
USE = {"vdd": "POWER", "vss": "GROUND"}

layout = pya.Layout()
layout.read(GDS)
top = layout.top_cell()
outline = top.bbox()
dbu = layout.dbu


def um(value):
    return "%.3f" % ((value) * dbu)


def rect(box):
    return "RECT %s %s %s %s ;" % (um(box.left - outline.left), um(box.bottom - outline.bottom),
                                   um(box.right - outline.left), um(box.top - outline.bottom))


pins, used = {}, []
for drawn, text, name in METALS:
    index = layout.find_layer(*drawn)
    if index is None:
        continue
    if pya.Region(top.begin_shapes_rec(index)).is_empty():
        continue
    own = pya.Region(top.shapes(index))
    used.append(name)
    text_index = layout.find_layer(*text)
    if text_index is None:
        continue
    for shape in top.shapes(text_index).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = own.interacting(probe)
        if under.is_empty():
            raise RuntimeError("label %s on %s lies over no metal" % (shape.text.string, name))
        port = shape.text.string
        if port in pins:
            raise RuntimeError("port %s is labelled twice in the top cell" % port)
        pins[port] = (name, [polygon.bbox() for polygon in under.each() if polygon.is_box()])
        if not pins[port][1]:
            raise RuntimeError("port %s is drawn as no rectangle" % port)

if not pins:
    raise RuntimeError("%s has no labelled port in its top cell" % GDS)

lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
         "MACRO %s" % top.name, "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
         "  FOREIGN %s 0 0 ;" % top.name,
         "  SIZE %s BY %s ;" % (um(outline.width()), um(outline.height())), "  SYMMETRY X Y ;"]
for port in sorted(pins):
    layer, boxes = pins[port]
    lines += ["  PIN %s" % port, "    DIRECTION %s ;" % DIRECTION.get(port, "INOUT"),
              "    USE %s ;" % USE.get(port, "SIGNAL"), "    PORT", "      LAYER %s ;" % layer]
    lines += ["        %s" % rect(box) for box in boxes]
    lines += ["    END", "  END %s" % port]
# every metal layer that the block uses is one obstruction over the whole outline, so a
# router reaches the block only at its pins
lines += ["  OBS"]
for name in used:
    lines += ["    LAYER %s ;" % name, "      %s" % rect(outline)]
lines += ["  END", "END %s" % top.name, "", "END LIBRARY", ""]

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
with open(OUT, "w") as stream:
    stream.write("\n".join(lines))
print("%s: %d pins, obstructions on %s" % (OUT, len(pins), ", ".join(used)))
