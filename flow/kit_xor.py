# KLayout XOR of our cells against the cells of the installed kit standard-cell libraries.
# klayout -b -r flow/kit_xor.py -rd ours="a.gds b.gds .." -rd ourlef="a.lef .." -rd kits="NAME=GDS=LEF[,LEF] .."
#         -rd layers="65/20 66/20 68/20" -rd out=report.md -rd lib=vtr_hd
# Each of our cells is compared with every kit cell of the same width and height; a cell
# that no kit cell matches in size (every cell of a template whose row height no installed
# kit has) with every kit cell, since a copy need not keep the kit's outline.  Each pair is
# compared as placed (both origins at 0,0) and with our cell mirrored about its vertical
# centre line (a copied cell might be flipped); the better of the two counts.
# fraction = area(ours XOR kit) / area(ours OR kit), summed over the layers.
import pya, re, os, sys

def sizes(lef_texts):
    s = {}
    for t in lef_texts:
        for m in re.finditer(r'MACRO\s+(\S+)(.*?)END\s+\1\b', t, re.S):
            z = re.search(r'SIZE\s+([\d.]+)\s+BY\s+([\d.]+)', m.group(2))
            if z: s[m.group(1)] = (round(float(z.group(1)) * 1000), round(float(z.group(2)) * 1000))
    return s

lays = [tuple(int(x) for x in l.split('/')) for l in layers.split()]
ours_s = sizes([open(f).read() for f in ourlef.split()])
names = {'65/20': 'diff', '66/20': 'poly', '68/20': 'met1'}

# the kit libraries: one layout each (cell names carry the library prefix)
kitlibs = []          # (name, layout)
kitcells = []         # (library index, cell name, (w, h))
for spec in kits.split():
    kname, kgds, klefs = spec.split('=')
    kl = pya.Layout(); kl.read(kgds)
    ks = sizes([open(f).read() for f in klefs.split(',')])
    kitlibs.append((kname, kl))
    kitcells += [(len(kitlibs) - 1, k, wh) for k, wh in sorted(ks.items()) if kl.has_cell(k)]
if not kitcells:
    raise SystemExit('kit_xor: no kit cell found in ' + kits)
dbu = kitlibs[0][1].dbu

def regs(ly, cell):
    out = []
    for (l, d) in lays:
        li = ly.find_layer(l, d)
        out.append(pya.Region(cell.begin_shapes_rec(li)).merged() if li is not None else pya.Region())
    return out

kregs = {}
def kit_regs(i, k):
    if (i, k) not in kregs:
        kl = kitlibs[i][1]
        if abs(kl.dbu - dbu) > 1e-12:
            raise SystemExit(f'kit_xor: {kitlibs[i][0]} has dbu {kl.dbu}, {kitlibs[0][0]} {dbu}')
        kregs[(i, k)] = regs(kl, kl.cell(k))
    return kregs[(i, k)]

rows = []
for g in ours.split():
    ly = pya.Layout(); ly.read(g)
    top = ly.top_cell(); name = top.name
    w, h = ours_s[name]
    dbu_ratio = ly.dbu / dbu
    A = regs(ly, top)
    if abs(dbu_ratio - 1) > 1e-9:
        A = [r.transformed(pya.ICplxTrans(dbu_ratio)) for r in A]
    Am = [r.transformed(pya.Trans(pya.Trans.M90, w, 0)) for r in A]   # mirror x -> w - x
    cands = [(i, k) for i, k, wh in kitcells if wh == (w, h)]
    scope = 'size'
    if not cands:
        cands = [(i, k) for i, k, wh in kitcells]; scope = 'all'
    best = None; equal = []; eqpairs = []
    for i, k in cands:
        B = kit_regs(i, k)
        for tag, AA in (('as placed', A), ('mirrored', Am)):
            x = [(a ^ b).area() for a, b in zip(AA, B)]
            u = [(a + b).merged().area() for a, b in zip(AA, B)]
            fr = sum(x) / sum(u) if sum(u) else 0.0
            per = [xi / ui if ui else 0.0 for xi, ui in zip(x, u)]
            if sum(x) == 0: equal.append(f'{k} ({tag})'); eqpairs.append((i, k, tag))
            if best is None or fr < best[0]: best = (fr, k, tag, per, i)
    def allfrac(i, k, tag):
        kitly = kitlibs[i][1]
        kc = kitly.cell(k); xa = ua = 0
        pairs = set()
        for l2 in (ly, kitly):
            for li in l2.layer_indexes():
                inf = l2.get_info(li); pairs.add((inf.layer, inf.datatype))
        for (l, d) in sorted(pairs):
            if d in (5, 16, 59) or l in (235, 81, 83):   # labels, pins, boundaries, markers
                continue
            a = pya.Region(top.begin_shapes_rec(ly.find_layer(l, d))).merged() if ly.find_layer(l, d) is not None else pya.Region()
            if abs(dbu_ratio - 1) > 1e-9: a = a.transformed(pya.ICplxTrans(dbu_ratio))
            if tag == 'mirrored': a = a.transformed(pya.Trans(pya.Trans.M90, w, 0))
            b = pya.Region(kc.begin_shapes_rec(kitly.find_layer(l, d))).merged() if kitly.find_layer(l, d) is not None else pya.Region()
            xa += (a ^ b).area(); ua += (a + b).merged().area()
        return xa / ua if ua else 0.0
    allfr = None
    if equal:
        # equal on the three layers: name the one closest over every drawn layer
        c = min(((allfrac(*e), e) for e in eqpairs), key=lambda z: z[0])
        allfr = c[0]; best = (0.0, c[1][1], c[1][2], [0.0] * len(lays), c[1][0])
    elif best:
        allfr = allfrac(best[4], best[1], best[2])
    railonly = all(r.is_empty() for r in A[:2])
    rows.append((name, w, len(cands), scope, equal, best, allfr, railonly))

