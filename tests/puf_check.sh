#!/bin/bash
# Planted faults of the identity cells' offset-injection bench (versatrack/signoff/pufsim.py),
# each a patched copy whose first lines say it is a deliberate test fault, run at tt on the
# extracted netlist that `make signoff` wrote, for every cell of kind puf of template T:
#   a  the offset on the wrong side: the injected copy with the source moved to the other input
#      device's gate; the sequence at the bench's test offset must FAIL (Q follows the opposite sign)
#   b  the latch removed: the devices on Q and Q_N deleted; the sequence must FAIL
#   c  an evaluate phase one step (1 ps) shorter than the shortest that passes must FAIL (that
#      one found by the bench near the sign-off run's t_full)
#   d  a NAND S-R latch put back directly on the sense nodes (the inverters and the NOR latch
#      deleted, Q = !(sn & Q_N), Q_N = !(rn & Q) with the NOR gates' device sizes): the history
#      test must FAIL (the decision point moves with the stored bit beyond the limit, or leaves
#      the search range)
# The bench's test offset and t_full are read from the sign-off log (build/T/sim/<cell>_tt.log);
# a missing log or figure fails.  Beside the plants: the sense nodes' balance (a row when the
# systematic offset is past its limit) and the views' offset (templates/T.tcl `puf` char_mv)
# against the test offset of the tt and ss logs, with copies one unit past and at the limit.  usage: tests/puf_check.sh T
set -u
T=${1:?usage: tests/puf_check.sh T}
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"
P=0; F=0
ok() { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
CELLS=$(python3 -m versatrack.io.template $T --kind puf) || { bad "$T: no cell list"; echo "$P passed, $F failed"; exit 1; }
[ -n "$CELLS" ] || { bad "$T: no cell of kind puf (templates/$T.tcl)"; echo "$P passed, $F failed"; exit 1; }
LIB=vtr_$T
for c in $CELLS; do
  SUB=${LIB}__$c; NET=build/$T/pex/$SUB.spice; LOG=build/$T/sim/${c}_tt.log
  W=build/$T/puf_check/$c; rm -rf "$W"; mkdir -p "$W"
  if [ ! -s "$NET" ] || [ ! -s "$LOG" ]; then bad "$SUB: no extracted netlist $NET or sign-off log $LOG"; continue; fi
  grep -q "^PASS$" "$LOG" || { bad "$SUB: the sign-off bench did not pass ($LOG)"; continue; }
  AMP=$(sed -n 's/.*test offset \([0-9.]*\) mV.*/\1/p' "$LOG")
  TF=$(sed -n 's/^evaluate phase needed for full rail (the largest of [0-9]*): \([0-9]*\) ps.*/\1/p' "$LOG")
  [ -n "$AMP" ] && [ -n "$TF" ] || { bad "$SUB: no test offset or t_full in $LOG"; continue; }
  HALF=$(python3 -m versatrack.io.template $T --puf eval_half_ps)
  bench() {  # bench NAME ARGS...: funcsim at tt; prints the verdict line of its log
    python3 -m versatrack.signoff.funcsim --template $T --cell $c --corner tt --out $W/$1/out.log "${@:2}" >$W/$1.out 2>&1
    tail -1 $W/$1/out.log 2>/dev/null
  }
  python3 -m versatrack.signoff.pufsim inject $NET $SUB $W/inj.spice >$W/inj.which || { bad "$SUB: injection failed: $(cat $W/inj.which)"; continue; }
  # the plants
  python3 - "$NET" "$SUB" "$W" <<'PY' || { bad "$SUB: could not write the planted copies"; continue; }
import re, sys
from versatrack.io import spice
from versatrack.io.nets import Nets
net, sub, w = sys.argv[1:4]
head = lambda what: ["* DELIBERATE TEST FAULT (tests/puf_check.sh): " + what,
                     "* not a netlist of the library; the bench must fail on it"]
# a: the injected copy with the offset moved to the other input device's gate
inj = open(w + "/inj.spice").read().splitlines()
dev, other = open(w + "/inj.which").read().split()
e = [l for l in inj if l.startswith("Einj ")]
assert len(e) == 1
gate = e[0].split()[2]
out = []
for l in inj:
    t = l.split()
    if t and t[0] == dev:
        t[2] = gate
    elif t and t[0] == other:
        t[2] = "inj_g"
    out.append(" ".join(t) if t and t[0] in (dev, other) else l)
open(w + "/wrongside.spice", "w").write("\n".join(head("the offset source on the rn side's input device's gate") + out) + "\n")
# the extracted subcircuit's nets (joined through its resistors)
lines = spice.subckt_lines(net, sub)
ports, body = spice.subckt(net, sub)
nets = Nets()
for tok in body:
    if tok[0][0] in "Rr":
        nets.union(tok[1], tok[2])
base = {}
for tok in body:
    for n in tok[1:]:
        if "=" not in n:
            base.setdefault(nets.find(n), set()).add(n.split(".")[0])
def on(node, *names):
    return bool(base.get(nets.find(node), set()) & set(names))
def fet(l):
    t = spice.tokens(l)
    return t if t and t[0][0] in "Xx" and len(t) > 5 and "fet" in t[5] else None
def terms(t):
    return t[1], t[2], t[3]
# the inverters: gate on sn or rn, no terminal on sn, rn or the nodes below them; their
# outputs (s, r) are the nets they drive
sense = lambda x: on(x, "sn", "rn")
xy = set()
for t in (fet(l) for l in lines):
    if t and "nfet" in t[5] and sense(t[2]):
        for x in (t[1], t[3]):
            if not sense(x):
                xy.add(nets.find(x))
inv, sr = set(), set()
for l in lines:
    t = fet(l)
    if t and sense(t[2]) and not any(sense(x) or nets.find(x) in xy for x in (t[1], t[3])):
        inv.add(t[0])
        for x in (t[1], t[3]):
            if not on(x, "VPWR", "VGND"):
                sr.add(nets.find(x))
# the latch: every device with a terminal or its gate on Q or Q_N, or its gate on s or r
def latch(t):
    return any(on(x, "Q", "Q_N") for x in terms(t)) or nets.find(t[2]) in sr
def strip(drop):
    """the subcircuit without the devices DROP, and without the resistors and capacitors of the
    nets that no device, port or kept element still reaches (they would float)"""
    kept = [l for l in lines if not (fet(l) and fet(l)[0] in drop)]
    live = {nets.find(p) for p in ports}
    for l in kept:
        t = fet(l)
        if t:
            live |= {nets.find(x) for x in t[1:5]}
    return [l for l in kept if not (spice.tokens(l) and spice.tokens(l)[0][0] in "RrCc"
                                    and not all(nets.find(x) in live for x in spice.tokens(l)[1:3]))]
gone = [fet(l) for l in lines if fet(l) and latch(fet(l))]
# b: the latch removed
open(w + "/nolatch.spice", "w").write("\n".join(head("the latch's devices (%d) removed" % len(gone)) + strip({t[0] for t in gone})) + "\n")
# d: the inverters and the latch removed; a NAND S-R latch on sn/rn with the removed NOR devices'
# models and sizes
def size(kind):
    for t in gone:
        if kind in t[5]:
            return t[5], [p for p in t[6:] if p.split("=")[0] in ("w", "l")]
    raise SystemExit("no %s in the latch" % kind)
(nm, np_), (pm, pp) = size("nfet"), size("pfet")
nand = ["XPL1 Q sn VPWR VPB %s %s" % (pm, " ".join(pp)), "XPL2 Q Q_N VPWR VPB %s %s" % (pm, " ".join(pp)),
        "XNL1 Q sn pl1 VNB %s %s" % (nm, " ".join(np_)), "XNL2 pl1 Q_N VGND VNB %s %s" % (nm, " ".join(np_)),
        "XPL3 Q_N rn VPWR VPB %s %s" % (pm, " ".join(pp)), "XPL4 Q_N Q VPWR VPB %s %s" % (pm, " ".join(pp)),
        "XNL3 Q_N rn pl2 VNB %s %s" % (nm, " ".join(np_)), "XNL4 pl2 Q VGND VNB %s %s" % (nm, " ".join(np_))]
keep2 = strip({t[0] for t in gone} | inv)
end = max(i for i, l in enumerate(keep2) if spice.is_ends(l.split()))
keep2 = keep2[:end] + nand + keep2[end:]
open(w + "/nandlatch.spice", "w").write("\n".join(head("a NAND S-R latch directly on sn/rn (%d inverter devices and the NOR latch removed)" % len(inv)) + keep2) + "\n")
PY
  # a
  r=$(bench a --netlist $NET --injected $W/wrongside.spice --eval-ps $HALF --offset-mv $AMP)
  [ "$r" = FAIL ] && grep -q "MISMATCH" $W/a/out.log && ok "$SUB plant a (offset on the wrong side, $AMP mV): the bench fails ($(grep -c MISMATCH $W/a/out.log) evaluations follow the opposite sign)" \
    || bad "$SUB plant a (offset on the wrong side): the bench gave '${r:-nothing}' ($W/a/out.log)"
  # b
  r=$(bench b --netlist $W/nolatch.spice --eval-ps $HALF --offset-mv $AMP)
  [ "$r" = FAIL ] && ok "$SUB plant b (latch removed): the bench fails ($(grep -m1 -E "MISMATCH|ERROR" $W/b/out.log | cut -c1-120))" \
    || bad "$SUB plant b (latch removed): the bench gave '${r:-nothing}' ($W/b/out.log)"
  # c: the shortest evaluate phase that passes, to 1 ps, and 1 ps less fails.  The runs differ in
  # their clock's breakpoints, which moves the crossings by fractions of a ps: the bracket is
  # found with the bench itself, from the t_full of the sign-off run (TF - 2 must fail, TF + 1
  # must pass), then halved
  lo=$((TF - 2)); hi=$((TF + 1))
  rl=$(bench c_$lo --netlist $NET --eval-ps $lo --offset-mv $AMP); rh=$(bench c_$hi --netlist $NET --eval-ps $hi --offset-mv $AMP)
  if [ "$rl" = FAIL ] && [ "$rh" = PASS ]; then
    while [ $((hi - lo)) -gt 1 ]; do
      m=$(( (lo + hi) / 2 )); r=$(bench c_$m --netlist $NET --eval-ps $m --offset-mv $AMP)
      case "$r" in PASS) hi=$m;; FAIL) lo=$m;; *) break;; esac
    done
    if [ $((hi - lo)) = 1 ]; then
      ok "$SUB plant c (evaluate phase $lo ps, 1 ps short of the shortest that passes): the bench fails"
      ok "$SUB evaluate phase $hi ps (the shortest that passes; the sign-off run's t_full $TF ps): the bench passes"
    else bad "$SUB plant c: the bisection of the evaluate phase stopped at [$lo, $hi] ps"; fi
  else bad "$SUB plant c: evaluate phase $lo ps gave '${rl:-nothing}' (must fail), $hi ps gave '${rh:-nothing}' (must pass) (t_full $TF ps, $W/c_*)"; fi
  # d
  r=$(bench d --netlist $W/nandlatch.spice)
  why=$(grep -m1 -E "history shift|undecided|no decision change" $W/d/out.log | cut -c1-200)
  if [ "$r" = FAIL ] && [[ "$why" == *"-> FAIL"* || "$why" == *"no decision change"* ]]; then ok "$SUB plant d (NAND latch on the sense nodes): the history test fails: $why"
  else bad "$SUB plant d (NAND latch on the sense nodes): the bench gave '${r:-nothing}' ${why:-} ($W/d/out.log)"; fi
  # the sense nodes' balance: the extracted cell's systematic offset (the mean decision point
  # of the sign-off bench at tt) against the stated share of the offset sigma; the loads of sn
  # and rn (their capacitance in the parasitic netlist) stated beside it
  sys=$(sed -n 's/^decision point: preset Q=0 \([-+0-9.]*\) mV, preset Q=1 \([-+0-9.]*\) mV.*/\1 \2/p' "$LOG")
  caps=$(python3 - "$NET" "$SUB" <<'PY'
import re, sys
from versatrack.io import spice
ports, body = spice.subckt(sys.argv[1], sys.argv[2])
tot = {"sn": 0.0, "rn": 0.0}
unit = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "": 1.0}
for t in body:
    if t[0][0] in "Cc":
        m = re.match(r"^([0-9.eE+-]+)([afp]?)$", t[3])
        if not m:
            raise SystemExit("unparsed capacitor %s" % " ".join(t))
        c = float(m.group(1)) * unit[m.group(2)]
        for n in t[1:3]:
            if n.split(".")[0] in tot:
                tot[n.split(".")[0]] += c
