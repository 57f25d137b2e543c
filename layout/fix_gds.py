"""Complete the GDS that Magic writes for ota_core (run by `make layout`).

Magic's IHP output draws rppd and rhigh bodies without EXTBlock (111/0), and rhigh without nSD
(7/0); the kit's own PCells draw both over the resistor's poly (body and heads) with 0.18 um of
margin (Rhi_c). This adds them, cell by cell, over each resistor cell's GatPoly heads (5/0) and
PolyRes body (128/0).
Usage: $PYTHON_EXE layout/fix_gds.py build/layout/ota_core.gds
"""
import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK, NSD = (5, 0), (128, 0), (111, 0), (7, 0)
MARGIN_UM = 0.18


def fix(path):
    ly = db.Layout()
    ly.read(path)
    poly = ly.layer(*GATPOLY)
    body = ly.layer(*POLYRES)
    extb = ly.layer(*EXTBLOCK)
    nsd = ly.layer(*NSD)
    grow = int(round(MARGIN_UM / ly.dbu))
    close = int(round(0.2 / ly.dbu))
    done = []
    for cell in ly.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        mark = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged().sized(grow)
        # one mark over side-by-side pieces, as the kit's PCell draws it (EXTB.b: space 0.31 um)
        mark = mark.sized(close).sized(-close)
        cell.shapes(extb).insert(mark)
        if kind == "rhigh":
            cell.shapes(nsd).insert(mark)
        done.append(cell.name)
    if not done:
        sys.exit(f"fix_gds: no rppd or rhigh cell in {path}")
    ly.write(path)
    print(f"fix_gds: EXTBlock (and nSD on rhigh) added to {', '.join(done)}")


if __name__ == "__main__":
    fix(sys.argv[1])