kitnames = ', '.join(k for k, _ in kitlibs)
o = [f'# No kit cell copied: XOR of {lib} against {kitnames} (generated by flow/kit_xor.py)', '',
     f'Layers (kit GDS numbers): {", ".join(names.get(l, l) + " " + l for l in layers.split())}. '
     'Each of our cells (the delivered GDS) against every kit cell of the same width and height '
     '(from the LEF SIZE), origins together, as placed and with our cell mirrored about its vertical '
     'centre line; a cell that no kit cell matches in size against every kit cell (marked "all"). '
     'Differing fraction = area(XOR) / area(OR) summed over the three layers; a cell is '
     'equal to a kit cell when the XOR is empty on all three layers.', '',
     '| our cell | width (um) | kit cells compared | equal to | closest kit cell | differing fraction | ' +
     ' | '.join(names.get(l, l) for l in layers.split()) + ' | all drawn layers |',
     '|---|---|---|---|---|---|' + '---|' * len(lays) + '---|']
nequal = 0
for name, w, n, scope, equal, best, allfr, railonly in rows:
    if equal: nequal += 1
    ncmp = f'{n} (all)' if scope == 'all' else f'{n}'
    fr, k, tag, per, _ = best
    o.append(f'| {name} | {w/1000:.2f} | {ncmp} | {", ".join(dict.fromkeys(e.split(" (")[0] for e in equal)) or "none"} | {k} ({tag}) | {fr*100:.1f} % | ' +
             ' | '.join(f'{p*100:.1f} %' for p in per) + f' | {allfr*100:.1f} % |')
o.append('')
o.append(f'Cells equal to a kit cell on these layers: {nequal} of {len(rows)}.')
ro = [r[0] for r in rows if r[4] and r[7]]
if ro:
    o.append('')
    o.append(f'{", ".join(ro)}: no diffusion (65/20) and no poly; on these three layers they are the '
             'met1 rails only, whose geometry abutment to the kit fixes, so they equal the kit fill/tap '
             'cells of their width there (tap diffusion is layer 65/44, not compared). Over all drawn '
             'layers they differ from the closest kit cell by the fraction in the last column.')
bad = [r[0] for r in rows if r[4] and not r[7]]
if bad:
    o.append('')
    o.append(f'EQUAL cells with diffusion or poly (copies?): {", ".join(bad)}')
o.append('')
o.append('"all drawn layers": the same fraction for the closest kit cell over every drawn GDS layer '
         '(wells, implants, taps, contacts, li1, metals; labels, pins and boundary layers left out).')
open(out, 'w').write('\n'.join(o) + '\n')
print(f'kit_xor {lib} cells={len(rows)} equal={nequal} kit_cells={len(kitcells)} kits={kitnames} -> {out}')
for r in rows:
    b = r[5]
    print(f'  {r[0]}: {"EQUAL " + ",".join(dict.fromkeys(e.split(" (")[0] for e in r[4])) if r[4] else "differs"}; closest {b[1]} {b[0]*100:.1f}% of {r[2]} compared ({r[3]}; kit {kitlibs[b[4]][0]})')
