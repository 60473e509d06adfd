# saffnand_x1: the classic sense-amplifier flip-flop (SAFF paper, Fig 16.5.1).
# The sense amplifier is drawn as n-only and p-only islands, so that every
# column has a free half for li1 verticals (the two cross-couplings cross there).
#   D inverter:  db = !D
#   NB (n):      yn |db| z |CLK| VGND |CLK| z |D| xn     (MN4, clocked tail x2, MN3)
#   NA (n):      rn |sn| yn |VPWR| xn |rn| sn             (MN2, leaker MN5, MN1)
#   P  (p):      VPWR |CLK| sn |rn| VPWR |sn| rn |CLK| VPWR  (MP1 MP2 MP3 MP4)
#   latch:       NAND S-R latch, Q = !(sn & Q_N), Q_N = !(rn & Q)
cell saffnand_x1 -kit dfxtp_1 -desc "Sense-amplifier flip-flop, NAND S-R latch, drive 1"
nets db m1 m2
pin CLK input  -at {j1 t6}
pin D   input  -at {a0 gm}
pin Q   output -at {l1 t1}
pin Q_N output -at {l3 t6}
island -wn 0.6462 -wp 0.65 {
    sd   d0 VGND VPWR
    gate a0 D -contact left
    sd   d1 db db
}
# the sense amplifier (cells/frag/senseamp.tcl): NB, NA and P islands, nets sn rn xn yn z
use senseamp {in D inb db}
label sn rn
island -wn 1 -wp 1 {
    sd   l0 Q VPWR
    gate h0 sn -contact left
    sd   l1 - Q
    gate h1 Q_N -contact right
    sd   l2 VGND VPWR
    gate h2 Q -contact right
    sd   l3 - Q_N
    gate h3 rn -contact right
    sd   l4 Q_N VPWR
}
slot k0
route li1  db  {d1 n} {d1 p}
route met1 db  {d1 t3} {j0 t3}
route li1  D   {a0 gm} {a0 t4}
route met1 D   {a0 t4} {j3 t4}
route met1 CLK {j1 t6} {p3 t6} {p3 t4 v} {p0 t4}
route li1  sn  {e0 t3} {f2 t3}
route met1 sn  {f2 t3} {q1 t3 v} {h0 t3}
route met1 rn  {e3 t1} {q3 t1 v} {q3 t2} {h3 t2} {h3 t3}
route met1 rn  {q3 t5} {f0 t5}
route li1  Q   {l1 p} {l1 t1}
route met1 Q   {l0 t1} {l1 t1}
route met1 Q   {l1 t3} {h2 t3}
route li1  Q_N {h1 gm} {h1 t4}
route met1 Q_N {h1 t4} {l3 t4} {l3 t6 v} {k0 t6} {k0 t1} {l4 t1}
