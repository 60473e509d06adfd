# saffsym_x1: the modified sense-amplifier flip-flop (SAFF paper, Fig 16.5.2).
# D inverter and sense amplifier as saffnand_x1 (same islands, same routes);
# the output stage is the symmetric one:
#   s = !sn, r = !rn (two small inverters)
#   Q:   MP5 (sn) up, MN7 (r) down; keepers MP7(r)-MP8(Q_N) up, MN9(sn)-MN10(Q_N) down
#   Q_N: MP6 (rn) up, MN8 (s) down; keepers MP9(s)-MP10(Q) up, MN11(rn)-MN12(Q) down
# Drivers are n-only and p-only islands (split n 0.65 / p 1.0 gates cannot be
# drawn in one island); the n and p driver of an output share one column (na2/pa0,
# nb2/pb0), which the compactor stacks.  The eight keepers are one 0.42 island
# around a shared rail column.
# met1 tracks of the output stage: t1 rn (SA to slot sa) then sn (pa1 to ka1),
# t2 rn, t3 sn (q1 to pa1) then Q_N, t4 rn (sa to ir1) then Q, t5 r, t6 s.
cell saffsym_x1 -kit dfxtp_1 -desc "Sense-amplifier flip-flop, symmetric output stage, drive 1"
nets db s r
pin CLK input  -at {j1 t6}
pin D   input  -at {a0 gm}
pin Q   output -at {na2 t4}
pin Q_N output -at {nb2 n}
island -wn 0.6462 -wp 0.65 {
    sd   d0 VGND VPWR
    gate a0 D -contact left
    sd   d1 db db
}
# the sense amplifier (cells/frag/senseamp.tcl): NB, NA and P islands, nets sn rn xn yn z
use senseamp {in D inb db}
label sn rn
# s = !sn
island -wn 0.6462 -wp 0.65 {
    sd   is0 VGND VPWR
    gate is1 sn -contact left
    sd   is2 s s
}
# rn: t2 -> t4 (r inverter)
slot sa
# r = !rn
island -wn 0.6462 -wp 0.65 {
    sd   ir0 VGND VPWR
    gate ir1 rn -contact left@gp
    sd   ir2 r r
}
# Q side: MN7 (r) and MP5 (sn) share the Q column na2/pa0
island -wn 1 -wp 0 {
    sd   na0 VGND x
    gate na1 -n r -p - -ncontact left@gm
    sd   na2 Q x
}
island -wn 0 -wp 1 {
    sd   pa0 x Q
    gate pa1 -n - -p sn -pcontact right@gm
    sd   pa2 x VPWR
}
# keepers of Q (MN9/MN10, MP7/MP8) and of Q_N (MN12/MN11, MP10/MP9), one island
island -wn 0.6462 -wp 0.42 {
    sd   ka0 Q Q
    gate ka1 -n sn -p r -ncontact center -pcontact center
    sd   ka2 - -
    gate ka3 Q_N -contact center
    sd   ka4 VGND VPWR
    gate kb1 Q -contact center
    sd   kb2 - -
    gate kb3 -n rn -p s -ncontact center -pcontact center
    sd   kb4 Q_N Q_N
}
# Q_N side
island -wn 1 -wp 0 {
    sd   nb0 VGND x
    gate nb1 -n s -p - -ncontact left@gm
    sd   nb2 Q_N x
}
island -wn 0 -wp 1 {
    sd   pb0 x Q_N
    gate pb1 -n - -p rn -pcontact right@gm
    sd   pb2 x VPWR
}
# sense amplifier (as saffnand_x1)
route li1  db  {d1 n} {d1 p}
route met1 db  {d1 t3} {j0 t3}
route li1  D   {a0 gm} {a0 t4}
route met1 D   {a0 t4} {j3 t4}
route met1 CLK {j1 t6} {p3 t6} {p3 t4 v} {p0 t4}
route li1  sn  {e0 t3} {f2 t3}
# output stage: tracks t1 rn then sn, t2 rn, t3 sn then Q_N, t4 rn then Q, t5 r, t6 s
route met1 sn  {f2 t3} {q1 t3 v} {is1 t3 v} {pa1 t3}
route li1  sn  {pa1 gm} {pa1 t1}
route met1 sn  {pa1 t1} {ka1 t1}
route li1  sn  {ka1 gn} {ka1 t1}
route met1 rn  {e3 t1} {q3 t1 v} {q3 t2} {sa t2 v} {kb3 t2 v} {pb1 t2}
route met1 rn  {q3 t5} {f0 t5}
route li1  rn  {sa t2} {sa t4}
route met1 rn  {sa t4} {ir1 t4}
route li1  s   {is2 n} {is2 p}
route met1 s   {is2 t6} {kb3 t6 v} {nb1 t6}
route li1  s   {kb3 gp} {kb3 t6}
route li1  s   {nb1 gm} {nb1 t6}
route li1  r   {ir2 n} {ir2 p}
route met1 r   {ir2 t5} {na1 t5 v} {ka1 t5}
route li1  r   {na1 gm} {na1 t5}
route li1  r   {ka1 gp} {ka1 t5}
route li1  Q   {na2 n} {na2 t4}
route li1  Q   {pa0 p} {pa0 t4}
route li1  Q   {ka0 n} {ka0 p}
route met1 Q   {na2 t4} {pa0 t4 v} {ka0 t4 v} {kb1 t4}
route li1  Q   {kb1 gm} {kb1 t4}
route li1  Q_N {ka3 gm} {ka3 t3}
route li1  Q_N {kb4 n} {kb4 p}
route li1  Q_N {nb2 n} {nb2 t3}
route li1  Q_N {pb0 p} {pb0 t3}
route met1 Q_N {ka3 t3} {kb4 t3 v} {nb2 t3 v} {pb0 t3}
route li1  rn  {pb1 gm} {pb1 t2}
