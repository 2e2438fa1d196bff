#!/usr/bin/env python3
"""Copy pin shapes (datatype 16) of li1..met5 onto the drawing layer (datatype 20).

ORFS's DEF->GDS merge (sky130hd.lyt map) writes block pin rectangles only to xx/16, so a
pin that is not also covered by a drawn wire/via pad looks missing (or too small) to the
KLayout deck, which checks xx/20 only. Usage: pins_to_drawing.py <in.gds> <out.gds>
Prints the number of shapes copied per layer.
"""
import sys
import klayout.db as db

LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}

def main(src, dst):
    ly = db.Layout()
    ly.read(src)
    for name, num in LAYERS.items():
        pin = ly.find_layer(num, 16)
        if pin is None:
            continue
        drw = ly.layer(num, 20)
        n = 0
        for cell in ly.each_cell():
            shapes = cell.shapes(pin)
            for s in shapes.each():
                if s.is_box() or s.is_polygon() or s.is_path():
                    cell.shapes(drw).insert(s)
                    n += 1
        print(f"{name} {num}/16 -> {num}/20: {n} shapes")
    ly.write(dst)

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
