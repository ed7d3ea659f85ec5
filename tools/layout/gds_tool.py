#!/usr/bin/env python3
"""Small GDS operations for the layout flow and its planted-fault tests (KLayout API).

  gds_tool.py bbox IN.gds CELL
      print 'bbox x1 y1 x2 y2 area_um2' of CELL (um, whole hierarchy)
  gds_tool.py edit IN.gds OUT.gds OP [OP ...]      (OUT must differ from IN: faults go on copies)
      add:CELL:L/D:x1,y1,x2,y2        add a box on layer L/D to CELL
      cut:CELL:L/D:x1,y1,x2,y2        remove CELL's own shapes on L/D inside the box
      swap:CELL:OTHER.gds:CELL2       replace CELL's contents by CELL2 of OTHER.gds
      clear:CELL:L/D                  remove all of CELL's own shapes (and texts) on L/D
      keep:CELL:L/D                   remove all of CELL's own shapes except those on L/D
      text:CELL:L/D:x,y:STRING        add a text (a pin label) to CELL
      untext:CELL:STRING              remove CELL's own texts STRING on every layer (drop a pin label)
  gds_tool.py render IN.gds CELL OUT.png WIDTH HEIGHT LYP [x1,y1,x2,y2]
      draw CELL (all levels, the kit's layer colours LYP) into a PNG, the whole cell or the box (um)
Coordinates in um. Python only because GDS editing needs KLayout's API; the flow is Tcl.
"""
import os
import sys

import klayout.db as db


def layer(ly, spec):
    l, d = spec.split('/')
    return ly.layer(int(l), int(d))


def box(ly, spec):
    x1, y1, x2, y2 = (float(v) for v in spec.split(','))
    return db.DBox(x1, y1, x2, y2).to_itype(ly.dbu)


def cell(ly, name):
    c = ly.cell(name)
    if c is None:
        sys.exit(f'gds_tool: no cell {name}')
    return c


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    if argv[1] == 'bbox' and len(argv) == 4:
        ly = db.Layout()
        ly.read(argv[2])
        b = cell(ly, argv[3]).dbbox()
        print(f'bbox {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} {b.area():.2f}')
        return
    if argv[1] == 'edit' and len(argv) >= 5:
        src, dst = argv[2], argv[3]
        if os.path.abspath(src) == os.path.abspath(dst):
            sys.exit('gds_tool: edit writes a copy; OUT must not be IN')
        ly = db.Layout()
        ly.read(src)
        for op in argv[4:]:
            kind, rest = op.split(':', 1)
            if kind == 'add':
                c, l, b = rest.split(':')
                cell(ly, c).shapes(layer(ly, l)).insert(box(ly, b))
            elif kind == 'cut':
                c, l, b = rest.split(':')
                cc = cell(ly, c)
                li = layer(ly, l)
                reg = db.Region(cc.shapes(li)) - db.Region(box(ly, b))
                cc.shapes(li).clear()
                cc.shapes(li).insert(reg)
            elif kind == 'swap':
                c, other, c2 = rest.split(':')
                lo = db.Layout()
                lo.read(other)
                target = cell(ly, c)
                target.clear()
                target.copy_tree(cell(lo, c2))
            elif kind == 'clear':
                c, l = rest.split(':')
                cell(ly, c).shapes(layer(ly, l)).clear()
            elif kind == 'keep':
                c, l = rest.split(':')
                cc = cell(ly, c)
                li = layer(ly, l)
                for i in ly.layer_indexes():
                    if i != li:
                        cc.shapes(i).clear()
            elif kind == 'text':
                c, l, xy, t = rest.split(':')
                x, y = (float(v) for v in xy.split(','))
                cell(ly, c).shapes(layer(ly, l)).insert(db.DText(t, db.DTrans(x, y)))
            elif kind == 'untext':
                c, t = rest.split(':')
                cc = cell(ly, c)
                n = 0
                for i in ly.layer_indexes():
                    sh = cc.shapes(i)
                    drop = [x for x in sh.each() if x.is_text() and x.text_string == t]
                    for x in drop:
                        sh.erase(x)
                    n += len(drop)
                if n == 0:
                    sys.exit(f'gds_tool: no text {t} in {c}')
            else:
                sys.exit(f'gds_tool: unknown op {op}')
        tmp = dst + '.tmp.gds'
        ly.write(tmp)
        os.replace(tmp, dst)
        return
    if argv[1] == 'render' and len(argv) in (8, 9):
        import klayout.lay as lay
        src, top, out, w, h, lyp = argv[2:8]
        view = lay.LayoutView()
        view.set_config('background-color', '#ffffff')
        view.set_config('grid-visible', 'false')
        view.set_config('text-visible', 'false')
        idx = view.load_layout(src, True)
        cv = view.cellview(idx)
        cell(cv.layout(), top)
        cv.set_cell_name(top)
        view.load_layer_props(lyp)
        view.max_hier()
        if len(argv) == 9:
            view.zoom_box(db.DBox(*(float(v) for v in argv[8].split(','))))
        else:
            view.zoom_fit()
        tmp = out + '.tmp.png'
        view.save_image(tmp, int(w), int(h))
        os.replace(tmp, out)
        return
    sys.exit(__doc__)


if __name__ == '__main__':
    main(sys.argv)
