#!/usr/bin/env python3
"""Terminal geometry of device cells for the bias-core layout (issue 4).

Usage: $PYTHON_EXE tools/layout/bias_geom.py IN.gds OUT.tcl CELL:KIND ...
  KIND: mos (Magic's kit MOS generator), npn (kit PCell npn13G2), res (kit PCell rppd/rhigh,
  unrotated), cap (kit PCell cmim)

Writes a Tcl file that sets biasgeom(CELL,key) entries (um, cell coordinates):
  bbox                      x1 y1 x2 y2 of the cell
  mos: sd                   list of the source/drain Metal2 stripes {x1 y1 x2 y2} left to right
       gate                 the gate contact bar (Metal1) {x1 y1 x2 y2}
       ring                 the guard ring's Metal1 outer box; ringp: its pieces' boxes;
                            ringbot: the lowest ring Metal1 piece
  npn: c b e                the collector and base Metal1 strips, the emitter Metal2
       sub                  the substrate ring's Activ outer box, subin its inner box
  res: p1 p2                the two Metal1 terminal pads (bottom, top)
  cap: bot top              the Metal5 bottom plate and the TopMetal1 top plate
Python only because the geometry is read with KLayout's API.
"""
import sys
import klayout.db as db

L = {'activ': (1, 0), 'metal1': (8, 0), 'metal2': (10, 0), 'metal5': (67, 0),
     'topmetal1': (126, 0), 'mim': (36, 0)}


def region(ly, cell, name):
    li = ly.find_layer(*L[name])
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def box(b, dbu):
    return [round(b.left * dbu, 4), round(b.bottom * dbu, 4), round(b.right * dbu, 4), round(b.top * dbu, 4)]


def tcl(v):
    if isinstance(v, list):
        return '{' + ' '.join(tcl(x) for x in v) + '}'
    return str(v)


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    ly = db.Layout()
    ly.read(argv[1])
    dbu = ly.dbu
    out = []
    for spec in argv[3:]:
        name, kind = spec.split(':')
        cell = ly.cell(name)
        if cell is None:
            sys.exit(f'bias_geom: cell {name} not in {argv[1]}')
        g = {'bbox': box(cell.bbox(), dbu)}
        if kind == 'mos':
            m2 = sorted([p.bbox() for p in region(ly, cell, 'metal2').each()], key=lambda b: b.left)
            if not m2:
                sys.exit(f'bias_geom: {name}: no Metal2 source/drain stripes')
            g['sd'] = [box(b, dbu) for b in m2]
            ytop = max(b.top for b in m2)
            m1 = list(region(ly, cell, 'metal1').each())
            bars = [p.bbox() for p in m1 if p.is_box() and p.bbox().bottom > ytop]
            if len(bars) != 1:
                sys.exit(f'bias_geom: {name}: want one gate bar above the stripes, found {len(bars)}')
            g['gate'] = box(bars[0], dbu)
            # the guard ring's Metal1: everything that is neither a source/drain stripe's Metal1
            # (under the Metal2 stripes) nor the gate bar
            rest = db.Region()
            for p in m1:
                b = p.bbox()
                # the gate bars (top, and bottom when the gates are contacted there too)
                if b.left == bars[0].left and b.right == bars[0].right and b.height() == bars[0].height():
                    continue
                if any(b.overlaps(s) or b.inside(s.enlarged(db.Vector(200, 200))) for s in m2):
                    continue
                rest.insert(p)
            if rest.is_empty():
                sys.exit(f'bias_geom: {name}: no guard ring Metal1')
            rb = rest.bbox()
            g['ring'] = box(rb, dbu)
            g['ringp'] = [box(p.bbox(), dbu) for p in rest.each()]
            g['ringbot'] = box(sorted([p.bbox() for p in rest.each()], key=lambda b: b.bottom)[0], dbu)
        elif kind == 'npn':
            m1 = sorted([p.bbox() for p in region(ly, cell, 'metal1').each() if p.is_box()], key=lambda b: b.bottom)
            strips = [b for b in m1 if b.height() < b.width()]
            if len(strips) < 2:
                sys.exit(f'bias_geom: {name}: want base and collector Metal1 strips')
            g['b'] = box(strips[0], dbu)
            g['c'] = box(strips[-1], dbu)
            m2 = [p.bbox() for p in region(ly, cell, 'metal2').each()]
            if len(m2) != 1:
                sys.exit(f'bias_geom: {name}: want one emitter Metal2')
            g['e'] = box(m2[0], dbu)
            act = sorted(list(region(ly, cell, 'activ').each()), key=lambda p: p.bbox().area())
            ring = act[-1]
            g['sub'] = box(ring.bbox(), dbu)
            hole = db.Region(ring.bbox()) - db.Region(ring)
            inner = [p.bbox() for p in hole.each() if p.bbox().contains(ring.bbox().center())]
            g['subin'] = box(inner[0], dbu) if inner else box(ring.bbox(), dbu)
        elif kind == 'res':
            m1 = sorted([p.bbox() for p in region(ly, cell, 'metal1').each()], key=lambda b: b.bottom)
            if len(m1) != 2:
                sys.exit(f'bias_geom: {name}: want two Metal1 terminal pads, found {len(m1)}')
            g['p1'] = box(m1[0], dbu)
            g['p2'] = box(m1[1], dbu)
        elif kind == 'cap':
            g['bot'] = box(region(ly, cell, 'metal5').bbox(), dbu)
            g['top'] = box(region(ly, cell, 'topmetal1').bbox(), dbu)
            g['mim'] = box(region(ly, cell, 'mim').bbox(), dbu)
        else:
            sys.exit(f'bias_geom: unknown kind {kind}')
        for k, v in g.items():
            out.append(f'set biasgeom({name},{k}) {tcl(v)}')
    tmp = argv[2] + '.tmp'
    with open(tmp, 'w') as f:
        f.write('\n'.join(out) + '\n')
    import os
    os.replace(tmp, argv[2])


if __name__ == '__main__':
    main(sys.argv)
