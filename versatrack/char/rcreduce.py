"""Quick-node elimination on a Magic-extracted RC netlist (TICER, Sheehan 1999).

Magic's `extresist` splits every wire into many resistors; most of the nodes in
between are "quick": their time constant tau = C/G (all capacitance at the node
over all conductance to it) is far below any edge the benches drive.  Such a node
is eliminated exactly at DC and to first order in time: each pair of its resistor
neighbours (i, j) gets the conductance g_i*g_j/G, and each capacitor from the
node to k is split over the neighbours i as c*g_i/G (to k).  Ports and nodes that
touch a device are never eliminated; a node with more than MAXDEG resistor
neighbours is kept (fill-in).  Nodes go in order of rising tau, the smallest first,
so the result does not depend on the order of the input lines.

versatrack/char/vchar.py applies it with TAU_MAX = 0.05 ps, 1/200 of the fastest input ramp
(10 ps slew): measured on saffscan_x1 and saffnand_x1 (tt), see versatrack/sim/options.py.
python3 stdlib only."""
import math
import sys

from versatrack.io import spice

TAU_MAX = 0.05e-12
MAXDEG = 4
R_SHORT = 1.0
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value(s):
    s = s.lower()
    for suf in ("meg", "f", "p", "n", "u", "m", "k", "g", "t"):
        if s.endswith(suf):
            try:
                return float(s[:-len(suf)]) * UNITS[suf]
            except ValueError:
                break
    return float(s)


def rename(line, root):
    t = line.split()
    n = 1
    while n < len(t) and "=" not in t[n]:
        n += 1
    # the last token before the parameters is the model/subcircuit name
    return " ".join([t[0]] + [root(x) for x in t[1:n - 1]] + t[n - 1:])


def reduce_subckt(ports, body, tau_max=TAU_MAX, maxdeg=MAXDEG, r_short=None):
    r_short = R_SHORT if r_short is None else r_short
    """body: element lines of one subcircuit (continuations joined).  Returns
    (new body lines, number of nodes eliminated)."""
    G = {}        # node -> {neighbour: conductance}
    C = {}        # node -> {node or '0': capacitance}, symmetric
    other = []    # device lines (kept verbatim)
    pinned = set(ports) | {"0"}
    for l in body:
        t = l.split()
        k = t[0][0].upper()
        if k == "R" and len(t) >= 4 and t[1] != t[2]:
            g = 1.0 / max(value(t[3]), 1e-6)
            for a, b in ((t[1], t[2]), (t[2], t[1])):
                G.setdefault(a, {})
                G[a][b] = G[a].get(b, 0.0) + g
        elif k == "C" and len(t) >= 4 and t[1] != t[2]:
            c = value(t[3])
            if c == 0:
                continue
            for a, b in ((t[1], t[2]), (t[2], t[1])):
                C.setdefault(a, {})
                C[a][b] = C[a].get(b, 0.0) + c
        else:
            other.append(l)
            # every node of a device (or of anything that is not R/C) stays
            for x in t[1:]:
                if "=" in x:
                    break
                pinned.add(x)
    # a node named as a ground alias stays as well
    for n in ("VGND", "VPWR", "VNB", "VPB"):
        pinned.add(n)

    # resistors below r_short: their two nodes become one (the name kept is a port,
    # else the smaller name; two ports are never joined).  A 1 ohm wire piece in series with a transistor of a
    # few kohm changes a delay by less than 0.1 %, but each such resistor costs
    # ngspice Newton iterations (a 0.04 ohm piece is 25 S between two nodes).
    alias = {}

    def root(x):
        while x in alias:
            x = alias[x]
        return x
    for a in sorted(G):
        for b in sorted(G.get(a, {})):
            if a < b and 1.0 / G[a][b] < r_short:
                ra, rb = root(a), root(b)
                if ra == rb:
                    continue
                if ra in ports and rb in ports:
                    continue                 # two ports stay two nodes
                keep, drop = (ra, rb) if ra in ports or (rb not in ports and ra < rb) else (rb, ra)
                alias[drop] = keep
    if alias:
        G2, C2 = {}, {}
        for src, dst in ((G, G2), (C, C2)):
            for a, nb in src.items():
                for b, v in nb.items():
                    ra, rb = root(a), root(b)
                    if ra == rb:
                        continue
                    dst.setdefault(ra, {})
                    dst[ra][rb] = dst[ra].get(rb, 0.0) + v
        G, C = G2, C2
        other = [rename(l, root) for l in other]
        pinned = {root(x) for x in pinned}

    def tau(n):
        g = sum(G.get(n, {}).values())
        return sum(C.get(n, {}).values()) / g if g > 0 else math.inf

    cand = {n for n in G if n not in pinned}
    removed = 0
    while True:
        best = None
        for n in cand:
            if len(G[n]) > maxdeg:
                continue
            tn = tau(n)
            if tn < tau_max and (best is None or (tn, n) < best):
                best = (tn, n)
        if best is None:
            break
        n = best[1]
        cand.discard(n)
        nb = G.pop(n)
        Gt = sum(nb.values())
        for i in nb:
            del G[i][n]
        names = sorted(nb)
        for x in range(len(names)):
            for y in range(x + 1, len(names)):
                i, j = names[x], names[y]
                g = nb[i] * nb[j] / Gt
                G[i][j] = G[i].get(j, 0.0) + g
                G[j][i] = G[j].get(i, 0.0) + g
        caps = C.pop(n, {})
        for k, c in caps.items():
            del C[k][n]
            for i in names:
                if i == k:
                    continue
                share = c * nb[i] / Gt
                C.setdefault(i, {})
                C.setdefault(k, {})
                C[i][k] = C[i].get(k, 0.0) + share
                C[k][i] = C[k].get(i, 0.0) + share
        removed += 1
    out = list(other)
    for a in sorted(G):
        for b in sorted(G[a]):
            if a < b and G[a][b] > 0:
                out.append("Rr%d %s %s %.6g" % (len(out), a, b, 1.0 / G[a][b]))
    for a in sorted(C):
        for b in sorted(C[a]):
            if a < b and C[a][b] > 0:
                out.append("Cr%d %s %s %.6gf" % (len(out), a, b, C[a][b] * 1e15))
    return out, removed


def reduce_text(lines, tau_max=TAU_MAX):
    """Whole netlist (logical lines, versatrack.io.spice) -> (lines, removed)."""
    removed = [0]

    def one(ports, body):
        new, n = reduce_subckt(ports, body, tau_max)
        removed[0] += n
        return new
    return spice.map_bodies(lines, one), removed[0]


if __name__ == "__main__":
    joined = spice.logical(spice.read(sys.argv[1]))
    if len(sys.argv) > 3:
        R_SHORT = float(sys.argv[3])
    res, n = reduce_text(joined, float(sys.argv[2]) * 1e-12 if len(sys.argv) > 2 else TAU_MAX)
    print("\n".join(res))
    print("* rcreduce: %d nodes eliminated" % n, file=sys.stderr)
