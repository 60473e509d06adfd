#!/bin/bash
# The library SPICE view: ngspice reads it (every cell instantiated, operating
# point with the combined models) and netgen matches every extracted cell
# (build/T/lvs) against it (the whole library file given to netgen).
# usage: tests/views_spice.sh T "CELLS" VIEWDIR WORKDIR   -> one line per check, exit 1 on failure
set -u
T=$1; CELLS=$2; VD=$3; W=$4; LIB=vtr_$T
ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$W"; W=$(cd "$W" && pwd)
SP=$(cd "$VD" && pwd)/$LIB.spice
bad=0
portsof() { PYTHONPATH=$ROOT python3 -m versatrack.io.spice ports "$1" "$2"; }   # one a line
VDD=$(PYTHONPATH=$ROOT python3 -m versatrack.io.template $T --vdd tt) || { echo "FAIL  views_spice: no tt VDD of template $T"; exit 1; }
{
  echo "* all cells of $LIB.spice"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  echo ".include $SP"
  echo "Vvpwr vpwr 0 $VDD"
  echo "Vvgnd vgnd 0 0"
  k=0
  for c in $CELLS; do
    ports=$(portsof "$SP" "${LIB}__$c")
    nets=""
    for p in $ports; do
      case $p in VPWR|VPB) nets="$nets vpwr";; VGND|VNB) nets="$nets vgnd";; *) nets="$nets n${k}_$p"; echo "R${k}_$p n${k}_$p 0 1meg";; esac
    done
    echo "X$k $nets ${LIB}__$c"; k=$((k+1))
  done
  echo ".op"
  echo ".end"
} > "$W/all.sp"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$W/.spiceinit"
(cd "$W" && ngspice -b all.sp > all.log 2>&1); rc=$?
if [ $rc = 0 ] && ! grep -qE "^[[:space:]]*(stderr )?Error|Error:|[Uu]nknown subckt|[Cc]ould not find|singular|aborted" "$W/all.log" \
   && grep -q "vpwr#branch" "$W/all.log"; then
  echo "ngspice reads $LIB.spice: operating point of all $(echo $CELLS | wc -w) cells"
else echo "FAIL ngspice on $LIB.spice (rc $rc, $W/all.log)"; bad=1; fi
cp "$SP" "$W/lib.spice"
for c in $CELLS; do
  n=${LIB}__$c; lay=$ROOT/build/$T/lvs/$n.spice
  (cd "$W" && netgen -batch lvs "$lay $n" "lib.spice $n" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $c.lvs.out) > "$W/$c.netgen.log" 2>&1
  if grep -q "Circuits match uniquely" "$W/$c.lvs.out" 2>/dev/null && ! grep -q "Property errors were found" "$W/$c.lvs.out"; then
    echo "netgen: extracted $c matches $LIB.spice uniquely"
  elif grep -q "has no elements" "$W/$c.lvs.out" "$W/$c.netgen.log" 2>/dev/null; then
    pl=$(portsof "$lay" $n | sort | tr '\n' ' ')
    ps=$(portsof "$SP" $n | sort | tr '\n' ' ')
    if [ "$pl" = "$ps" ]; then echo "netgen: $c has no devices; ports agree with $LIB.spice ($pl)"; else echo "FAIL netgen $c: no devices, ports [$pl] vs [$ps]"; bad=1; fi
  else echo "FAIL netgen $c: $(grep -m1 -iE 'final result|mismatch' "$W/$c.lvs.out" 2>/dev/null) $(grep -m1 'Property errors' "$W/$c.lvs.out" 2>/dev/null)"; bad=1; fi
done
exit $bad
