# Abutment test arrangements as a user's flow streams them: plain instances of the delivered
# cell GDS, placed by the LEF's SIZE, written by KLayout (no layer is added or reconciled in
# the parent, as Magic's hierarchical writer would do).
#
# klayout -b -r signoff/plainarr.py -rd lef="LIB.lef [KIT.lef]" -rd gds="CELL.gds ... [KIT.gds]" \
#   -rd cells="vtr_T__a vtr_T__b ..." -rd tap=vtr_T__tap -rd height=2.72 -rd pitch=28 \
#   -rd out=DIR [-rd kit="kit cells"] [-rd mode=all|tb|arr|mix] [-rd left="cells"] \
#   [-rd apart="CELL NEIGHBOUR"] [-rd seed=N]
#
# Writes DIR/<name>.gds, top cell <name>:
#  tb_<X>   [tap][X][tap] in one row;
#  arr_<L>  for each own cell L (or those in 'left'): units L|B for every right cell B (the own
#           cells from L on in the list, and the kit cells) in the four orientation pairs N|N,
#           FN|N, N|FN, FN|FN: every pair of edges that can meet (B|L is the mirror image of one
#           of them); units abutted in a chain (B|L meets too), a tap wherever the free run
#           would pass 'pitch' um (the block's row length between taps).  Three rows, the same sequence in each: row 1 mirrored across the
#           VPWR rail it shares with row 0, row 2 across the VGND rail it shares with row 1
#           (vertical neighbours are mirror images, taps face taps, as in the block);
#  mix_<T>  own cells only, both orientations, each of six rows (flipped in turn) in its own
#           order (a shuffle with a printed seed): cells meet other cells across both rails.
#           A cell wider than 'pitch' sits alone between taps (it cannot abut in a block).
# apart="X N": X never stands between two N (hv: a 1-site fill between two taps, whose HVNTM
# would be narrower than hvntm.1; docs/hv.md): the first own cell is put after such an X.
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
apart = arg("apart", "").split()
seed = int(arg("seed", "1"))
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


def fix_apart(seq):
    """seq of (cell, flip_x): after an X between two N (apart="X N"), the first own cell"""
    if not apart:
        return seq
    x, n = apart
    out = []
    for i, (c, f) in enumerate(seq):
        out.append((c, f))
        if c == x and i > 0 and seq[i - 1][0] == n and i + 1 < len(seq) and seq[i + 1][0] == n:
            out.append((cells[0], False))
    return out


def row_cells(units):
    """units of (cell, flip_x) tuples -> the row's cells, taps where the free run would pass pitch"""
    global split
    seq = [(tap, False)]
    run = 0.0
    for u in units:
        w = sum(size[c][0] for c, f in u)
        if len(u) == 2 and w > pitch:
            # never side by side in a block (a tap always falls between): keep the
            # latch-up distance with a tap between them
            for c, f in u:
                if run > 0 and run + size[c][0] > pitch:
                    seq.append((tap, False)); run = 0.0
                seq += [(c, f), (tap, False)]; run = 0.0
            split += 1
            continue
        if run > 0 and run + w > pitch:
            seq.append((tap, False)); run = 0.0
        seq += list(u); run += w
        if w > pitch:
            seq.append((tap, False)); run = 0.0
    if seq[-1][0] != tap:
        seq.append((tap, False))
    return fix_apart(seq)


def put_rows(top, rows):
    global ninst
    for r, seq in enumerate(rows):
        x = 0.0
        for c, f in seq:
            x = place(top, c, x, r * H, r % 2 == 1, f); ninst += 1


os.makedirs(out, exist_ok=True)
if mode in ("all", "tb"):
    for c in cells:
        top = ly.create_cell("tb_" + c)
        put_rows(top, [fix_apart([(tap, False), (c, False), (tap, False)])])
        write(top)

if mode in ("all", "arr"):
    allc = cells + [k for k in kit if k not in cells]
    for L in (left or cells):
        if L not in cells:
            fail("left cell %s is not one of the cells" % L)
        # own cells from L on: a pair of own cells meets in arr_ of the first of them only (a
        # junction B|L is the mirror image of one of L|B's four orientation pairs)
        rights = cells[cells.index(L):] + [k for k in kit if k not in cells]
        units = [((L, fl), (B, fb)) for B in rights for fl, fb in ((0, 0), (1, 0), (0, 1), (1, 1))]
        seq = row_cells(units)
        top = ly.create_cell("arr_" + L)
        put_rows(top, [seq, seq, seq])
        write(top)

if mode in ("all", "mix"):
    import random
    rnd = random.Random(seed)
    one = [((c, f),) for c in cells for f in (False, True)]
    rows = []
    for r in range(6):
        u = one[:]
        rnd.shuffle(u)
        rows.append(row_cells(u))
    top = ly.create_cell("mix_" + cells[0].split("__")[0])
    put_rows(top, rows)
    write(top)

print("plainarr OK %d arrangements (%d instances, %d pairs wider than %.2f um apart by a tap, seed %d) in %s: %s"
      % (len(made), ninst, split, pitch, seed, out, " ".join(made)))
