#!/usr/bin/env python3
"""Where tests/damage.sh plants its damages inside one cell, and the planted copies of the
text views.  Geometry is read from the cell's .mag (Magic internal units, 5 nm); the seed
chooses among the places a damage can go, never which cells or damages are planted.

  space LEF MAG CELL SEED an li1 shape 0.165 um (li.3 0.17 um less one 5 nm step) beside the
                          li1 of a signal pin (its LEF rectangles), at least 0.17 um from every
                          other li1 shape of the layout, inside the
                          cell: prints "PIN X1 Y1 X2 Y2 GX1 GY1 GX2 GY2" (the shape, the gap
                          between it and the pin's li1; internal units) or "none REASON"
  contact MAG SEED        a poly node with exactly one polycont region that reaches a gate:
                          prints "X1 Y1 X2 Y2 NET" (the contact region; NET: the li1 label on
                          it or '-') or "none REASON"
  lefpin LEF MAG CELL SEED AXIS OUT
                          a copy of the library LEF with one rectangle of one signal pin of
                          CELL moved by 0.005 um along AXIS (x or y), in the direction that
                          takes it off its li1 shape: prints "PIN OLD -> NEW" or "none REASON"
  halve LIB CELL OUT      a copy of the Liberty with cell_rise and cell_fall of the cell's
                          first arc (first output pin with a combinational or rising_edge
                          timing group, its first such group) halved: prints "PIN RELATED" or
                          "none REASON"
Every copy starts with lines saying that it is a deliberate test fault, and which."""
import os
import re
import sys

from versatrack.io import liberty, libtext

SUPPLY = ("VPWR", "VGND", "VPB", "VNB")
# Magic types that carry li1 (locali and the contacts to and from it)
LI = {"locali", "viali", "ndiffc", "pdiffc", "polycont", "nsubdiffcont", "psubdiffcont",
      "mvndiffc", "mvpdiffc", "mvnsubdiffcont", "mvpsubdiffcont"}
# Magic types of the poly node (poly, its contact, the gates)
POLY = {"poly", "polycont", "nmos", "pmos", "pmoshvt", "pmoslvt", "nmoslvt", "mvnmos", "mvpmos",
        "nfet", "pfet", "pfethvt", "scnmos", "scpmoshvt"}
GATES = POLY - {"poly", "polycont"}
SPACE, STEP = 34, 1          # li.3 0.17 um in internal units; one internal unit is 5 nm
GAP = SPACE - STEP           # 0.165 um
CLEAR = SPACE                # at least the rule from every other li1 shape
W, H = 34, 68                # the planted shape 0.17 x 0.34 um (li.1 width, li.6 area)


def read_mag(path):
    rects, labels, bbox, cur = {}, [], None, None
    for line in open(path):
        f = line.split()
        if not f or f[0].startswith("#"):
            continue
        if line.startswith("<<"):
            cur = line.strip("<> \n")
        elif f[0] == "rect":
            rects.setdefault(cur, []).append(tuple(int(v) for v in f[1:5]))
        elif f[0] in ("rlabel", "flabel") and cur == "labels":
            # rlabel TYPE x1 y1 x2 y2 pos TEXT; flabel TYPE sticky? font x1 y1 x2 y2 ... TEXT
            nums = [v for v in f[2:] if re.fullmatch(r"-?\d+", v)]
            if f[0] == "rlabel":
                labels.append((f[1], tuple(int(v) for v in f[2:6]), f[-1]))
            else:
                i = [k for k, v in enumerate(f) if re.fullmatch(r"-?\d+", v)][0]
                labels.append((f[1], tuple(int(v) for v in f[i:i + 4]), f[-1]))
            del nums
        elif f[0] == "string" and len(f) >= 6 and f[1] == "FIXED_BBOX":
            bbox = tuple(int(v) for v in f[2:6])
    return rects, labels, bbox


