# Add to the merged GDS the shapes that Magic generates in the top cell of the block
# for layers it derives across cell borders (hv: HVNTM 125/20; see docs/hv.md).
# klayout -b -r flow/magic_top_layers.py -rd src=blk.gds -rd magic=blk_magic.gds -rd top=NAME
#         -rd layers="125/20" -rd out=blk.gds
# Only shapes of the top cell itself are taken (Magic's parent-level CIF: what its
# writer adds where abutted or neighbouring cells interact); every subcell and every
# other layer stays as the KLayout merge made it.
import pya, sys
a = pya.Layout(); a.read(src)
m = pya.Layout(); m.read(magic)
ta, tm = a.cell(top), m.cell(top)
if ta is None or tm is None:
    print(f'magic_top_layers FAIL: no top cell {top}'); sys.exit(1)
msg = []
for spec in layers.split():
    ln, dt = (int(v) for v in spec.split('/'))
    r = pya.Region(tm.shapes(m.layer(ln, dt)))
    r.merge()
    t = pya.ICplxTrans(m.dbu / a.dbu)
    r = r.transformed(t)
    ta.shapes(a.layer(ln, dt)).insert(r)
    msg.append(f'{spec}:{r.count()} shapes {r.area() * a.dbu * a.dbu:.2f}um2')
a.write(out)
print('magic_top_layers OK ' + ' '.join(msg))
