# Abutment test arrangements as a user's flow streams them: plain instances of the delivered
# cell GDS, placed by the LEF's SIZE, written by KLayout (no layer is added or reconciled in
# the parent, as Magic's hierarchical writer would do).
#
# klayout -b -r signoff/plainarr.py -rd lef="LIB.lef [KIT.lef]" -rd gds="CELL.gds ... [KIT.gds]" \
#   -rd cells="vtr_T__a vtr_T__b ..." -rd tap=vtr_T__tap -rd height=2.72 -rd pitch=28 \
#   -rd out=DIR [-rd kit="kit cells"] [-rd mode=all|tb|arr] [-rd left="cells"]
#
# Writes DIR/<name>.gds, top cell <name>:
#  tb_<X>   [tap][X][tap] in one row;
#  arr_<L>  for each left cell L (all of cells + kit, or those in 'left'): units L|B for every
#           right cell B (own cells and kit cells; a kit L gets own right cells only) in the four
#           orientation pairs N|N, FN|N, N|FN, FN|FN, units abutted in a chain (so B|L meets
#           too), a tap wherever the free run would pass 'pitch' um (the block's row length
#           between taps).  Three rows: row 0 as is, row 1 mirrored across the shared VPWR
#           rail, row 2 as is across the shared VGND rail with the units in reverse order, so
#           that vertical neighbours across that rail are other cells.
#           A cell wider than 'pitch' sits alone between taps (it cannot abut in a block).
# Prints "plainarr OK ..." or "plainarr FAIL: ..." (exit 1).
import pya, re, os, sys


def fail(msg):
    print("plainarr FAIL: " + msg)
    sys.exit(1)


def arg(name, default=None):
    v = globals().get(name, default)
    if v is None:
        fail("-rd %s not given" % name)
    return v


lefs, gdss, cells = arg("lef").split(), arg("gds").split(), arg("cells").split()
tap, out = arg("tap"), arg("out")
H, pitch = float(arg("height")), float(arg("pitch"))
kit = arg("kit", "").split()
mode = arg("mode", "all")
left = arg("left", "").split()
if not cells:
    fail("no cells")

# abutment sizes from the LEFs, as a placer reads them
size = {}
for f in lefs:
    if not os.path.isfile(f):
        fail("no LEF %s" % f)
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1", open(f).read(), re.S | re.M):
        s = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", m.group(2), re.M)
        o = re.search(r"^\s*ORIGIN ([-\d.]+) ([-\d.]+) ;", m.group(2), re.M)
        if s:
            if o and (float(o.group(1)) != 0 or float(o.group(2)) != 0):
                fail("%s: ORIGIN %s %s (only 0 0 is placed here)" % (m.group(1), o.group(1), o.group(2)))
            size[m.group(1)] = (float(s.group(1)), float(s.group(2)))

ly = pya.Layout()
ly.dbu = 0.001
for g in gdss:
    if not os.path.isfile(g):
        fail("no GDS %s" % g)
    ly.read(g)
for c in [tap] + cells + kit:
    if ly.cell(c) is None:
        fail("cell %s is in no GDS given" % c)
    if c not in size:
        fail("cell %s is in no LEF given" % c)
    if abs(size[c][1] - H) > 1e-6:
        fail("%s is %.3f um high, not %.3f" % (c, size[c][1], H))


def um(v):
    return int(round(v * 1000))


def place(top, c, x, base, flip_row, flip_x):
    """c with its abutment box at x (um) in the row whose bottom is base; returns the next x."""
    w = size[c][0]
    # mirror about the y axis (FN) and/or the x axis (flipped row: VPWR at the bottom)
    if flip_row and flip_x:
        t = pya.Trans(pya.Trans.R180, um(x + w), um(base + H))
    elif flip_row:
        t = pya.Trans(pya.Trans.M0, um(x), um(base + H))
    elif flip_x:
        t = pya.Trans(pya.Trans.M90, um(x + w), um(base))
    else:
        t = pya.Trans(um(x), um(base))
    top.insert(pya.CellInstArray(ly.cell(c).cell_index(), t))
    return x + w


made, ninst, split = [], 0, 0


def write(top):
    path = os.path.join(out, top.name + ".gds")
    opt = pya.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    opt.write_context_info = False
    ly.write(path, opt)
    if not os.path.getsize(path):
        fail("%s not written" % path)
    made.append(top.name)


os.makedirs(out, exist_ok=True)
if mode in ("all", "tb"):
    for c in cells:
        top = ly.create_cell("tb_" + c)
        x = place(top, tap, 0, 0, False, False)
        x = place(top, c, x, 0, False, False)
        place(top, tap, x, 0, False, False)
        ninst += 3
        write(top)

if mode in ("all", "arr"):
    allc = cells + [k for k in kit if k not in cells]
    for L in (left or allc):
        if L not in allc:
            fail("left cell %s is not in cells or kit" % L)
        rights = cells if L not in cells else allc
        units = [((L, fl), (B, fb)) for B in rights for fl, fb in ((0, 0), (1, 0), (0, 1), (1, 1))]
        top = ly.create_cell("arr_" + L)
        for row, (base, frow, seq) in enumerate(((0, False, units), (H, True, units), (2 * H, False, units[::-1]))):
            x = place(top, tap, 0, base, frow, False)
            run = 0.0
            for (a, fa), (b, fb) in seq:
                wa, wb = size[a][0], size[b][0]
                if wa + wb > pitch:
                    # never side by side in a block (a tap always falls between): keep
                    # the latch-up distance with a tap between them
                    for c, f in ((a, fa), (b, fb)):
                        if run > 0 and run + size[c][0] > pitch:
                            x = place(top, tap, x, base, frow, False); run = 0.0; ninst += 1
                        x = place(top, c, x, base, frow, f); run += size[c][0]; ninst += 1
                        x = place(top, tap, x, base, frow, False); run = 0.0; ninst += 1
                    if row == 0:
                        split += 1
                    continue
                if run > 0 and run + wa + wb > pitch:
                    x = place(top, tap, x, base, frow, False); run = 0.0; ninst += 1
                x = place(top, a, x, base, frow, fa)
                x = place(top, b, x, base, frow, fb)
                run += wa + wb; ninst += 2
            place(top, tap, x, base, frow, False); ninst += 1
        write(top)

print("plainarr OK %d arrangements (%d instances, %d pairs wider than %.2f um apart by a tap) in %s: %s"
      % (len(made), ninst, split, pitch, out, " ".join(made)))
