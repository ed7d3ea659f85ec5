#!/usr/bin/env python3
"""Grid router for the bias core's layout (cells/bias/layout.tcl): negotiated congestion.

Usage: python3 tools/layout/grid_route.py PROBLEM OUT

PROBLEM (text, written by the layout script):
  grid NX NY NL                       nodes n = (l*NY + iy)*NX + ix; layer 0 = Metal2 (vertical
                                      preferred), 1 = Metal3 (horizontal), 2 = Metal4 (vertical),
                                      3 = Metal5 (horizontal)
  cost PREF0 .. OTHER0 .. VIA         step costs per layer (preferred / other direction), via cost
  owner NET N N ..                    nodes only NET may use ('#' : no net)
  reserve NET N N ..                  nodes held for NET until NET is routed (a terminal's access)
  net NAME                            then its terminals, in routing order:
  term KIND N N ..                    KIND v1 (a Metal1 shape under Metal2: a Via1 where the route
                                      lands, entered and left by a step on Metal2), direct (nodes of
                                      one shape) or pin (alternative nodes: one of them is used)
OUT: 'path NET N N ..' per routed path, 'via1 NET N', 'fail NET why', 'stat ...'.

Rules the paths keep (so that the drawn wires, 0.2 um wide with 0.29 um via pads on a 0.5 um
grid, are DRC clean without further checks): one net per node; no two vias stacked on one node
(a layer change is followed by a step); a Via1 node is entered or left by a step on Metal2.

Negotiated congestion (PathFinder): every net is routed (A*, nets may share nodes at a cost that
grows with the number of other users and with the node's history of overuse); then the nets on
overused nodes are ripped up and routed again, the present-sharing penalty raised each round,
until no node is shared. Python only for speed (an A* in Tcl runs about 30 us per node).
"""
import heapq
import sys
import time


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    nx = ny = nl = 0
    pref = other = None
    cvia = 6
    owner_spec = []
    reserve_spec = []
    nets = []  # [name, [(kind, [nodes])]]
    with open(argv[1]) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            k = w[0]
            if k == 'grid':
                nx, ny, nl = int(w[1]), int(w[2]), int(w[3])
            elif k == 'cost':
                v = [int(x) for x in w[1:]]
                pref, other, cvia = v[:nl], v[nl:2 * nl], v[2 * nl]
            elif k == 'owner':
                owner_spec.append((w[1], [int(x) for x in w[2:]]))
            elif k == 'reserve':
                reserve_spec.append((w[1], [int(x) for x in w[2:]]))
            elif k == 'net':
                nets.append([w[1], []])
            elif k == 'term':
                nets[-1][1].append((w[1], [int(x) for x in w[2:]]))
    nxy = nx * ny
    nn = nxy * nl
    names = [n[0] for n in nets]
    idx = {n: i for i, n in enumerate(names)}
    # fixed ownership: -2 blocked, -1 free, >= 0 a net index (only that net may use it)
    fixed = [-1] * nn
    for net, nodes in owner_spec:
        v = -2 if net == '#' else idx.get(net, -2)
        for n in nodes:
            if v == -2 or fixed[n] == -2 or (fixed[n] >= 0 and fixed[n] != v):
                fixed[n] = -2
            else:
                fixed[n] = v
    held = [-1] * nn
    for net, nodes in reserve_spec:
        if net not in idx:
            continue
        for n in nodes:
            if fixed[n] == -1 or fixed[n] == idx[net]:
                held[n] = idx[net]
    hist = [0.0] * nn
    users = [0] * nn          # number of nets routed through the node
    usedby = {}               # node -> set of net indices (only while shared)
    first = [-1] * nn         # one user (to find the sharing ones quickly)
    routes = [None] * len(nets)   # per net: (paths, via1 nodes, all nodes)
    layer_h = [l % 2 == 1 for l in range(nl)]
    stats = {'exp': 0, 'search': 0}
    prof = []

    def cost_of(m, ni, base, pf):
        u = users[m]
        if u and not (u == 1 and first[m] == ni):
            share = u - (1 if ni in usedby.get(m, ()) or first[m] == ni else 0)
        else:
            share = 0
        return base * (1.0 + hist[m]) * (1.0 + pf * share)

    def astar(ni, tree, targets, tbox, margin, pf):
        # tree: {node: flag}, targets: {node: kind}; weighted A* (h x 1.3: far fewer nodes
        # expanded, paths a little longer than the cheapest at times)
        stats['search'] += 1
        e0 = stats['exp']
        xs = [n % nx for n in tree] + [n % nx for n in targets]
        wx1 = max(0, min(xs) - margin)
        wx2 = min(nx - 1, max(xs) + margin)
        tx1, tx2, ty1, ty2 = tbox
        cmin = min(pref) * 1.3
        g = {}
        heap = []
        push = heapq.heappush
        pop = heapq.heappop
        for n, fl in tree.items():
            s = n * 2 + fl
            g[s] = 0.0
            ix = n % nx
            iy = (n // nx) % ny
            h = cmin * ((tx1 - ix if ix < tx1 else (ix - tx2 if ix > tx2 else 0)) +
                        (ty1 - iy if iy < ty1 else (iy - ty2 if iy > ty2 else 0)))
            push(heap, (h, s))
        par = {}
        done = set()
        exp = 0
        while heap:
            f, s = pop(heap)
            if s in done:
                continue
            done.add(s)
            exp += 1
            n = s >> 1
            fl = s & 1
            k = targets.get(n)
            if k is not None and n not in tree and (k != 'v1' or fl == 0):
                stats['exp'] += exp
                p = []
                while True:
                    p.append(s >> 1)
                    s = par.get(s)
                    if s is None:
                        break
                p.reverse()
                prof.append((exp, names[ni], len(tree), len(targets), margin, 1))
                return p
            gs = g[s]
            ix = n % nx
            t = n // nx
            iy = t % ny
            l = t // ny
            if layer_h[l]:
                cx = pref[l]; cy = other[l]
            else:
                cx = other[l]; cy = pref[l]
            nb = []
            if ix > wx1:
                nb.append((n - 1, cx, 0, ix - 1, iy))
            if ix < wx2:
                nb.append((n + 1, cx, 0, ix + 1, iy))
            if iy > 0:
                nb.append((n - nx, cy, 0, ix, iy - 1))
            if iy < ny - 1:
                nb.append((n + nx, cy, 0, ix, iy + 1))
            if not fl:
                if l > 0:
                    nb.append((n - nxy, cvia, 1, ix, iy))
                if l < nl - 1:
                    nb.append((n + nxy, cvia, 1, ix, iy))
            for m, c, nf, jx, jy in nb:
                fo = fixed[m]
                if fo != -1 and fo != ni:
                    continue
                hd = held[m]
                if hd != -1 and hd != ni:
                    continue
                s2 = m * 2 + nf
                if s2 in done:
                    continue
                if m in tree:
                    g2 = gs + c
                else:
                    u = users[m]
                    if u == 0 or (u == 1 and first[m] == ni):
                        g2 = gs + c * (1.0 + hist[m])
                    else:
                        sh = u - (1 if (first[m] == ni or ni in usedby.get(m, ())) else 0)
                        g2 = gs + c * (1.0 + hist[m]) * (1.0 + pf * sh)
                if g2 >= g.get(s2, 1e30):
                    continue
                g[s2] = g2
                par[s2] = s
                push(heap, (g2 + cmin * ((tx1 - jx if jx < tx1 else (jx - tx2 if jx > tx2 else 0)) +
                                         (ty1 - jy if jy < ty1 else (jy - ty2 if jy > ty2 else 0))), s2))
        stats['exp'] += exp
        prof.append((exp, names[ni], len(tree), len(targets), margin, 0))
        return None

    def node_add(m, ni):
        u = users[m]
        if u == 0:
            first[m] = ni
        elif u == 1:
            usedby[m] = {first[m], ni}
        else:
            usedby[m].add(ni)
        users[m] = u + 1

    def node_del(m, ni):
        u = users[m]
        if u == 1:
            first[m] = -1
        else:
            s = usedby[m]
            s.discard(ni)
            if u == 2:
                first[m] = next(iter(s))
                del usedby[m]
        users[m] = u - 1

    def ripup(ni):
        r = routes[ni]
        if r is None:
            return
        for m in r[2]:
            node_del(m, ni)
        routes[ni] = None

    def route(ni, pf):
        name, terms = nets[ni]
        nt = len(terms)
        tnode = {}
        for k, (kind, nodes) in enumerate(terms):
            for n in nodes:
                fo = fixed[n]
                if fo != -1 and fo != ni:
                    continue
                if held[n] != -1 and held[n] != ni:
                    continue
                if n not in tnode:
                    tnode[n] = (k, kind)
        have = set(v[0] for v in tnode.values())
        miss = [k for k in range(nt) if k not in have]
        if miss:
            return f'terminal(s) {miss} have no free access node'
        if nt < 2:
            routes[ni] = ([], [], set())
            return None
        cnt = [0] * nt
        for k, kind in tnode.values():
            cnt[k] += 1
        best = max(range(nt), key=lambda k: cnt[k])
        conn = [False] * nt
        conn[best] = True
        tree = {n: (1 if kind == 'v1' else 0) for n, (k, kind) in tnode.items() if k == best}
        paths, v1, alln = [], [], set()
        left = nt - 1
        # each terminal's box (nodes it may be reached at); the next one to connect is the
        # unconnected terminal nearest to a connected one (a single, near target: a tight A*)
        tb = {}
        for n, (k, kind) in tnode.items():
            x, y = n % nx, (n // nx) % ny
            if k in tb:
                b = tb[k]
                tb[k] = (min(b[0], x), max(b[1], x), min(b[2], y), max(b[3], y))
            else:
                tb[k] = (x, x, y, y)

        def bdist(a, b):
            dx = max(0, a[0] - b[1], b[0] - a[1])
            dy = max(0, a[2] - b[3], b[2] - a[3])
            return dx + dy
        while left:
            cands = [k for k in range(nt) if not conn[k]]
            done_k = [k for k in range(nt) if conn[k]]
            nxt = min(cands, key=lambda k: min(bdist(tb[k], tb[j]) for j in done_k))
            targets = {n: kind for n, (k, kind) in tnode.items() if k == nxt}
            tx = [n % nx for n in targets]
            ty = [(n // nx) % ny for n in targets]
            tbox = (min(tx), max(tx), min(ty), max(ty))
            p = None
            for margin in (24, 120, nx):
                p = astar(ni, tree, targets, tbox, margin, pf)
                if p is not None:
                    break
            if p is None:
                for m in alln:
                    node_del(m, ni)
                un = [k for k in range(nt) if not conn[k]]
                return f'no path to terminal(s) {un}'
            a, b = p[0], p[-1]
            if tree.get(a) == 1:
                v1.append(a)
                tree[a] = 0
            # a pin terminal's nodes are alternatives (no metal joins them): the one used stays
            ka = tnode.get(a)
            if ka is not None and ka[1] == 'pin':
                for n in [n for n, v in tnode.items() if v[0] == ka[0] and n != a]:
                    tree.pop(n, None)
                    del tnode[n]
            k, kind = tnode[b]
            if kind == 'v1':
                v1.append(b)
            newly = [k]
            for n in p:
                if n == b or n not in tnode:
                    continue
                k2, kind2 = tnode[n]
                if conn[k2] or k2 in newly or n // nxy != 0:
                    continue
                if kind2 == 'v1':
                    v1.append(n)
                newly.append(k2)
            for k2 in newly:
                conn[k2] = True
                left -= 1
            for n in p:
                if n not in alln:
                    alln.add(n)
                    node_add(n, ni)
                tree[n] = 0
            for n, (k2, kind2) in list(tnode.items()):
                if k2 in newly and n not in tree:
                    if kind2 == 'pin':
                        del tnode[n]
                    else:
                        tree[n] = 1 if kind2 == 'v1' else 0
            paths.append(p)
        routes[ni] = (paths, v1, alln)
        # its reserved nodes it did not use go back to the pool
        for n in list(tnode):
            if held[n] == ni and n not in alln:
                held[n] = -1
        return None

    t0 = time.time()
    fails = {}
    pf = 0.5
    order = list(range(len(nets)))
    todo = order
    rounds = 0
    while True:
        rounds += 1
        for ni in todo:
            ripup(ni)
            why = route(ni, pf)
            if why:
                fails[ni] = why
            else:
                fails.pop(ni, None)
        shared = [m for m in range(nn) if users[m] > 1]
        if not shared and not fails:
            break
        if rounds >= 60:
            break
        for m in shared:
            hist[m] += 0.4 * (users[m] - 1)
        bad = set()
        for m in shared:
            bad |= usedby[m]
        bad |= set(fails)
        todo = [ni for ni in order if ni in bad]
        pf *= 1.6
    shared = [m for m in range(nn) if users[m] > 1]
    with open(argv[2] + '.tmp', 'w') as f:
        for ni, r in enumerate(routes):
            if r is None:
                continue
            for p in r[0]:
                f.write(f'path {names[ni]} ' + ' '.join(map(str, p)) + '\n')
            for n in r[1]:
                f.write(f'via1 {names[ni]} {n}\n')
        for ni, why in fails.items():
            f.write(f'fail {names[ni]} {why}\n')
        if shared:
            nets_sh = set()
            for m in shared:
                nets_sh |= usedby[m]
            for ni in sorted(nets_sh):
                f.write(f'fail {names[ni]} shares nodes with other nets after {rounds} rounds\n')
        import os as _os
        if _os.environ.get('GR_PROF'):
            for e in sorted(prof, reverse=True)[:25]:
                f.write(f'prof {e}\n')
        f.write(f'stat rounds {rounds} searches {stats["search"]} expanded {stats["exp"]} '
                f'seconds {time.time() - t0:.1f}\n')
    import os
    os.replace(argv[2] + '.tmp', argv[2])


if __name__ == '__main__':
    main(sys.argv)
