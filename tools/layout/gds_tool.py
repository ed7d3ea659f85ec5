#!/usr/bin/env python3
"""Small GDS operations for the layout flow and its planted-fault tests (KLayout API).

  gds_tool.py bbox IN.gds CELL
      print 'bbox x1 y1 x2 y2 area_um2' of CELL (um, whole hierarchy)
  gds_tool.py pins IN.gds CELL
      one line per text label of CELL's own shapes (pin labels, layer L/25 or L/0):
      'pin NAME L x y sx1 sy1 sx2 sy2 bx1 bx2' - L the drawing layer (L/0), (x,y) the label,
      s* the smallest own L/0 shape under the label, bx1..bx2 the x extent of the merged own
      L/0 shapes under the label within that shape's y band (a bus's ends)
  gds_tool.py profile IN.gds CELL DX
      the cell's lower outline: the lowest shape bottom (any layer, whole hierarchy) per x-bin of
      DX um, as runs 'seg x1 x2 ymin' (bins without shapes left out)
  gds_tool.py count IN.gds CELL L/D x1,y1,x2,y2
      print 'count N AREA': shapes on L/D of CELL's whole hierarchy overlapping the box, and
      the area (um2) they cover inside it
  gds_tool.py edit IN.gds OUT.gds OP [OP ...]      (OUT must differ from IN: faults go on copies)
      add:CELL:L/D:x1,y1,x2,y2        add a box on layer L/D to CELL
      cut:CELL:L/D:x1,y1,x2,y2        remove CELL's own shapes on L/D inside the box
      swap:CELL:OTHER.gds:CELL2       replace CELL's contents by CELL2 of OTHER.gds
      clear:CELL:L/D                  remove all of CELL's own shapes (and texts) on L/D
      keep:CELL:L/D                   remove all of CELL's own shapes except those on L/D
      text:CELL:L/D:x,y:STRING        add a text (a pin label) to CELL
      untext:CELL:STRING              remove CELL's own texts STRING on every layer (drop a pin label)
      fill:CELL:L:D:x1,y1,x2,y2       dense fill of the box (L/22, the kit filler's keep-outs, fill distance D)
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


def bandfill(free, bands, wmax, d, u):
    """Rectangles in the free region: horizontal and vertical bands of the given heights (um,
    largest first; the last is the minimum width), each band cut where it is not free over its
    full height and into pieces wmin .. wmax long, D apart; four phases per band height. Returns
    the rectangles (a Region; u: the layout's dbu)."""

    def um(v):
        return int(round(v / u))
    wmin = bands[-1]
    r90 = db.Trans(db.Trans.R90)
    out = db.Region()
    for hb in bands:
        for vert in (False, True):
            for k in range(4):
                ph = round(k * (hb + d) / 4.0 / 0.005) * 0.005
                fr = free.transformed(r90.inverted()) if vert else free
                if fr.is_empty():
                    continue
                fb = fr.bbox()
                new = db.Region()
                y = fb.bottom + um(ph)
                while y + um(hb) <= fb.top:
                    strip = db.Box(fb.left, y, fb.right, y + um(hb))
                    bad = db.Region(strip) - fr
                    cut = db.Region([db.Box(p.bbox().left, strip.bottom, p.bbox().right, strip.top)
                                     for p in bad.each()])
                    for p in (db.Region(strip) - cut).merged().each():
                        pb = p.bbox()
                        x = pb.left
                        while pb.right - x >= um(wmin):
                            x2 = min(pb.right, x + um(wmax))
                            new.insert(db.Box(x, pb.bottom, x2, pb.top))
                            x = x2 + um(d)
                    y += um(hb + d)
                if vert:
                    new = new.transformed(r90)
                out += new
                free = free - new.sized(um(d), um(d), 2)
    return out


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    if argv[1] == 'bbox' and len(argv) == 4:
        ly = db.Layout()
        ly.read(argv[2])
        b = cell(ly, argv[3]).dbbox()
        print(f'bbox {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} {b.area():.2f}')
        return
    if argv[1] == 'pins' and len(argv) == 4:
        ly = db.Layout()
        ly.read(argv[2])
        top = cell(ly, argv[3])
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for t in top.shapes(li).each():
                if not t.is_text():
                    continue
                dl = ly.find_layer(info.layer, 0)
                if dl is None:
                    sys.exit(f'gds_tool: label {t.text_string}: no drawing layer {info.layer}/0')
                pt = t.text.trans.disp
                probe = db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)
                best = None
                for s in top.shapes(dl).each_touching(probe):
                    if s.is_text():
                        continue
                    b = s.bbox()
                    if best is None or b.area() < best.area():
                        best = b
                if best is None:
                    sys.exit(f'gds_tool: label {t.text_string} at {pt} has no {info.layer}/0 shape of {argv[3]} under it')
                band = db.Box(-10**9, best.bottom, 10**9, best.top)
                reg = (db.Region(top.shapes(dl)).merged() & db.Region(band))
                bx = None
                for poly in reg.each():
                    if poly.bbox().overlaps(probe):
                        bx = poly.bbox()
                u = ly.dbu
                sb = best
                print(f'pin {t.text_string} {info.layer} {pt.x*u:.3f} {pt.y*u:.3f} '
                      f'{sb.left*u:.3f} {sb.bottom*u:.3f} {sb.right*u:.3f} {sb.top*u:.3f} '
                      f'{bx.left*u:.3f} {bx.right*u:.3f}')
        return
    if argv[1] == 'profile' and len(argv) == 5:
        import math
        ly = db.Layout()
        ly.read(argv[2])
        top = cell(ly, argv[3])
        u = ly.dbu
        dx = float(argv[4])
        bb = top.dbbox()
        x0 = math.floor(bb.left / dx) * dx
        n = int(math.ceil((bb.right - x0) / dx))
        low = [None] * n
        for li in ly.layer_indexes():
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if not sh.is_text():
                    b = sh.bbox().transformed(it.trans())
                    i1 = max(0, int((b.left * u - x0) / dx))
                    i2 = min(n - 1, int(math.ceil((b.right * u - x0) / dx)) - 1)
                    yb = b.bottom * u
                    for i in range(i1, i2 + 1):
                        if low[i] is None or yb < low[i]:
                            low[i] = yb
                it.next()
        i = 0
        while i < n:
            if low[i] is None:
                i += 1
                continue
            j = i
            while j + 1 < n and low[j + 1] is not None and abs(low[j + 1] - low[i]) < 1e-9:
                j += 1
            print(f'seg {x0 + i * dx:.3f} {x0 + (j + 1) * dx:.3f} {low[i]:.3f}')
            i = j + 1
        return
    if argv[1] == 'count' and len(argv) == 6:
        ly = db.Layout()
        ly.read(argv[2])
        top = cell(ly, argv[3])
        l, d = argv[4].split('/')
        li = ly.find_layer(int(l), int(d))
        b = box(ly, argv[5])
        if li is None:
            print('count 0 0')
            return
        reg = db.Region(top.begin_shapes_rec(li))
        sel = reg.interacting(db.Region(b))
        area = (reg & db.Region(b)).area() * ly.dbu * ly.dbu
        print(f'count {sel.count()} {area:.3f}')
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
            elif kind == 'fill':
                # dense fill on L/22 in the free area of the box (box minus the layer's keep-outs,
                # the kit filler's): rectangles in horizontal bands, each band cut where it is not
                # free over its full height and into pieces no longer than the maximum width;
                # bands of the larger height first, then of the minimum width in what is left.
                # Bands and pieces keep D apart: spacing and widths hold by construction.
                # Per layer (kit rules):
                #   Metal1..5: keep-outs L/0 + 0.42 (MFil.c), L/22 + D, L/23 + 0.42, L/24, TRANS
                #     + 1.0 (MnFil.d), NoMetFiller; bands 4.5 and 1.0, pieces <= 5 (MFil.a2),
                #     D >= 0.42 (MnFil.b)
                #   Activ: Activ + 0.42 (AFil.c1), GatPoly and Cont + 1.1 (AFil.c), TRANS + 1.0
                #     (AFil.e), NWell edges +- 1.0 (AFil.d), Activ/22 + D, Activ/23 + D; bands 4.5
                #     and 1.0, pieces <= 4.5 (AFil.a 5: room for a GatPoly fill over them), D >= 0.42
                #     (AFil.b)
                #   TopMetal1: TopMetal1 + 3.0 (TM1Fil.c), TRANS + 4.9 (TM1Fil.d), /22 + D, /23 + D;
                #     bands 10 and 5, pieces <= 10 (TM1Fil.a, a1), D >= 3.0 (TM1Fil.b)
                #   GatPoly (5): over Activ fill pieces, enclosing each by 0.18 (GFil.j; width <= 5,
                #     GFil.a), where it keeps 1.1 from Activ, GatPoly, Cont, pSD, nSD:block,
                #     SalBlock, TRANS and NWell edges (GFil.d, e, f) and 0.8 from the others taken
                #     (GFil.c; greedy, largest first); then bands 4.5 and 0.7 (GFil.b) wide, 0.8
                #     apart, where there is no Activ fill
                c, l, dist, b = rest.split(':')
                cc = cell(ly, c)
                lnum, u, d = int(l), ly.dbu, float(dist)

                def rec(ln, dt):
                    li = ly.find_layer(ln, dt)
                    return db.Region() if li is None else db.Region(cc.begin_shapes_rec(li)).merged()

                def um(v):
                    return int(round(v / u))

                def grow(r, v):
                    return r.sized(um(v), um(v), 4) if v > 0 else r
                bx = box(ly, b)
                lf = layer(ly, f'{lnum}/22')
                if lnum == 5:
                    nw = rec(31, 0)
                    keep = (grow(rec(1, 0) + rec(5, 0) + rec(6, 0) + rec(14, 0) + rec(7, 21) + rec(28, 0)
                                 + rec(26, 0), 1.1) + (grow(nw, 1.1) - nw.sized(-um(1.1), -um(1.1), 4))
                            + grow(rec(5, 23), 1.1))
                    cand = sorted((p.bbox() for p in rec(1, 22).each()), key=lambda bb: -bb.area())
                    cell_sz = um(6.0)
                    taken = {}
                    for pb in cand:
                        g = pb.enlarged(um(0.18), um(0.18))
                        if g.width() > um(5.0) or g.height() > um(5.0):
                            continue
                        if not (db.Region(g) & keep).is_empty():
                            continue
                        gx, gy = g.center().x // cell_sz, g.center().y // cell_sz
                        near = g.enlarged(um(0.8) - 1, um(0.8) - 1)
                        if any(o.overlaps(near) for ix in (gx - 1, gx, gx + 1) for iy in (gy - 1, gy, gy + 1)
                               for o in taken.get((ix, iy), ())):
                            continue
                        taken.setdefault((gx, gy), []).append(g)
                        cc.shapes(lf).insert(g)
                    # then GatPoly alone where no Activ fill is (0.2 clear of it: no crossing)
                    free = (db.Region(bx) - keep - rec(1, 22).sized(um(0.2)) - rec(5, 22).sized(um(0.8))).merged()
                    cc.shapes(lf).insert(bandfill(free, (4.5, 0.7), 5.0, 0.8, u))
                    continue
                if lnum == 1:
                    if d < 0.42:
                        sys.exit('gds_tool: Activ fill distance below 0.42 (AFil.b)')
                    nw = rec(31, 0)
                    keep = (grow(rec(1, 0), 0.42) + grow(rec(1, 22), d) + grow(rec(1, 23), d)
                            + grow(rec(5, 0) + rec(6, 0), 1.1) + grow(rec(26, 0), 1.0)
                            + (grow(nw, 1.0) - nw.sized(-um(1.0), -um(1.0), 4)))
                    bands, wmax = (4.5, 1.0), 4.5
                elif lnum == 126:
                    if d < 3.0:
                        sys.exit('gds_tool: TopMetal1 fill distance below 3.0 (TM1Fil.b)')
                    keep = (grow(rec(126, 0), 3.0) + grow(rec(126, 22), d) + grow(rec(126, 23), d)
                            + grow(rec(26, 0), 4.9))
                    bands, wmax = (10.0, 5.0), 10.0
                else:
                    if d < 0.42:
                        sys.exit('gds_tool: metal fill distance below 0.42 (MnFil.b)')
                    keep = (grow(rec(lnum, 0), 0.42) + grow(rec(lnum, 22), d) + grow(rec(lnum, 23), 0.42)
                            + rec(lnum, 24) + grow(rec(26, 0), 1.0) + rec(160, 0))
                    bands, wmax = (4.5, 1.0), 5.0
                cc.shapes(lf).insert(bandfill((db.Region(bx) - keep).merged(), bands, wmax, d, u))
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
