#!/usr/bin/env python3
"""Check that every pin rectangle of a library LEF lies on that pin's own layout
shape, judged from the cell GDS (not from the LEF): the GDS geometry of li1,
met1, nwell, pwell (pin layer 122/16), tap, with the vias mcon (li1-met1) and
licon over tap (tap-li1) and the tap's well overlap, is split into connected
nets; a net is named by the GDS text labels on it.  A LEF pin rectangle on
layer L passes if the union of layer-L shapes of the nets labelled with that
pin's name (and with no other pin's name) covers it completely.
usage: python3 -m versatrack.checks.lef_pincheck LIB.lef GDSDIR (the .mag files are taken from GDSDIR/../mag)  -> one line per cell, exit 1 on any failure
       --areas: also print each signal pin's area per layer (router access)"""
from versatrack import REPO  # noqa: E402
import os
import sys

from versatrack.io import gds as gdsio  # noqa: E402
from versatrack.io import lef  # noqa: E402
from versatrack.io.nets import Nets  # noqa: E402

LAYERS = {"li1": (67, 20), "met1": (68, 20), "nwell": (64, 20), "pwell": (122, 16), "tap": (65, 44),
          "mcon": (67, 44), "licon": (66, 44)}
LABELS = {(67, 5): "li1", (67, 16): "li1", (68, 5): "met1", (68, 16): "met1",
          (64, 5): "nwell", (64, 16): "nwell", (64, 59): "pwell", (122, 16): "pwell"}
VIAS = [("mcon", "li1", "met1"), ("licon", "li1", "tap")]



def internal_labels(cell):
    """Net names a cell source declares with 'label NET ...' (cells/<name>.tcl)."""
    name = cell.split("__", 1)[-1]
    src = os.path.join(REPO, "cells", name + ".tcl")
    out = set()
    if os.path.exists(src):
        for line in open(src):
            f = line.split("#", 1)[0].split()
            if f and f[0] == "label":
                out.update(f[1:])
    return out


def poly_rects(xy):
    pts = xy[:-1] if xy[0] == xy[-1] else xy
    if len(pts) == 4 and len({p[0] for p in pts}) == 2 and len({p[1] for p in pts}) == 2:
        xs, ys = sorted({p[0] for p in pts}), sorted({p[1] for p in pts})
        return [(xs[0], ys[0], xs[1], ys[1])]
    edges = [(pts[i], pts[(i + 1) % len(pts)]) for i in range(len(pts))]
    hz = [(min(a[0], b[0]), max(a[0], b[0]), a[1]) for a, b in edges if a[1] == b[1]]
    xs = sorted({p[0] for p in pts})
    out = []
    for x0, x1 in zip(xs, xs[1:]):
        xm = (x0 + x1) / 2
        ys = sorted(y for a, b, y in hz if a < xm < b)
        for y0, y1 in zip(ys[0::2], ys[1::2]):
            out.append((x0, y0, x1, y1))
    return out


def touch(a, b):
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return ox >= 0 and oy >= 0 and (ox > 0 or oy > 0)


