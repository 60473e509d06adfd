#!/bin/bash
# Damaged copies: each damage is applied to a COPY of a source or view in
# build/damage/ (never to the original) and must be caught by the check that
# owns it.  Cells are chosen from a list with a fixed, printed seed, so that a
# failure can be reproduced: DAMAGE_SEED=<n> tests/damage.sh.
# Prints one line per damage: "PASS  damage N (...): caught by CHECK" or "FAIL ...".
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=${T:-hd}; LIB=vtr_$T
SEED=${DAMAGE_SEED:-1}      # fixed default; another value picks other cells
# a decimal number whatever its leading zeros (008 is 8, not a bad octal number)
[[ "$SEED" =~ ^[0-9]+$ ]] || { echo "FAIL  DAMAGE_SEED must be a decimal number, got '$SEED'"; echo "0 passed, 1 failed"; exit 1; }
SEED=$((10#$SEED))
echo "damage seed $SEED (DAMAGE_SEED=$SEED tests/damage.sh reproduces this run)"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
D=build/damage/$T; rm -rf "$D" build/d1 build/d2 build/d3 build/d3a build/d7; mkdir -p "$D"
pick() { local arr=($@); echo "${arr[$(( SEED % ${#arr[@]} ))]}"; }
P=0; F=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }

# build one cell from a (possibly damaged) source into a damage folder
build_cell() {   # src outdir
  VTR_TEMPLATE=templates/$T.tcl VTR_CELL=$1 VTR_OUT=$2 $MAGIC retarget/vtr.tcl </dev/null >"$2.log" 2>&1
}

# ---- 1. a spacing cut below the rule: an li1 shape 0.10 um beside a pin's li1
C1=$(pick inv_x1 buf_x2 tielo)
mkdir -p $D/d1/mag $D/d1/gds
cp build/$T/mag/${LIB}__$C1.mag $D/d1/mag/
# find the pin rectangle from the generated LEF (the label rectangle) and paint beside it
pin=$(python3 -m versatrack.io.lef build/$T/lef/${LIB}__$C1.lef rect ${LIB}__$C1 Y X HI LO)
read x1 y1 x2 y2 <<<"$pin"
cat > $D/d1/damage.tcl <<EOF
units internal
snap internal
drc off
cd $ROOT/$D/d1/mag
load ${LIB}__$C1
box values [expr {int(round(($x2 + 0.10) * 200))}] [expr {int(round($y1 * 200))}] [expr {int(round(($x2 + 0.27) * 200))}] [expr {int(round($y2 * 200))}]
paint locali
save ${LIB}__$C1
gds write $ROOT/$D/d1/gds/${LIB}__$C1.gds
exit 0
EOF
$MAGIC $D/d1/damage.tcl </dev/null >$D/d1/damage.log 2>&1
m=$(signoff/drc_magic.sh d1 ${LIB}__$C1 $D/d1/mag 2>&1 | tail -1)
k=$(signoff/drc_klayout.sh $D/d1/gds/${LIB}__$C1.gds ${LIB}__$C1 2>&1 | grep klayout_drc | tail -1)
nonzero='_drc [^ ]+ [1-9]'
if [[ "$m" =~ $nonzero ]] && [[ "$k" =~ $nonzero ]] && grep -q "li.3" build/d1/drc/${LIB}__$C1.magic.txt 2>/dev/null; then
  ok "damage 1 (li1 0.10 um beside the output of $C1): caught by Magic DRC ($m) and KLayout DRC ($k)"
else bad "damage 1 (li1 0.10 um beside the output of $C1): magic='$m' klayout='$k'"; fi

# ---- 2. the only contact of a node removed: the input's poly contact
C2=$(pick inv_x1 buf_x2 xor2_x1)
mkdir -p $D/d2/mag
cp build/$T/mag/${LIB}__$C2.mag $D/d2/mag/
pin=$(python3 -m versatrack.io.lef build/$T/lef/${LIB}__$C2.lef rect ${LIB}__$C2 A 2>/dev/null)
[ -z "$pin" ] && pin=$(python3 -m versatrack.io.lef build/$T/lef/${LIB}__$C2.lef rect ${LIB}__$C2 --layer li1)
read x1 y1 x2 y2 <<<"$pin"
cat > $D/d2/damage.tcl <<EOF
units internal
snap internal
drc off
cd $ROOT/$D/d2/mag
load ${LIB}__$C2
box values [expr {int(round(($x1 - 0.3) * 200))}] [expr {int(round(($y1 - 0.3) * 200))}] [expr {int(round(($x2 + 0.3) * 200))}] [expr {int(round(($y2 + 0.3) * 200))}]
erase polycont
save ${LIB}__$C2
exit 0
EOF
$MAGIC $D/d2/damage.tcl </dev/null >$D/d2/damage.log 2>&1
mkdir -p build/d2
l=$(signoff/extract.sh d2 ${LIB}__$C2 $D/d2/mag >/dev/null 2>&1; SCHEMDIR=$ROOT/schematics/$T signoff/lvs.sh d2 ${LIB}__$C2 2>&1 | tail -1)
if [[ "$l" == *FAIL* ]]; then ok "damage 2 (poly contact of input removed in $C2): caught by LVS ($l)"
else bad "damage 2 (poly contact of input removed in $C2): LVS said '$l'"; fi

# ---- 3a. two inputs of an asymmetric cell swapped in the layout: on
# saffscan_x1 D and SCE (its scan enable); until that cell exists, the nearest
# asymmetric pair of a flip-flop (saffnand_x1 D and CLK).  The two pin labels
# of a COPY of the .mag exchange their texts (each pin now names the other's
# wire), the copy is extracted, LVS must fail.
if [ -f build/$T/mag/${LIB}__saffscan_x1.mag ]; then C3A=saffscan_x1; PA=D; PB=SCE
else C3A=saffnand_x1; PA=D; PB=CLK; fi
mkdir -p $D/d3a/mag
awk -v a=$PA -v b=$PB '($1=="rlabel"||$1=="flabel") && $NF==a {$NF=b; print; next}
                       ($1=="rlabel"||$1=="flabel") && $NF==b {$NF=a; print; next} {print}' \
  build/$T/mag/${LIB}__$C3A.mag > $D/d3a/mag/${LIB}__$C3A.mag
if cmp -s build/$T/mag/${LIB}__$C3A.mag $D/d3a/mag/${LIB}__$C3A.mag; then bad "damage 3a ($PA/$PB of $C3A): the swap changed nothing"
else
  l=$(signoff/extract.sh d3a ${LIB}__$C3A $ROOT/$D/d3a/mag >/dev/null 2>&1; SCHEMDIR=$ROOT/schematics/$T signoff/lvs.sh d3a ${LIB}__$C3A 2>&1 | tail -1)
  if [[ "$l" == *FAIL* ]] && [[ "$l" != *"no layout netlist"* ]]; then ok "damage 3a (pins $PA and $PB of $C3A swapped in the layout): caught by LVS ($l)"
  else bad "damage 3a (pins $PA and $PB of $C3A swapped): LVS said '$l'"; fi
fi

# ---- 3b. an inner node cut: one route of the source deleted (li1 or met1 segment)
C3=$(pick xor2_x1 buf_x2 inv_x4)
mkdir -p $D/d3
n=$(grep -c "^route" cells/$C3.tcl); k=$(( SEED % n + 1 ))
awk -v k=$k '/^route/{i++; if(i==k){print "# damaged: route removed"; next}} {print}' cells/$C3.tcl > $D/d3/$C3.tcl
gone=$(grep "^route" cells/$C3.tcl | sed -n "${k}p")
if build_cell $D/d3/$C3.tcl $D/d3/out; then
  l=$(signoff/extract.sh d3 ${LIB}__$C3 $ROOT/$D/d3/out/mag >/dev/null 2>&1; SCHEMDIR=$ROOT/schematics/$T signoff/lvs.sh d3 ${LIB}__$C3 2>&1 | tail -1)
  if [[ "$l" == *FAIL* ]]; then ok "damage 3b (inner route '$gone' removed from $C3): caught by LVS ($l)"
  else bad "damage 3b (inner route '$gone' removed from $C3): LVS said '$l'"; fi
else
  msg=$(grep "vtr: ERROR" $D/d3/out.log | head -1)
  ok "damage 3b (inner route '$gone' removed from $C3): caught by the retargeter's pin check ($msg)"
fi

# ---- 6. the planted fault: one compactor rule deleted (its own test: tests/fault.sh)
R=$(pick licon.11 li.3 difftap.3/2)
if out=$(tests/fault.sh $T "$R" inv_x1 inv_x4 buf_x2 xor2_x1 tiehi tielo decap4); then ok "damage 6 ($out): caught by Magic DRC"
else bad "damage 6: $out"; fi

# ---- 7a. a schematic device width changed: LVS property error
C7=$(pick inv_x1 buf_x2 tielo xor2_x1)
mkdir -p $D/d7
sed '0,/ w=\([0-9.]*\)/s// w=0.5/' schematics/$T/${LIB}__$C7.cdl > $D/d7/${LIB}__$C7.cdl
mkdir -p build/d7/lvs; cp build/$T/lvs/${LIB}__$C7.spice build/d7/lvs/
l=$(SCHEMDIR=$ROOT/$D/d7 signoff/lvs.sh d7 ${LIB}__$C7 2>&1 | tail -1)
if [[ "$l" == *FAIL* ]]; then ok "damage 7a (a device width in the schematic of $C7 changed): caught by LVS ($l)"
else bad "damage 7a (schematic width of $C7): LVS said '$l'"; fi

# ---- 7b. the Verilog model's function inverted: post-extraction simulation
C8=$(pick inv_x1 buf_x2 xor2_x1)
sed -E 's/assign +([A-Z]+) *= *(.*);/assign \1 = ~(\2);/' models/$C8.v > $D/$C8.v
if python3 -m versatrack.signoff.funcsim --template $T --cell $C8 --netlist build/$T/pex/${LIB}__$C8.spice --corner tt --model $D/$C8.v --out $D/sim_$C8.log >/dev/null 2>&1; then
  bad "damage 7b (model of $C8 inverted): the simulation passed"
else ok "damage 7b (model of $C8 inverted): caught by the post-extraction simulation"; fi
# ---- 8. hv: the HVNTM band's top (templates/hv.tcl hvntm_band y2) one grid step (5 nm) under
# the highest MV n-diffusion plus hvntm.3: the retargeter must refuse to build; at the
# template's value (just inside) the same cell builds
C9=$(pick inv_x1 buf_x2 tielo xor2_x1)
mkdir -p $D/d8
y2=$(sed -n 's/.*hvntm_band {.* y2 \([0-9]*\) .*/\1/p' templates/hv.tcl)
sed "s/\(hvntm_band {.* y2 \)$y2 /\1$(( y2 - 5 )) /" templates/hv.tcl > $D/d8/hv.tcl
if [ -z "$y2" ] || cmp -s templates/hv.tcl $D/d8/hv.tcl; then bad "damage 8: no hvntm_band y2 in templates/hv.tcl to lower"
else
  VTR_TEMPLATE=$D/d8/hv.tcl VTR_CELL=cells/$C9.tcl VTR_OUT=$D/d8/low $MAGIC retarget/vtr.tcl </dev/null >$D/d8/low.log 2>&1; rc=$?
  VTR_TEMPLATE=templates/hv.tcl VTR_CELL=cells/$C9.tcl VTR_OUT=$D/d8/ok $MAGIC retarget/vtr.tcl </dev/null >$D/d8/ok.log 2>&1; rc2=$?
  msg=$(grep -m1 "hvntm_band" $D/d8/low.log)
  if [ $rc != 0 ] && [ -n "$msg" ] && [ ! -e $D/d8/low/gds/vtr_hv__$C9.gds ] && [ $rc2 = 0 ] && [ -s $D/d8/ok/gds/vtr_hv__$C9.gds ]; then
    ok "damage 8 (hv HVNTM band top $y2 -> $(( y2 - 5 )) nm, $C9): the retargeter refuses ($(echo "$msg" | sed 's/.*hvntm_band: //' | cut -c1-90)); at $y2 it builds"
  else bad "damage 8 (hv HVNTM band top $(( y2 - 5 )) nm, $C9): exit $rc '$msg', at $y2 exit $rc2"; fi
fi
echo "damage: $P passed, $F failed"
[ $F = 0 ]
