# sourced by flow/*.sh: ROOT, template config, library views.  usage: . flow/common.sh T
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=${1:?template}
: "${PDK_ROOT:?PDK_ROOT not set}"
: "${FLOW_HOME:?FLOW_HOME not set (the OpenROAD-flow-scripts flow folder: the RC rules of its sky130hd platform)}"
CFG=$ROOT/flow/cfg/$T.cfg
[ -f "$CFG" ] || { echo "flow: no $CFG (template $T has no flow data)" >&2; exit 2; }
. "$CFG"
[ -n "${UTIL_OVERRIDE:-}" ] && UTIL=$UTIL_OVERRIDE
[ -n "${CORE_MIN_OVERRIDE:-}" ] && CORE_MIN=$CORE_MIN_OVERRIDE
CORE_ASPECT=${CORE_ASPECT:-1}
[ -n "${CORE_ASPECT_OVERRIDE:-}" ] && CORE_ASPECT=$CORE_ASPECT_OVERRIDE
LIB=vtr_$T
# the Liberty files of the views' tt and ss corners (templates/<T>.tcl `corners`)
for s in tt ss; do
  c=$(python3 -m versatrack.io.template "$T" --section $s) || { echo "flow: no $s corner of template $T" >&2; exit 2; }
  [ $s = tt ] && LIB_TT=${LIB}__$c.lib || LIB_SS=${LIB}__$c.lib
done
# Magic rules on layers Magic derives itself, not read from GDS (templates/<T>.tcl magic_derived)
MAGIC_DERIVED=$(sed -n 's/^[[:space:]]*magic_derived {\(.*\)}.*/\1/p' "$ROOT/templates/$T.tcl")
B=$ROOT/build/$T
# FLOW_DIR: another block folder (the router test of tests/flow_check.sh), UTIL_OVERRIDE,
# CORE_MIN_OVERRIDE and CORE_ASPECT_OVERRIDE its utilisation, smallest core side and core
# height over width (CORE_ASPECT, default 1: a square core)
FB=${FLOW_DIR:-$B/flow}
TOP=${LIB}_blk
# a derived tech LEF (templates whose site no installed tech LEF has)
if [ -n "${TECHLEF_DERIVE:-}" ]; then
  TECHLEF=$FB/$T.tlef
  if [ ! -s "$TECHLEF" ] || [ "$TECHLEF_BASE" -nt "$TECHLEF" ] || [ "$CFG" -nt "$TECHLEF" ]; then
    mkdir -p "$FB"; python3 -m versatrack.writers.derive_tlef "$TECHLEF_BASE" "$TECHLEF" $TECHLEF_DERIVE >/dev/null || exit 2
  fi
fi
# Liberty and library views: views/T (VIEWS overrides the folder, e.g. for a trial)
VIEWS=${VIEWS:-$ROOT/views/$T}
CELLS=${CELLS:-$(make -s --no-print-directory -C "$ROOT" T="$T" flow-cells 2>/dev/null)}
[ -n "$CELLS" ] || { echo "flow: no cell list (make flow-cells T=$T)" >&2; exit 2; }
need_lib() {  # need_lib tt|ss -> path, or a clear failure
  local f; [ "$1" = tt ] && f=$VIEWS/$LIB_TT || f=$VIEWS/$LIB_SS
  [ -s "$f" ] || { echo "flow: Liberty $f is missing (views/$T/*.lib are written by the characterisation work; the flow does not make one)" >&2; return 1; }
  echo "$f"
}
# cell LEF: the library LEF views/T/LIB.lef when it exists, else Magic's per-cell LEF
cell_lefs() {
  if [ -s "$VIEWS/$LIB.lef" ]; then echo "$VIEWS/$LIB.lef"
  else local c; for c in $CELLS; do echo "$B/lef/${LIB}__$c.lef"; done; fi
}
# cell SPICE: views/T/LIB.spice when it exists, else the schematics written from the circuit
cell_spice() {
  if [ -s "$VIEWS/$LIB.spice" ]; then cat "$VIEWS/$LIB.spice"
  else local c; for c in $CELLS; do cat "$ROOT/schematics/$T/${LIB}__$c.cdl"; done; fi
}
# cells with their own tap column (flow/tap_columns.py): "CELL OFFSET_UM" lines for the cell
# GDS given; the site width from templates/<T>.tcl.  usage: tap_columns GDS...
tap_columns() {
  local site; site=$(python3 -m versatrack.io.template "$T" site_w 1000) || return 1
  klayout -b -r "$ROOT/flow/tap_columns.py" -rd gds="$*" -rd tap="${LIB}__$TAP" -rd site="$site"
}