def overlap(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def mag_rects(mag, layer, scale):
    """Rectangles of one Magic layer from a .mag file (internal units * scale)."""
    out, cur = [], None
    for line in open(mag):
        if line.startswith("<<"):
            cur = line.strip("<> \n")
        elif cur == layer and line.startswith("rect "):
            v = [int(x) for x in line.split()[1:5]]
            out.append(tuple(int(round(x * scale)) for x in v))
    return out


def nets(gds, mag=None):
    g = gdsio.read(gds)
    u = g["unit_um"]
    rects = []  # (layer, rect)
    inv = {v: k for k, v in LAYERS.items()}
    for l, d, xy in g["shapes"]:
        if (l, d) in inv:
            for r in poly_rects(xy):
                rects.append((inv[(l, d)], r))
    if mag and os.path.exists(mag) and not any(l == "pwell" for l, r in rects):
        # pwell is a Magic marker: only a labelled pwell reaches the GDS (122/16);
        # take it from the .mag (magscale 1 2: 5 nm per internal unit)
        rects += [("pwell", r) for r in mag_rects(mag, "pwell", 0.005 / u)]
    nets = Nets(range(len(rects)))
    find, union = nets.find, nets.union
    conductors = [i for i, (l, r) in enumerate(rects) if l not in ("mcon", "licon")]
    for k, i in enumerate(conductors):
        for j in conductors[k + 1:]:
            li, lj = rects[i][0], rects[j][0]
            if li == lj and touch(rects[i][1], rects[j][1]):
                union(i, j)
            elif {li, lj} in ({"tap", "nwell"}, {"tap", "pwell"}) and overlap(rects[i][1], rects[j][1]):
                union(i, j)
    for v, a, b in VIAS:
        for i, (l, r) in enumerate(rects):
            if l != v:
                continue
            hits = [j for j, (lj, rj) in enumerate(rects) if lj in (a, b) and overlap(r, rj)]
            if {rects[j][0] for j in hits} == {a, b}:
                for j in hits:
                    union(i, j)
    names = {}
    for l, d, x, y, s in g["texts"]:
        lay = LABELS.get((l, d))
        if not lay:
            continue
        for i, (li, r) in enumerate(rects):
            if li == lay and r[0] <= x <= r[2] and r[1] <= y <= r[3]:
                names.setdefault(find(i), set()).add(s)
    by_layer = {}
    for i, (l, r) in enumerate(rects):
        nm = names.get(find(i), set())
        by_layer.setdefault(l, []).append((r, nm))
    return u, by_layer


def covered(rect, shapes):
    """rect fully inside the union of shapes (integer coordinates)."""
    xs = sorted({rect[0], rect[2]} | {v for s in shapes for v in (s[0], s[2]) if rect[0] < v < rect[2]})
    ys = sorted({rect[1], rect[3]} | {v for s in shapes for v in (s[1], s[3]) if rect[1] < v < rect[3]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(s[0] <= cx <= s[2] and s[1] <= cy <= s[3] for s in shapes):
                return False
    return True


def main():
    lefpath, gdsdir = sys.argv[1], sys.argv[2]
    areas = "--areas" in sys.argv
    bad = 0
    for cell, m in lef.read(lefpath).macros.items():
        pins = {p: pin.rects for p, pin in m.pins.items()}
        gds = os.path.join(gdsdir, cell + ".gds")
        if not os.path.exists(gds):
            print("FAIL %s: no GDS %s" % (cell, gds))
            bad += 1
            continue
        mag = os.path.join(os.path.dirname(os.path.abspath(gdsdir)), "mag", cell + ".mag")
        u, by = nets(gds, mag)
        errs, n = [], 0
        gds_pins = {s for shapes in by.values() for r, nm in shapes for s in nm}
        for p, rects in pins.items():
            if not rects:
                errs.append("%s has no rectangle" % p)
            area = {}
            for layer, r in rects:
                n += 1
                ri = tuple(int(round(v / u)) for v in r)
                own = [s for s, nm in by.get(layer, []) if p in nm and len(nm) == 1]
                if not covered(ri, own):
                    errs.append("%s %s RECT %s not on its own %s shape" % (p, layer, " ".join("%.3f" % v for v in r), layer))
                area[layer] = area.get(layer, 0) + (r[2] - r[0]) * (r[3] - r[1])
            if areas and p not in ("VPWR", "VGND", "VPB", "VNB"):
                big = max(((r[2] - r[0]) * (r[3] - r[1]), layer) for layer, r in rects)
                print("  area %s.%s %s (largest rectangle %.4f um^2 on %s)" % (
                    cell, p, " ".join("%s=%.4f" % kv for kv in sorted(area.items())), big[0], big[1]))
        # internal nets named in the layout by the source's 'label' command
        # (texts, not ports: no LEF pin for them)
        missing = gds_pins - set(pins) - internal_labels(cell)
        if missing:
            errs.append("GDS labels without LEF pin: %s" % " ".join(sorted(missing)))
        if errs:
            bad += 1
            print("FAIL %s: %s" % (cell, "; ".join(errs)))
        else:
            print("ok   %s: %d pin rectangles on their own shapes" % (cell, n))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
