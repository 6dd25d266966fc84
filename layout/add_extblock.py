"""Add the EXTBlock layer (111/0) that Magic leaves out of IHP SG13G2 poly resistors.

The kit's rppd and rhigh PCells cover the resistor's salicide block and its contact heads with
EXTBlock; Magic writes both without it, so each cell that draws a resistor body (PolyRes, 128/0)
gets EXTBlock over the union of its pSD (14/0) and SalBlock (28/0) shapes that touch that body
(rppd; rhigh's missing nSD is not handled here). Usage: python add_extblock.py IN.gds [OUT.gds] (OUT defaults to IN).
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    """Draw EXTBlock in every cell with a poly resistor body; return the number of cells changed."""
    li = {k: layout.find_layer(*k) for k in (POLYRES, PSD, SALBLOCK)}
    if li[POLYRES] is None:
        return 0
    ext = layout.layer(*EXTBLOCK)
    changed = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(li[POLYRES]))
        if body.is_empty():
            continue
        cover = db.Region()
        for key in (PSD, SALBLOCK):
            if li[key] is not None:
                cover += db.Region(cell.shapes(li[key])).interacting(body)
        cover.merge()
        if cover.is_empty():
            raise SystemExit(f"add_extblock: {cell.name} has a resistor body but no pSD or SalBlock over it")
        cell.shapes(ext).insert(cover)
        changed += 1
    return changed


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: add_extblock.py IN.gds [OUT.gds]")
    src = argv[1]
    dst = argv[2] if len(argv) == 3 else src
    layout = db.Layout()
    layout.read(src)
    n = add_extblock(layout)
    layout.write(dst)
    print(f"add_extblock: EXTBlock added in {n} cell(s) of {src}")


if __name__ == "__main__":
    main(sys.argv)
