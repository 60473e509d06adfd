#!/usr/bin/env python3
"""A tech LEF for a site the kit has no tech LEF for: the hd tech LEF with its SITEs
replaced by one new SITE and the routing layers' PITCH/OFFSET changed.  Widths,
spacings, vias and antenna rules are process rules and stay as they are.
usage: python3 -m versatrack.writers.derive_tlef BASE.tlef OUT.tlef SITE W H "li1=0.48,0.37:0.24,0.185 met1=0.37:0.185 ..."
"""
import re, sys
base, out, site, w, h = sys.argv[1:6]; spec = " ".join(sys.argv[6:])
t = open(base).read()
t = re.sub(r'(#[^\n]*\n)?SITE\s+(\S+)\n.*?END\s+\2\n', '', t, flags=re.S)
new_site = f'SITE {site}\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE {w} BY {h} ;\nEND {site}\n\n'
t = re.sub(r'(\nLAYER\s)', '\n' + new_site + r'LAYER ', t, count=1)
for item in spec.split():
    lay, val = item.split('=')
    pitch, off = val.split(':')
    pitch, off = pitch.replace(',', ' '), off.replace(',', ' ')
    m = re.search(r'\nLAYER %s\n.*?\nEND %s\n' % (lay, lay), t, re.S)
    if not m: sys.exit(f'derive_tlef: no layer {lay}')
    blk = m.group(0)
    b2 = re.sub(r'PITCH [^;]*;', f'PITCH {pitch} ;', blk, count=1)
    b2 = re.sub(r'OFFSET [^;]*;', f'OFFSET {off} ;', b2, count=1)
    if b2 == blk: sys.exit(f'derive_tlef: {lay} has no PITCH/OFFSET')
    t = t.replace(blk, b2)
open(out, 'w').write(t)
print(f'derive_tlef: {out} (SITE {site} {w} x {h})')
