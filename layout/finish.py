"""Adds EXTBlock over every rppd body, which Magic leaves out of its GDS."""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        print(f"finish: no rppd body in {source}", file=sys.stderr)
        return 1
    top.shapes(layout.layer(*EXTBLOCK)).insert(bodies.merged())
    layout.write(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
