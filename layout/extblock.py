"""Adds EXTBlock over every rppd that Magic wrote, as the kit's own rppd PCell draws it."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(path)
