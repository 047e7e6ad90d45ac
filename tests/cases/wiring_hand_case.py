# Stand-in layouts for the wiring hand comparison

import sys

import klayout.db as db

if len(sys.argv) != 2:
    print("usage: wiring_hand_case.py GDS")
    sys.exit(2)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wiring_case")
wire = layout.create_cell("wire")
shield = layout.create_cell("shield_case")


def box(cell, layer, datatype, left, bottom, right, top_edge):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(layer, 5)).insert(db.DText(text, x, y))


# Net A: poly gate across diffusion, licon, li1, mcon, met1 in a subcell, via, met2
box(top, 65, 20, -1.0, 1.0, 2.0, 2.0)
box(top, 66, 20, 0.0, 0.0, 1.0, 3.0)
box(top, 66, 44, 0.415, 2.415, 0.585, 2.585)
box(top, 67, 20, 0.0, 2.0, 2.0, 3.0)
box(top, 67, 44, 1.415, 2.415, 1.585, 2.585)
box(wire, 68, 20, 0.0, 0.0, 10.0, 1.0)
label(wire, 68, "A", 5.0, 0.5)
top.insert(db.DCellInstArray(wire.cell_index(), db.DTrans(1.0, 2.0)))
box(top, 68, 44, 10.415, 2.415, 10.585, 2.585)
box(top, 69, 20, 10.0, 2.0, 11.0, 3.0)

# Net B beside the met1 of A, net C over its met2, and an unlabelled li1 strip under its met1
box(top, 68, 20, 0.0, 3.5, 10.0, 4.5)
label(top, 68, "B", 5.0, 4.0)
box(top, 70, 20, 10.0, 2.0, 12.0, 3.0)
label(top, 70, "C", 11.5, 2.5)
box(top, 67, 20, 5.0, 1.5, 6.0, 3.4)

# Three met1 wires S, N and F, 0.2 um apart
box(shield, 68, 20, 0.0, 0.0, 10.0, 0.3)
label(shield, 68, "S", 5.0, 0.15)
box(shield, 68, 20, 0.0, 0.5, 10.0, 0.7)
label(shield, 68, "N", 5.0, 0.6)
box(shield, 68, 20, 0.0, 0.9, 10.0, 1.1)
label(shield, 68, "F", 5.0, 1.0)

# Met1 loop U of two arms 0.2 um apart, with net V 0.2 um beyond its upper arm
box(shield, 68, 20, 0.0, 3.0, 10.0, 3.3)
box(shield, 68, 20, 0.0, 3.5, 10.0, 3.8)
box(shield, 68, 20, 10.0, 3.0, 10.3, 3.8)
label(shield, 68, "U", 5.0, 3.15)
box(shield, 68, 20, 0.0, 4.0, 10.0, 4.3)
label(shield, 68, "V", 5.0, 4.15)

layout.write(sys.argv[1])
print("wrote " + sys.argv[1])
