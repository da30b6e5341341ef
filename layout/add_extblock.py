import sys

import klayout.db as db

RES_MARK = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
mark = layout.layer(*RES_MARK)
poly = layout.layer(*GATPOLY)
block = layout.layer(*EXTBLOCK)
grow = int(round(0.18 / layout.dbu))

# Body and contact heads of each resistor, grown as the kit's own cells draw it
count = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(mark))
    if body.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(body)
    cell.shapes(block).insert((body + heads).merged().sized(grow))
    count += 1

if count == 0:
    sys.exit("add_extblock: no rppd cell found in " + sys.argv[1])
layout.write(sys.argv[1])
print(f"add_extblock: EXTBlock added to {count} resistor cells")
