# dfftg_x1: static transmission-gate master-slave flip-flop, positive edge
# (schematics/hd/vtr_hd__dfftg_x1.cdl, 24 devices).  Q = D at the rising CLK edge.
# Islands (p widths differ, so each width is its own island):
#   1 (n .42/p .65): CLK inverter (ckb) and D inverter (db), sharing the rail column.
#   2 (n .42/p .42): db | TG1 | m1 | TG2 | mf | master feedback inverter (gate m2).
#   3 (n .42/p .65): ckb inverter (cki) and master forward inverter (m2 = !m1).
#   4 (n .42/p .42): m2 | TG3 | s1 | TG4 | sf | slave feedback inverter (gate s2).
#   5 (n .42/p .65): slave forward inverter (s2 = !s1).
#   6 (n .65/p 1.0): output inverter Q = !s2.
# Every TG is one split gate (nfet and pfet of one TG share the column, their
# clocks differ): A-type gates (n ckb, p cki: TG1, TG4) take ckb on t2 and cki
# on t4 through vias on their pads; B-type gates (n cki, p ckb: TG2, TG3) take
# cki on t1 and ckb on t6 through li1 from their pads, so no clock line has to
# cross the other.  TG1's pads sit over the db column, which has no li1 strip
# (db reaches it from the D inverter on li1 at the n and p contacts).
# Data on met1: m1 and s1 on t3, m2 and s2 on t5/t4; the rest on li1.
cell dfftg_x1 -kit dfxtp_1 -desc "Transmission-gate master-slave D flip-flop, drive 1"
nets ckb cki db m1 mf m2 s1 sf s2
pin CLK input  -at {a1 gp}
pin D   input  -at {d1 gn}
pin Q   output -at {j2 t5}
island -wn 0.6462 -wp 0.65 {
    sd   a0 ckb ckb
    gate a1 CLK -contact right@gp
    sd   a2 VGND VPWR
    gate d1 D -contact left@gn
    sd   d2 db db
}
island -wn 0.6462 -wp 0.42 {
    sd   e0 db db
    gate e1 -n ckb -p cki -ncontact left -pcontact left@t4
    sd   e2 m1 m1
    gate e3 -n cki -p ckb -pcontact center@t4
    sd   e4 mf mf
    gate e5 m2 -contact center@t4
    sd   e6 VGND VPWR
}
island -wn 0.6462 -wp 0.65 {
    sd   a4 cki cki
    gate a3 ckb -contact center@gp
    sd   g0 VGND VPWR
    gate g1 m1 -contact center@t3
    sd   g2 m2 m2
}
island -wn 0.6462 -wp 0.42 {
    sd   h0 m2 m2
    gate h1 -n cki -p ckb -pcontact center@t4
    sd   h2 s1 s1
    gate h3 -n ckb -p cki -pcontact center@t4
    sd   h4 sf sf
    gate h5 s2 -contact right@t4
    sd   h6 VGND VPWR
}
island -wn 0.6462 -wp 0.65 {
    sd   i0 VGND VPWR
    gate i1 s1 -contact left@t3
    sd   i2 s2 s2
}
island -wn 1 -wp 1 {
    sd   j0 VGND VPWR
    gate j1 s2 -contact left
    sd   j2 Q Q
}
# clocks: ckb on t6 from the CLK inverter (B-type gates and the ckb inverter),
# whose gate column carries it down on li1 to t2 (A-type gates); cki on t1 and
# t4 from the ckb inverter's output column
route li1  ckb {a0 n} {a0 p}
route li1  cki {a4 n} {a4 p}
route met1 ckb {e1 gn} {e1 t2} {a3 t2 v} {h3 t2}
route met1 ckb {a0 t6} {e3 t6 v} {a3 t6 v} {h1 t6}
route li1  ckb {a3 t2} {a3 t6}
route met1 cki {e3 t1} {a4 t1 v} {h1 t1}
route met1 cki {e1 t4} {a4 t4 v} {h3 t4}
route li1  cki {e3 gn} {e3 t1}
route li1  cki {h1 gn} {h1 t1}
route li1  ckb {e3 t4} {e3 t6}
route li1  ckb {h1 t4} {h1 t6}
# master
route li1  db {d2 n} {d2 p}
route li1  db {d2 n} {e0 n}
route li1  db {d2 t6} {e0 t6}
route li1  m1 {e2 n} {e2 p}
route met1 m1 {e2 t3} {g1 t3}
route li1  mf {e4 n} {e4 p}
route li1  m2 {e5 t4} {e5 t5}
route met1 m2 {e5 t5} {g2 t5}
route li1  m2 {g2 n} {g2 p}
route li1  m2 {g2 n} {h0 n}
route li1  m2 {h0 n} {h0 p}
# slave
route li1  s1 {h2 n} {h2 p}
route met1 s1 {h2 t3} {i1 t3}
route li1  sf {h4 n} {h4 p}
route met1 s2 {h5 t4} {i2 t4}
route li1  s2 {i2 n} {i2 p}
route li1  s2 {i2 gm} {j1 gm}
route li1  Q  {j2 n} {j2 p}
