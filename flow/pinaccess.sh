#!/bin/bash
# Router pin access of every signal pin of every cell (OpenROAD pin_access), each cell in
# both row orientations.  usage: flow/pinaccess.sh T   Prints one line per cell:
#   pinaccess <cell> PASS|FAIL [pins without access]
set -u
. "$(dirname "$0")/common.sh" "$1"
D=$FB/pinaccess; rm -rf "$D"; mkdir -p "$D"
LEFS=$(cell_lefs | tr '\n' ' ')
python3 - "$D/pa.v" "$LIB" $LEFS -- $CELLS <<'PY'
import sys, re
out, lib = sys.argv[1], sys.argv[2]
i = sys.argv.index('--'); lefs, cells = sys.argv[3:i], sys.argv[i+1:]
txt = ''.join(open(f).read() for f in lefs)
ports, body, n = [], [], 0
for c in cells:
    m = f'{lib}__{c}'
    mm = re.search(r'MACRO\s+%s\b(.*?)END\s+%s\b' % (m, m), txt, re.S)
    if not mm: sys.exit(f'pinaccess: no MACRO {m}')
    pins = [p.group(1) for p in re.finditer(r'PIN\s+(\S+)(.*?)END\s+\1\b', mm.group(1), re.S)
            if not re.search(r'USE\s+(POWER|GROUND)', p.group(2))]
    if not pins: continue
    for o in ('r0', 'mx'):
        conns = []
        for p in pins:
            n += 1; ports.append(f'n{n}'); conns.append(f'.{p}(n{n})')
        body.append(f'  {m} u_{c}_{o} ({", ".join(conns)});')
open(out, 'w').write('module pa (' + ', '.join(ports) + ');\n' + ''.join(f'  inout {p};\n' for p in ports) + '\n'.join(body) + '\nendmodule\n')
PY
[ -s "$D/pa.v" ] || exit 1
VTR_TECHLEF=$TECHLEF VTR_LEFS="$LEFS" VTR_VERILOG=$D/pa.v VTR_TOP=pa VTR_SITE=$SITE VTR_OUT=$D/noaccess.txt \
  openroad -no_init -no_splash -exit -threads 2 "$ROOT/flow/pinaccess.tcl" > "$D/pa.log" 2>&1
grep -q "DRT-\|pin_access\|Complete" "$D/pa.log" || { echo "pinaccess FAIL: openroad ($D/pa.log)"; exit 1; }
fail=0
for c in $(grep -o "u_[a-z0-9_]*_r0" "$D/pa.v" | sed 's/^u_//; s/_r0$//'); do
  miss=$(grep -o "No access point for u_${c}_\(r0\|mx\)/[A-Za-z0-9_]*" "$D/pa.log" | sed 's/No access point for u_//' | sort -u | tr '\n' ' ')
  if [ -z "$miss" ]; then echo "pinaccess $c PASS"; else echo "pinaccess $c FAIL no access: $miss"; fail=1; fi
done
exit $fail
