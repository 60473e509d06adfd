#!/bin/bash
# Router pin access of every signal pin of every cell (OpenROAD pin_access), each cell in
# both row orientations.  usage: flow/pinaccess.sh T   Prints one line per cell:
#   pinaccess <cell> PASS|FAIL [pins without access]
set -u
. "$(dirname "$0")/common.sh" "$1"
D=$FB/pinaccess; rm -rf "$D"; mkdir -p "$D"
LEFS=$(cell_lefs | tr '\n' ' ')
python3 - "$D/pa.v" "$LIB" $LEFS -- $CELLS <<'PY'
import sys
from versatrack.io import lef
out, lib = sys.argv[1], sys.argv[2]
i = sys.argv.index('--'); lefs, cells = sys.argv[3:i], sys.argv[i+1:]
macros = {}
for f in lefs:
    for name, mac in lef.read(f).macros.items():
        macros.setdefault(name, mac)
ports, body, n = [], [], 0
for c in cells:
    m = f'{lib}__{c}'
    if m not in macros: sys.exit(f'pinaccess: no MACRO {m}')
    pins = [p.name for p in macros[m].pins.values() if p.use not in ('POWER', 'GROUND')]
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
