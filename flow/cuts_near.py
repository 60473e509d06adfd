# The router's mcons in a merged block GDS against our cells' own mcons: how many it dropped
# on our cells, and how near the nearest comes to a cell's cut (closer than 'space', the
# template's mcon spacing, or overlapping, fails).  With -rd plant=OUT.gds: instead writes a copy of the GDS with one
# more router via (a copy of one the router placed) whose mcon stands 0.075 um beside a
# cell's mcon, the fault the cut OBS of the library LEF prevents.
# klayout -b -r flow/cuts_near.py -rd gds=blk.gds -rd top=TOP -rd lib=vtr_T -rd space=UM [-rd plant=OUT.gds]
import pya, sys

MCON = (67, 44)
SPACE = float(space) if "space" in globals() and float(space) > 0 else None
if SPACE is None:
    print("cuts_near FAIL: no mcon spacing given (-rd space=UM)"); sys.exit(1)
ly = pya.Layout()
ly.read(gds)
t = ly.cell(top)
if t is None:
    print("cuts_near FAIL: no top cell %s in %s" % (top, gds)); sys.exit(1)
li = ly.find_layer(*MCON)
if li is None:
    print("cuts_near FAIL: no mcon layer in %s" % gds); sys.exit(1)
ours, router, boxes, vias = pya.Region(), pya.Region(), pya.Region(), []
for inst in t.each_inst():
    c = inst.cell
    r = pya.Region(c.begin_shapes_rec(li)).transformed(inst.cplx_trans)
    if c.name.startswith(lib + "__"):
        ours += r
        boxes.insert(inst.bbox())
    elif not r.is_empty():
        router += r
        vias.append(inst)
if ours.is_empty() or router.is_empty():
    print("cuts_near FAIL: nothing to check (%d cell mcons, %d router mcons)" % (ours.count(), router.count())); sys.exit(1)
d = ly.dbu
if "plant" in globals() and plant:
    # the first router via over a cell: a copy of it beside the nearest cell mcon of that cell
    for v in vias:
        vm = pya.Region(v.cell.begin_shapes_rec(li)).transformed(v.cplx_trans)
        near = (ours & pya.Region(boxes.interacting(vm).bbox())) if not boxes.interacting(vm).is_empty() else pya.Region()
        if near.is_empty():
            continue
        cb = next(iter(near.each())).bbox()
        vb = vm.bbox()
        dx = cb.right + int(round(0.075 / d)) - vb.left
        dy = cb.bottom - vb.bottom
        t.insert(pya.CellInstArray(v.cell.cell_index(), pya.Trans(dx, dy) * v.trans))
        ly.write(plant)
        print("cuts_near planted %s 0.075 um right of a cell mcon at (%.3f, %.3f)" % (v.cell.name, cb.left * d, cb.bottom * d))
        sys.exit(0)
    print("cuts_near FAIL: no router via over a cell to copy"); sys.exit(1)
on = router.interacting(boxes)
overlap = router & ours
close = router.separation_check(ours, int(round(SPACE / d)))
near = router.separation_check(ours, int(round(1.0 / d)))
nearest = min((ep.distance() * d for ep in near.each()), default=None)
msg = ("%d router mcons, %d of them on our cells (%d cells' mcons); nearest to a cell's mcon %s um (spacing %.3f)"
       % (router.count(), on.count(), ours.count(), "%.3f" % nearest if nearest is not None else "> 1", SPACE))
if not overlap.is_empty() or close.count() or on.is_empty():
    print("cuts_near FAIL: %s; %d overlapping, %d closer than %.2f um" % (msg, overlap.count(), close.count(), SPACE)); sys.exit(1)
print("cuts_near OK " + msg)
