# Cut obstructions for the router: every mcon / via / via2 the cell GDS already has is
# added to the cell's LEF as OBS on that cut layer, so that the detailed router keeps its
# own vias at the cut spacing (mcon.2 0.19 um) from them.  Magic's LEF (lef write -hide)
# has pins and OBS on routing layers only; a router via dropped on the li1 part of a pin
# next to the pin's own mcon was 0.075 um from it (hv block, xor2_x1 X; both DRC decks).
# klayout -b -r flow/lef_cuts.py -rd lefs="a.lef b.lef" -rd gds="a.gds b.gds"   (LEFs rewritten in place)
import pya, re, sys
CUTS = [((67, 44), 'mcon'), ((68, 44), 'via'), ((69, 44), 'via2')]
cells = pya.Layout()
for g in gds.split():
    cells.read(g)
def cut_lines(name):
    ci = cells.cell(name)
    if ci is None:
        return None
    out = []
    for (ln, dt), lname in CUTS:
        li = cells.find_layer(ln, dt)
        if li is None:
            continue
        r = pya.Region(ci.begin_shapes_rec(li)); r.merge()
        boxes = sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in r.each()))
        if boxes:
            out.append(f'      LAYER {lname} ;')
            d = cells.dbu
            out += [f'        RECT {a*d:.3f} {b*d:.3f} {c*d:.3f} {e*d:.3f} ;' for a, b, c, e in boxes]
    return out
total = 0; macros = 0; nogds = []
for lef in lefs.split():
    lines = open(lef).read().split('\n')
    res = []; macro = None; in_obs = False; added = False; cur = []
    for ln in lines:
        m = re.match(r'^MACRO\s+(\S+)', ln)
        if m:
            macro = m.group(1); added = False; in_obs = False
            cur = cut_lines(macro)
            if cur is None:          # a library LEF macro not in this block's cell list
                cur = []; nogds.append(macro)
        s = ln.strip()
        if macro and s == 'OBS':
            in_obs = True
        elif macro and in_obs and s == 'END':
            res += cur; added = True; in_obs = False
        elif macro and s == f'END {macro}':
            if not added and cur:
                res += ['  OBS'] + cur + ['  END']
            total += sum(1 for c in cur if 'RECT' in c); macros += 1
            macro = None
        res.append(ln)
    open(lef, 'w').write('\n'.join(res))
print(f'lef_cuts OK macros={macros} cut_obs={total}' + (f' (no GDS, unchanged: {" ".join(nogds)})' if nogds else ''))
