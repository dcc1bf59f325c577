"""Writes a test case of rectangles (tests/cases/*.txt) as a GDS layout of one cell.

    layout_case.py CASE OUT.gds

Each line of a case is "layer x1 y1 x2 y2" in um, with layer one of activ, psd, nwell,
nsd_block and pwell_block; '#' starts a comment.
"""

import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "nsd_block": (7, 21),
          "pwell_block": (46, 21)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
with open(sys.argv[1]) as case:
    for number, line in enumerate(case, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in LAYERS:
            sys.exit(f"{sys.argv[1]}:{number}: not 'layer x1 y1 x2 y2': {line.strip()}")
        x1, y1, x2, y2 = (float(word) for word in words[1:])
        top.shapes(layout.layer(*LAYERS[words[0]])).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[2])
