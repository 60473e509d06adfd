#!/bin/bash
# OpenSTA on the views: reads every Liberty (one corner each) and reports the
# worst path through every logic cell of a structural netlist that chains them.
# usage: tests/views_sta.sh T "CELLS" LIBDIR "CORNERS" WORKDIR [LIBFILE]
# Prints "through <inst> (<cell>) <corner>: <arrival> ns" per cell and corner, then a summary line.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
export PYTHONPATH="$ROOT${PYTHONPATH:+:$PYTHONPATH}"   # python3 -m versatrack.* (the package in this checkout)
T=$1; CELLS=$2; LD=$3; CORNERS=$4; W=$5; ONE=${6:-}
LIB=vtr_$T
mkdir -p "$W"
python3 -m versatrack.checks.sta_netlist --template $T --cells "$CELLS" --info "${INFO:-$ROOT/build/$T/char/run}" --out "$W/top.v" > "$W/insts.txt" || exit 1
{
  echo "define_corners $CORNERS"
  for c in $CORNERS; do
    f=${ONE:-$LD/${LIB}__$c.lib}
    echo "read_liberty -corner $c $f"
  done
  echo "read_verilog $W/top.v"
  echo "link_design top"
  echo "create_clock -name clk -period 10 [get_ports clk]"
  echo "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]"
  echo "set_output_delay 0 -clock clk [all_outputs]"
  echo "set_input_transition 0.05 [all_inputs]"
  echo "set_load 0.005 [all_outputs]"
  while read -r inst cell pin; do
    for c in $CORNERS; do
      echo "puts \"== through $inst ($cell) $c\""
      echo "report_checks -corner $c -through [get_pins $inst/$pin] -format end -path_delay max -fields {}"
      echo "report_checks -corner $c -through [get_pins $inst/$pin] -digits 4"
    done
  done < "$W/insts.txt"
  echo "exit"
} > "$W/sta.tcl"
sta -no_init -exit "$W/sta.tcl" > "$W/sta.log" 2>&1
rc=$?
if [ $rc != 0 ] || grep -qiE "^Error|error:|Warning: .*(not found|unsupported|syntax)" "$W/sta.log"; then
  grep -iE "error|warning" "$W/sta.log" | head -5; echo "sta failed (rc $rc), see $W/sta.log"; exit 1
fi
python3 - "$W/sta.log" "$W/insts.txt" "$CORNERS" <<'PY'
import re, sys
log = open(sys.argv[1]).read()
insts = [l.split() for l in open(sys.argv[2]) if l.strip()]
corners = sys.argv[3].split()
bad = 0
blocks = re.split(r"(?m)^== through ", log)[1:]
seen = {}
for b in blocks:
    head = b.splitlines()[0]
    arr = re.findall(r"(?m)^\s*([-\d.]+)\s+data arrival time", b)
    inst, cell = head.split()[0], head.split()[1].strip("()")
    stage = re.findall(r"(?m)^\s*([-\d.]+)\s+([-\d.]+)\s+[v^]\s+%s/\w+ \(%s\)" % (re.escape(inst), re.escape(cell)), b)
    ok = bool(arr) and bool(stage) and "No paths found" not in b
    seen[head] = "stage %s ns, path arrival %s ns" % (stage[0][0], arr[0]) if ok else None
for inst, cell, pin in insts:
    for c in corners:
        k = "%s (%s) %s" % (inst, cell, c)
        if seen.get(k) is None:
            print("no path through %s" % k); bad += 1
        else:
            print("through %s: %s" % (k, seen[k]))
print("%d paths (%d cells x %d corners) reported%s" % (len(insts) * len(corners) - bad, len(insts), len(corners),
      "" if not bad else ", %d missing" % bad))
sys.exit(1 if bad else 0)
PY