def gaps(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return dx, dy


def touch(a, b):
    dx, dy = gaps(a, b)
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return dx == 0 and dy == 0 and (ox > 0 or oy > 0)


def components(rs):
    parent = list(range(len(rs)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i in range(len(rs)):
        for j in range(i + 1, len(rs)):
            if touch(rs[i][1], rs[j][1]):
                parent[find(i)] = find(j)
    comp = {}
    for i in range(len(rs)):
        comp.setdefault(find(i), []).append(i)
    return sorted(comp.values(), key=lambda c: min(rs[i][1] for i in c))


def inside(p, r):
    return r[0] <= p[0] <= r[2] and r[1] <= p[1] <= r[3]


def lef_pins(lefp, cell):
    """[(pin, (x1, y1, x2, y2) internal units, text start, text end)] of the li1 rectangles of
    CELL's signal pins in a LEF file, and the file's text."""
    text = open(lefp).read()
    m = re.search(r"^MACRO %s\n(.*?)^END %s\n" % (re.escape(cell), re.escape(cell)), text, re.S | re.M)
    if not m:
        return None, text
    out = []
    for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", m.group(1), re.S | re.M):
        pin = pm.group(1)
        if pin in SUPPLY:
            continue
        layer = None
        for lm in re.finditer(r"LAYER (\S+) ;|RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", pm.group(2)):
            if lm.group(1):
                layer = lm.group(1)
                continue
            if layer == "li1":
                r = tuple(int(round(float(v) * 200)) for v in lm.group(2, 3, 4, 5))
                base = m.start(1) + pm.start(2)
                out.append((pin, r, base + lm.start(2), base + lm.end(5)))
    return out, text


def space(lefp, mag, cell, seed):
    rects, labels, bbox = read_mag(mag)
    if bbox is None:
        return "none no FIXED_BBOX in %s" % mag
    li = [(t, r) for t in sorted(rects) if t in LI for r in rects[t]]
    comps = components(li)
    lp, _ = lef_pins(lefp, cell)
    if lp is None:
        return "none no MACRO %s in %s" % (cell, lefp)
    pins = sorted({(p, r) for p, r, a, b in lp})
    if not pins:
        return "none no signal pin on li1"
    cands, joined = [], []
    for name, lr in pins:
        c = ((lr[0] + lr[2]) // 2, (lr[1] + lr[3]) // 2)
        own = [cc for cc in comps if any(inside(c, li[i][1]) for i in cc)]
        if not own:
            continue
        own = set(own[0])
        for i in sorted(own):
            r = li[i][1]
            shapes = []
            for y in range(r[1] - H + 10, r[3] - 10 + 1, 10):
                shapes.append((r[2] + GAP, y, r[2] + GAP + W, y + H, r[2], max(y, r[1]), r[2] + GAP, min(y + H, r[3])))
                shapes.append((r[0] - GAP - W, y, r[0] - GAP, y + H, r[0] - GAP, max(y, r[1]), r[0], min(y + H, r[3])))
            for x in range(r[0] - H + 10, r[2] - 10 + 1, 10):
                shapes.append((x, r[3] + GAP, x + H, r[3] + GAP + W, max(x, r[0]), r[3], min(x + H, r[2]), r[3] + GAP))
                shapes.append((x, r[1] - GAP - W, x + H, r[1] - GAP, max(x, r[0]), r[1] - GAP, min(x + H, r[2]), r[1]))
            for s in shapes:
                box = s[:4]
                if not (bbox[0] <= box[0] and box[2] <= bbox[2] and bbox[1] <= box[1] and box[3] <= bbox[3]):
                    continue
                good, near = True, set()
                for k, (t, q) in enumerate(li):
                    dx, dy = gaps(box, q)
                    d = max(dx, dy)
                    if k in own:
                        if d < GAP:
                            good = False
                            break
                    elif d < CLEAR:
                        near.add(k)
                if not good:
                    continue
                if not near:
                    cands.append((name,) + s)
                    continue
                # in a dense cell: the shape joins ONE other li1 shape (it is that net's li1
                # reaching out to 0.165 um from the pin), clear of every other shape
                ncomp = [cc for cc in comps if near & set(cc)]
                if len(ncomp) == 1 and near <= set(ncomp[0]) and any(gaps(box, li[k][1]) == (0, 0) for k in near):
                    joined.append((name,) + s)
    cands = cands or joined
    if not cands:
        return "none no free place 0.165 um beside any signal pin's li1 (%s)" % " ".join(sorted({p[0] for p in pins}))
    cands = sorted(set(cands))
    pick = cands[seed % len(cands)]
    return " ".join(str(v) for v in pick)


def contact(mag, seed):
    rects, labels, bbox = read_mag(mag)
    rs = [(t, r) for t in sorted(rects) if t in POLY for r in rects[t]]
    cands = []
    for comp in components(rs):
        pc = [rs[i] for i in comp if rs[i][0] == "polycont"]
        gates = [rs[i] for i in comp if rs[i][0] in GATES]
        if not pc or not gates:
            continue
        regions = components(pc)
        if len(regions) != 1:
            continue
        box = (min(pc[i][1][0] for i in regions[0]), min(pc[i][1][1] for i in regions[0]),
               max(pc[i][1][2] for i in regions[0]), max(pc[i][1][3] for i in regions[0]))
        li = [(t, r) for t in sorted(rects) if t in LI for r in rects[t]]
        net = "-"
        for lc in components(li):
            if any(touch(li[i][1], box) or gaps(li[i][1], box) == (0, 0) for i in lc):
                for t, r, txt in labels:
                    if t == "locali" and any(gaps(li[i][1], r) == (0, 0) for i in lc):
                        net = txt
                        break
                break
        cands.append(box + (net,))
    if not cands:
        return "none no poly node with a single contact to a gate"
    cands.sort()
    return " ".join(str(v) for v in cands[seed % len(cands)])


def covered(rect, rs):
    """rect (integers) inside the union of rs, tested on the 1-unit grid of its edges' cells."""
    xs = sorted({rect[0], rect[2]} | {v for r in rs for v in (r[0], r[2]) if rect[0] < v < rect[2]})
    ys = sorted({rect[1], rect[3]} | {v for r in rs for v in (r[1], r[3]) if rect[1] < v < rect[3]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            c = ((x0 + x1) / 2, (y0 + y1) / 2)
            if not any(r[0] <= c[0] <= r[2] and r[1] <= c[1] <= r[3] for r in rs):
                return False
    return True


def lefpin(lefp, mag, cell, seed, axis, out):
    lp, text = lef_pins(lefp, cell)
    if lp is None:
        return "none no MACRO %s in %s" % (cell, lefp)
    rects, labels, bbox = read_mag(mag)
    li = [(t, r) for t in sorted(rects) if t in LI for r in rects[t]]
    comps = components(li)
    cands = []
    for pin, r, a, b in lp:
        c = ((r[0] + r[2]) / 2, (r[1] + r[3]) / 2)
        own = [cc for cc in comps if any(inside(c, li[i][1]) for i in cc)]
        if not own:
            continue
        shape = [li[i][1] for i in own[0]]
        for d in (1, -1):
            k = (0, 2) if axis == "x" else (1, 3)
            nr = list(r)
            nr[k[0]] += d
            nr[k[1]] += d
            if not covered(tuple(nr), shape):
                cands.append((pin, r, tuple(nr), a, b))
                break
    if not cands:
        return "none no li1 pin rectangle of %s that a 5 nm move in %s takes off its shape" % (cell, axis)
    pin, r, nr, a, b = cands[seed % len(cands)]
    new = " ".join("%.3f" % (v / 200.0) for v in nr)
    head = ("# deliberate test fault (tests/damage.sh damage 4%s): a copy of %s with pin %s of %s\n"
            "# moved by 0.005 um in %s, off its layout shape; not the library's LEF\n") % (
        axis, lefp, pin, cell, axis)
    open(out, "w").write(head + text[:a] + new + text[b:])
    return "%s %s -> %s" % (pin, " ".join("%.3f" % (v / 200.0) for v in r), new)


def halve(libp, cell, out):
    text = open(libp).read()
    lg = liberty.parse(text)
    cg = lg.find("cell", cell)
    if not cg:
        return "none no cell %s in %s" % (cell, libp)
    pin = None
    for p in cg[0].find("pin"):
        if p.attrs.get("direction") != "output":
            continue
        if [t for t in p.find("timing") if t.attrs.get("timing_type", "combinational") in ("combinational", "rising_edge")]:
            pin = p.args[0]
            break
    if pin is None:
        return "none no timing arc (no output pin with a combinational or rising_edge group)"
    a, b = libtext.pin_span(text, cell, pin)
    pos = a
    while True:
        ta, tb = libtext.span(text[:b], pos, r"timing \(\)\s*\{")
        tt = re.search(r"timing_type\s*:\s*(\w+)", text[ta:tb])
        if tt is None or tt.group(1) in ("combinational", "rising_edge"):
            break
        pos = tb
    rel = re.search(r'related_pin\s*:\s*"?(\w+)"?', text[ta:tb]).group(1)
    edits = []
    for tab in ("cell_rise", "cell_fall"):
        ga, gb = libtext.span(text[:tb], ta, r"%s \([^)]*\)\s*\{" % tab)
        v = re.compile(r"values \(([^;]*)\);", re.S).search(text, ga, gb)
        half = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda n: "%.9g" % (float(n.group(0)) / 2), v.group(1))
        edits.append((v.start(1), v.end(1), half))
    edits.sort()
    new = text
    for s, e, h in reversed(edits):
        new = new[:s] + h + new[e:]
    head = ("/* deliberate test fault (tests/damage.sh damage 5): a copy of %s with cell_rise and\n"
            "   cell_fall of %s pin %s (related pin %s, its first arc) halved; not the library's Liberty */\n") % (
        libp, cell, pin, rel)
    open(out, "w").write(head + new)
    return "%s %s" % (pin, rel)


def main(a):
    if a[0] == "space":
        print(space(a[1], a[2], a[3], int(a[4])))
    elif a[0] == "contact":
        print(contact(a[1], int(a[2])))
    elif a[0] == "lefpin":
        print(lefpin(a[1], a[2], a[3], int(a[4]), a[5], a[6]))
    elif a[0] == "halve":
        print(halve(a[1], a[2], a[3]))
    else:
        sys.exit("usage: see the module's text")


if __name__ == "__main__":
    main(sys.argv[1:])
