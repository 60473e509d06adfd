# Logic cells that carry their own well-tap column (a source's `tap NAME -keep latchup`
# kept by the template, e.g. hv saffscan_x1): such a cell can stand in for one of the
# row's aligned tap cells (flow/pnr.tcl).  Read from the cell GDS, i.e. from what is
# streamed: the tap diffusion (65/44) of the cell against that of the tap cell.
# klayout -b -r flow/tap_columns.py -rd gds="a.gds b.gds" -rd tap=vtr_hv__tap -rd site=0.48
# prints one line per such cell: "CELL OFFSET_UM" with OFFSET the x of the cell origin
# relative to the origin of the tap cell it replaces, a whole number of sites chosen so
# that the two tap columns' centres are as close as the site grid allows.
import pya
TAPDIFF = (65, 44)
ly = pya.Layout()
for g in gds.split():
    ly.read(g)
li = ly.find_layer(*TAPDIFF)
s = float(site)
def centres(name):   # x centres (um) of the full tap columns of a cell (a p-tap and an n-tap)
    c = ly.cell(name)
    if c is None or li is None:
        return []
    r = pya.Region(c.begin_shapes_rec(li)).merged()
    xs = {}
    for p in r.each():
        b = p.bbox()
        xs.setdefault((b.left, b.right), []).append(b)
    # a column has tap diffusion at both rails (two shapes with the same x extent)
    return sorted((k[0] + k[1]) / 2 * ly.dbu for k, v in xs.items() if len(v) >= 2)
t = centres(tap)
if len(t) != 1:
    raise SystemExit(f"tap_columns: the tap cell {tap} has {len(t)} tap columns, expected 1")
for ci in ly.each_cell():
    n = ci.name
    if n == tap or ci.parent_cells() or not n.startswith(tap.rsplit('__', 1)[0] + '__'):
        continue
    cs = centres(n)
    if not cs:
        continue
    if len(cs) > 1:
        raise SystemExit(f"tap_columns: {n} has {len(cs)} tap columns; one replaced tap per cell is supported")
    off = round((t[0] - cs[0]) / s) * s
    print(f"{n} {off:.3f}")
