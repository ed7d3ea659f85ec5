#!/usr/bin/env python3
"""Generate the kit's own device layouts (KLayout PCells of the SG13_dev library) into one GDS.

Usage: $PYTHON_EXE tools/layout/gen_pcells.py OUT.gds NAME=PCELL:key=val,key=val [...]
  e.g. hbt_nx2=npn13G2:Nx=2 rh_l4=rhigh:w=0.5u,l=4u

Each PCell variant is copied into a plain (static) cell called NAME, so that the GDS holds
no library proxies and the names do not collide with device names (a cell called npn13G2
confuses Magic). Python only because the PCells live in KLayout's Python API.
"""
import os
import sys


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    root = os.environ.get('PDK_ROOT')
    if not root or not os.path.isdir(os.path.join(root, 'ihp-sg13g2')):
        sys.exit('missing PDK: $PDK_ROOT/ihp-sg13g2 not found')
    kpy = os.path.join(root, 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
    sys.path += [kpy, os.path.join(kpy, 'pycell4klayout-api', 'source', 'python')]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    src = db.Layout()
    out = db.Layout()
    out.dbu = 0.001
    for spec in argv[2:]:
        name, rest = spec.split('=', 1)
        pcell, _, plist = rest.partition(':')
        params = {}
        for kv in filter(None, plist.split(',')):
            k, v = kv.split('=', 1)
            params[k] = int(v) if v.isdigit() else v
        cell = src.create_cell(pcell, 'SG13_dev', params)
        if cell is None:
            sys.exit(f'PCell SG13_dev/{pcell} not found')
        static = out.create_cell(name)
        static.copy_tree(cell)
        bb = static.dbbox()
        print(f'{name}: SG13_dev/{pcell} {params} bbox {bb}')
    tmp = argv[1] + '.tmp.gds'
    out.write(tmp)
    os.replace(tmp, argv[1])


if __name__ == '__main__':
    main(sys.argv)
