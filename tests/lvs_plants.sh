#!/bin/bash
# LVS alone at its tolerance, on every cell of template T: patched copies of the cell's
# schematic (each headed as a deliberate test fault) against the extracted netlist that
# `make signoff` wrote, through signoff/lvs.sh with the kit's netgen setup, whose MOSFET
# property tolerance is 1 % on W and on L (sky130A_setup.tcl), parallel devices merged with
# their W added:
#   w+1.1  the first device's W (and that of every device in parallel with it, so that the
#          merged W moves by the same share) x 1.011: must FAIL with a property error
#   w+0.9  the same x 1.009: must PASS;  w-1.1 x 0.989 must FAIL, w-0.9 x 0.991 must PASS
#   l+1.1, l+0.9, l-1.1, l-0.9: its L likewise
#   swap   two signal ports exchanged (their nets renamed into each other through the
#          subcircuit, so that the schematic's pin A is the layout's pin Y): must FAIL without
#          a property error (pin matching); a cell with one signal port exchanges it with VNB
#          (with VGND, tielo's is a symmetry netgen cannot see), one without any VPWR with VGND
#   rename a cell without devices (taps, fills; LVS compares their port names): VPWR renamed
#          must FAIL (the W, L and swap cases do not apply to it)
# The reports go to build/T/lvs_plants/<cell>/<case>/.  usage: tests/lvs_plants.sh T
set -u
T=${1:?usage: tests/lvs_plants.sh T}
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"
LIB=vtr_$T
P=0; F=0
ok() { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
CELLS=$(make -s --no-print-directory T=$T build-cells) && [ -n "$CELLS" ] || { bad "$T: no cell list (make T=$T build-cells)"; echo "$P passed, $F failed"; exit 1; }
W0=build/$T/lvs_plants; rm -rf "$W0"; mkdir -p "$W0"
for c in $CELLS; do
  SUB=${LIB}__$c; SCH=schematics/$T/$SUB.cdl
  [ -s build/$T/lvs/$SUB.spice ] || { bad "$SUB: no extracted netlist build/$T/lvs/$SUB.spice (make signoff)"; continue; }
  # the planted copies; the writer prints one line per case: CASE DEVICE-or-PORTS, or NONE
  cases=$(python3 - "$SCH" "$SUB" "$W0/$c" <<'PY'
import os, sys
from versatrack.io import spice
sch, sub, out = sys.argv[1:4]
lines = spice.logical(spice.read(sch))
ports, body = spice.subckt(sch, sub)
fets = [t for t in body if t[0][0] in "Xx" and "fet" in spice.device(t)[0][-1]]
def head(what):
    return ["* DELIBERATE TEST FAULT (tests/lvs_plants.sh): " + what, "* not the cell's schematic; LVS must judge it as the case expects"]
def write(case, what, text):
    os.makedirs(os.path.join(out, case), exist_ok=True)
    with open(os.path.join(out, case, sub + ".cdl"), "w") as f:
        f.write("\n".join(head(what) + text) + "\n")
if not fets:
    # no devices: LVS compares the port names; one renamed must fail
    new = []
    for l in lines:
        t = spice.tokens(l)
        h = spice.header(t) if t else None
        new.append(" ".join(x + "X" if (h and x == "VPWR") else x for x in t) if h and h[0] == sub else l)
    write("rename", "port VPWR renamed VPWRX", new)
    print("rename VPWR")
    sys.exit(0)
args0, par0 = spice.device(fets[0])
# its parallel group: same model, gate, body and the same pair of source/drain nets
def key(t):
    a, p = spice.device(t)
    return (a[4], a[1], a[3], frozenset((a[0], a[2])), p.get("l"))
group = {t[0] for t in fets if key(t) == key(fets[0])}
def scaled(prop, f):
    new = []
    for l in lines:
        t = spice.tokens(l)
        if t and t[0] in group:
            t = [(x.split("=")[0] + "=" + ("%.6g" % (float(x.split("=")[1]) * f)) if x.lower().startswith(prop + "=") else x)
                 for x in t]
            l = " ".join(t)
        new.append(l)
    return new
names = ",".join(sorted(group))
for prop in ("w", "l"):
    for tag, f in (("+1.1", 1.011), ("+0.9", 1.009), ("-1.1", 0.989), ("-0.9", 0.991)):
        write(prop + tag, "%s of %s x %g" % (prop.upper(), names, f), scaled(prop, f))
        print("%s%s %s" % (prop, tag, names))
sig = [p for p in ports if p not in ("VGND", "VNB", "VPB", "VPWR")]
# two signal ports; one signal port with the nfets' body VNB (with VGND it can be a symmetry:
# tielo's LO reaches VGND through one nfet, whose source and drain netgen permutes); no
# signal port (decap4) VPWR with VGND
a, b = (sig[0], sig[1]) if len(sig) > 1 else (sig[0], "VNB") if sig else ("VPWR", "VGND")
def swap(l):
    t = spice.tokens(l)
    if not t or t[0].startswith("*"):
        return l
    m = {a: b, b: a}
    return " ".join(m.get(x, x) for x in t)
inside, new = False, []
for l in lines:
    t = spice.tokens(l)
    h = spice.header(t) if t else None
    if h and h[0] == sub:
        inside = True
    new.append(swap(l) if inside and not spice.is_comment(l) else l)
    if t and spice.is_ends(t):
        inside = False
write("swap", "ports %s and %s exchanged (their nets renamed into each other)" % (a, b), new)
print("swap %s,%s" % (a, b))
PY
) || { bad "$SUB: could not write the planted copies"; continue; }
  while read -r k what; do
    r=$(SCHEMDIR=$W0/$c/$k LVS_OUTDIR=$W0/$c/$k signoff/lvs.sh $T $c 2>&1 | tail -1)
    case $k in
      ?[+-]1.1) [[ "$r" == *"FAIL: property errors"* ]] && ok "$SUB $k (${k:0:1} of $what changed by ${k:1}%): $r" || bad "$SUB $k (${k:0:1} of $what changed by ${k:1}%): want a property error, got: $r";;
      ?[+-]0.9) [[ "$r" == *" PASS "* ]] && ok "$SUB $k (${k:0:1} of $what changed by ${k:1}%, inside the 1 % tolerance): $r" || bad "$SUB $k (${k:0:1} of $what changed by ${k:1}%): want PASS, got: $r";;
      swap) if [[ "$r" == *"FAIL"* ]] && [[ "$r" != *"property errors"* ]]; then ok "$SUB swap (ports $what exchanged): $r"
            else bad "$SUB swap (ports $what exchanged): want a matching failure, got: $r"; fi;;
      rename) [[ "$r" == *"FAIL: no devices, ports differ"* ]] && ok "$SUB rename (no devices: port $what renamed in the schematic copy): $r" \
            || bad "$SUB rename (port $what renamed): want the port names to differ, got: $r";;
    esac
  done <<<"$cases"
done
echo "$P passed, $F failed"
[ $F = 0 ]
