# saffsym_x1: the modified sense-amplifier flip-flop (SAFF paper, Fig 16.5.2).
# D inverter and sense amplifier as saffnand_x1 (same islands, same routes);
# the output stage is the symmetric one:
#   s = !sn, r = !rn (two small inverters)
#   Q:   MP5 (sn) up, MN7 (r) down; keepers MP7(r)-MP8(Q_N) up, MN9(sn)-MN10(Q_N) down
#   Q_N: MP6 (rn) up, MN8 (s) down; keepers MP9(s)-MP10(Q) up, MN11(rn)-MN12(Q) down
# Drivers are n-only and p-only islands (split n 0.65 / p 1.0 gates cannot be
# drawn in one island); each output's four keepers are one 0.42 island.
# met1 tracks of the output stage, left part (Q side): t1 rn then Q, t2 sn, t3 rn then Q_N,
# t4 r, t5 rn, t6 sn; right part (Q_N side): t1 Q_N, t2 rn, t3 Q, t4 s.
# Q (t1 -> t6 -> t3) and Q_N (t3 -> t1) change tracks in the slots x1 x2 x3.
cell saffsym_x1 -kit dfxtp_1 -desc "Sense-amplifier flip-flop, symmetric output stage, drive 1"
nets db sn rn xn yn z s r
label sn rn
pin CLK input  -at {j1 t6}
pin D   input  -at {a0 gm}
pin Q   output -at {ka0 t1}
pin Q_N output -at {kb4 t1}
island -wn 0.6462 -wp 0.65 {
    sd   d0 VGND VPWR
    gate a0 D -contact left
    sd   d1 db db
}
island -wn 1 -wp 0 {
    sd   b0 yn x
    gate j0 -n db -p - -ncontact center@gm
    sd   b1 z x
    gate j1 -n CLK -p - -ncontact center@t6
    sd   b2 VGND x
    gate j2 -n CLK -p - -ncontact none@t6
    sd   b3 z x
    gate j3 -n D -p - -ncontact center@t4
    sd   b4 xn x
}
island -wn 0.6462 -wp 0 {
    sd   e0 sn x
    gate f0 -n rn -p - -ncontact right@t6
    sd   e1 xn x
    gate f1 -n VPWR -p - -ncontact right@t6
    sd   e2 yn x
    gate f2 -n sn -p - -ncontact center@t3
    sd   e3 rn x
}
island -wn 0 -wp 0.42 {
    sd   q0 x VPWR
    gate p0 -n - -p CLK -pcontact left@t4
    sd   q1 x sn
    gate p1 -n - -p rn -pcontact right
    sd   q2 x VPWR
    gate p2 -n - -p sn -pcontact left@gn
    sd   q3 x rn
    gate p3 -n - -p CLK -pcontact right@t4
    sd   q4 x VPWR
}
# sn: t3 -> t6 (sa), t6 -> t2 (se, gates of the Q side); rn: t1 -> t3 (r inverter), t5 (sb)
slot sa
slot sb
slot se
# r = !rn
island -wn 0.6462 -wp 0.65 {
    sd   ir0 VGND VPWR
    gate ir1 rn -contact left
    sd   ir2 r r
}
# Q side: MN7 (r), MP5 (sn), keepers
island -wn 1 -wp 0 {
    sd   na0 VGND x
    gate na1 -n r -p - -ncontact center@t4
    sd   na2 Q x
}
island -wn 0 -wp 1 {
    sd   pa0 x VPWR
    gate pa1 -n - -p sn -pcontact left@gn
    sd   pa2 x Q
}
island -wn 0.6462 -wp 0.42 {
    sd   ka0 Q Q
    gate ka1 -n sn -p r -ncontact right -pcontact right
    sd   ka2 - -
    gate ka3 Q_N -contact right
    sd   ka4 VGND VPWR
}
# s = !sn
slot sc
island -wn 0.6462 -wp 0.65 {
    sd   is0 VGND VPWR
    gate is1 sn -contact left@gp
    sd   is2 s s
}
slot x1
slot x2
slot x3
slot sd
# Q_N side: keepers, MN8 (s), MP6 (rn)
island -wn 0.6462 -wp 0.42 {
    sd   kb0 VGND VPWR
    gate kb1 Q -contact left
    sd   kb2 - -
    gate kb3 -n rn -p s -ncontact left -pcontact left
    sd   kb4 Q_N Q_N
}
island -wn 1 -wp 0 {
    sd   nb0 VGND x
    gate nb1 -n s -p - -ncontact center@t4
    sd   nb2 Q_N x
}
island -wn 0 -wp 1 {
    sd   pb0 x VPWR
    gate pb1 -n - -p rn -pcontact right@gn
    sd   pb2 x Q_N
}
# sense amplifier (as saffnand_x1)
route li1  db  {d1 n} {d1 p}
route met1 db  {d1 t3} {j0 t3}
route li1  D   {a0 gm} {a0 t4}
route met1 D   {a0 t4} {j3 t4}
route met1 z   {b1 t1} {b3 t1}
route met1 xn  {b4 t1} {e1 t1}
route met1 yn  {b0 t1} {b0 t2} {e2 t2} {e2 t1}
route poly CLK {j1 t6} {j2 t6}
route met1 CLK {j1 t6} {q4 t6} {q4 t4 v} {q0 t4}
route li1  VPWR {f1 t6} {f1 VPWR}
route li1  sn  {e0 n} {e0 t3} {f2 t3}
route met1 sn  {f2 t3} {q1 t3 v} {sa t3}
route li1  sn  {q1 p} {q1 gn} {p2 gn}
route li1  rn  {q3 p} {q3 gp} {p1 gp}
route li1  rn  {q3 gp} {q3 t1}
route met1 rn  {e3 t1} {q3 t1 v} {sb t1}
route met1 rn  {q3 t5} {f0 t5}
route li1  rn  {f0 t6} {f0 t5}
# sn and rn into the output stage
route li1  sn  {sa t3} {sa t6}
route li1  sn  {se t6} {se t2}
route met1 sn  {se t2} {pa1 t2 v} {ka1 t2}
route met1 sn  {sa t6} {se t6 v} {sc t6}
route li1  sn  {sc t6} {sc t4}
route met1 sn  {sc t4} {is1 t4}
route li1  rn  {sb t1} {sb t5}
route met1 rn  {sb t5} {sd t5}
route met1 rn  {sb t3} {ir1 t3}
route li1  rn  {sd t5} {sd t2}
route met1 rn  {sd t2} {kb3 t2 v} {pb1 t2}
# r and s
route li1  r   {ir2 n} {ir2 p}
route met1 r   {ir2 t4} {na1 t4 v} {ka1 t4}
route li1  s   {is2 n} {is2 p}
route met1 s   {is2 t4} {kb3 t4 v} {nb1 t4}
# Q: t1 on the Q side, t2 through the crossing, t3 on the Q_N side
route li1  Q   {ka0 n} {ka0 p}
route li1  Q   {pa2 p} {pa2 t1}
route met1 Q   {na2 t1} {pa2 t1 v} {ka0 t1 v} {x1 t1}
route li1  Q   {x1 t1} {x1 t6}
route met1 Q   {x1 t6} {x3 t6}
route li1  Q   {x3 t6} {x3 t3}
route met1 Q   {x3 t3} {kb1 t3}
# Q_N: t3 on the Q side, t1 on the Q_N side
route met1 Q_N {ka3 t3} {x2 t3}
route li1  Q_N {x2 t3} {x2 t1}
route li1  Q_N {kb4 n} {kb4 p}
route li1  Q_N {pb2 p} {pb2 t1}
route met1 Q_N {x2 t1} {kb4 t1 v} {nb2 t1 v} {pb2 t1}
