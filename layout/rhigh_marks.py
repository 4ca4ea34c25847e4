#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rhigh_marks.py  --  nSD and EXTBlock marks for a Magic rhigh cell
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

GATPOLY   = (5, 0)
POLYRES   = (128, 0)
PSD       = (14, 0)
NSD       = (7, 0)
EXTBLOCK  = (111, 0)

# ---- mark growth in um: (across the legs, along the legs) ----------------------
NSD_GROW      = (0.18, 0.18)
EXTBLOCK_GROW = (0.20, 0.18)

# Neighbouring legs sit closer than EXTB.b allows between two marks, so every
# mark is first grown past half the leg gap, merged, and shrunk back.
BRIDGE_UM = 0.40


def closed_mark(legs, across, along, dbu):
    grown = legs.sized(round(BRIDGE_UM / dbu), round(along / dbu))
    grown.merge()
    return grown.sized(round((across - BRIDGE_UM) / dbu), 0)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: rhigh_marks.py RAW.gds OUT.gds CELL")
    source, target, name = sys.argv[1:]

    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"rhigh_marks: {source} holds {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)
    top.name = name

    legs = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    legs += db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    legs.merge()
    implant = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    if legs.is_empty() or implant.is_empty():
        sys.exit(f"rhigh_marks: no resistor poly or pSD in {source}")

    dbu = layout.dbu
    top.shapes(layout.layer(*NSD)).insert(closed_mark(legs, *NSD_GROW, dbu) & implant)
    top.shapes(layout.layer(*EXTBLOCK)).insert(closed_mark(legs, *EXTBLOCK_GROW, dbu) & implant)
    layout.write(target)


if __name__ == "__main__":
    main()
