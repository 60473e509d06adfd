# Every cut of every cell (mcon, via, via2 in its GDS, read by KLayout) is an OBS rectangle
# on that cut layer in the library LEF, and the LEF has no cut the GDS lacks: a router reads
# the cell's cuts from the LEF alone.  (vgen/lef_lib.py writes them with its own GDS reader.)
# klayout -b -r vgen/lef_cutcheck.py -rd lef=LIB.lef -rd gds=DIR
# Prints one line per cell that differs, then "lef_cutcheck OK cells=N cuts=M" or
# "lef_cutcheck FAIL ..." (and exits 1).
import pya, re, os, sys

CUTS = {(67, 44): "mcon", (68, 44): "via", (69, 44): "via2"}
text = open(lef).read()
macros = re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M)
if not macros:
    print("lef_cutcheck FAIL: no MACRO in %s" % lef)
    sys.exit(1)
bad, ncut = [], 0
for name, body in macros:
    g = os.path.join(gds, name + ".gds")
    if not os.path.isfile(g):
        bad.append("%s: no GDS %s" % (name, g))
        continue
    ly = pya.Layout()
    ly.read(g)
    top = ly.cell(name)
    want = set()
    for (ln, dt), lname in CUTS.items():
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        for p in pya.Region(top.begin_shapes_rec(li)).each():
            b = p.bbox()
            want.add((lname, round(b.left * ly.dbu, 3), round(b.bottom * ly.dbu, 3), round(b.right * ly.dbu, 3), round(b.top * ly.dbu, 3)))
    have = set()
    obs = re.search(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", body, re.S | re.M)
    layer = None
    for line in (obs.group(1).splitlines() if obs else []):
        m = re.match(r"\s*LAYER (\S+) ;", line)
        if m:
            layer = m.group(1)
            continue
        m = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
        if m and layer in CUTS.values():
            have.add((layer,) + tuple(round(float(v), 3) for v in m.groups()))
    ncut += len(want)
    if want != have:
        miss, extra = sorted(want - have), sorted(have - want)
        bad.append("%s: %d cuts of the GDS not in the LEF%s, %d LEF cuts not in the GDS%s" % (
            name, len(miss), (" (first %s)" % " ".join(map(str, miss[0]))) if miss else "",
            len(extra), (" (first %s)" % " ".join(map(str, extra[0]))) if extra else ""))
for b in bad:
    print("  " + b)
if bad or ncut == 0:
    print("lef_cutcheck FAIL: %d of %d cells differ, %d cuts in the GDS" % (len(bad), len(macros), ncut))
    sys.exit(1)
print("lef_cutcheck OK cells=%d cuts=%d" % (len(macros), ncut))