print("%.3f %.3f" % (tot["sn"] * 1e15, tot["rn"] * 1e15))
PY
)
  if [ -z "$sys" ] || [ -z "$caps" ]; then bad "$SUB: no decision points in $LOG or no sense-node capacitance in $NET"
  else
    set -- $sys; set -- $(python3 -c "print('%.1f' % ((float('$1') + float('$2')) / 2))") $caps
    SIG=$(python3 -m versatrack.io.template $T --puf sigma_mv); BF=$(python3 -m versatrack.io.template $T --puf bias_frac)
    lim=$(python3 -c "print('%.1f' % ($SIG * $BF))")
    what="sn $2 fF, rn $3 fF in the parasitic netlist (difference $(python3 -c "print('%+.3f' % ($3 - $2))") fF)"
    if python3 -c "import sys; sys.exit(0 if abs($1) <= $lim else 1)"; then ok "$SUB: systematic offset $1 mV within $lim mV ($BF x sigma $SIG mV); $what"
    else echo "UNMET  $SUB tt: sense nodes balanced (mirror-symmetric loads) | systematic offset of the extracted cell within $BF x the offset sigma ($lim mV) | $1 mV; $what"; fi
  fi
  # the Liberty's offset (templates/T.tcl `puf` char_mv) is at least the bench's test offset at
  # every corner of the sign-off, so that the views are characterized where the cell is proven
  # to follow the sign; the comparison is also run on copies of the tt log with the test offset
  # one unit of its last digit above char_mv (must fail) and equal to it (must pass)
  CM=$(python3 -m versatrack.io.template $T --puf char_mv)
  covers() {  # covers LOG: the verdict of char_mv against the test offset in LOG
    local a; a=$(sed -n 's/.*test offset \([0-9.]*\) mV.*/\1/p' "$1")
    [ -n "$a" ] || { echo "no test offset in $1"; return 2; }
    python3 -c "import sys; sys.exit(0 if float('$CM') >= float('$a') else 1)" && echo "char_mv $CM mV >= test offset $a mV" \
      || { echo "char_mv $CM mV < test offset $a mV"; return 1; }
  }
  for k in tt ss; do
    L=build/$T/sim/${c}_$k.log
    if [ ! -s "$L" ] || ! grep -q "^PASS$" "$L"; then bad "$SUB $k: no passing sign-off log $L for the char_mv comparison"; continue; fi
    if out=$(covers "$L"); then ok "$SUB $k: the views' offset covers the sign-off's: $out"; else bad "$SUB $k: $out ($L)"; fi
  done
  for d in 1 0; do
    # a copy with the test offset at char_mv plus d units of its last digit (written %.4f: 1e-4 mV)
    python3 - "$LOG" "$W/cm_$d.log" "$CM" "$d" <<'PY'
import re, sys
src, dst, cm, d = sys.argv[1], sys.argv[2], float(sys.argv[3]), int(sys.argv[4])
t = open(src).read()
new = "%.4f" % (cm + d * 1e-4)
t, n = re.subn(r"test offset [0-9.]+ mV", "test offset %s mV" % new, t)
if n != 1:
    raise SystemExit("no test offset in " + src)
open(dst, "w").write("* DELIBERATE TEST FAULT (tests/puf_check.sh): test offset set to %s mV\n" % new + t)
PY
    out=$(covers "$W/cm_$d.log"); rc=$?
    if [ $d = 0 ] && [ $rc = 0 ]; then ok "$SUB: a log whose test offset equals char_mv passes ($out)"
    elif [ $d != 0 ] && [ $rc = 1 ]; then ok "$SUB: a log whose test offset is one unit above char_mv fails ($out)"
    else bad "$SUB: the char_mv comparison on a log with the test offset char_mv + ${d}e-4 mV gave exit $rc ($out)"; fi
  done
done
echo "$P passed, $F failed"
[ $F = 0 ]
