# saffscan_x1: single-ended SAFF with multiplexed scan input and asynchronous
# active-low reset (SAFF paper, Fig 16.5.3, reconstructed; schematic
# schematics/hd/vtr_hd__saffscan_x1.cdl).
#   front end:  sceb = !SCE; dmb = !(RESET_B & (SCE ? SCD : D)) (complex gate,
#               islands A and C); dm = !dmb (island M)
#   NB (n):     yn |dmb| z |CLK| VGND |CLK| z |dm| xn        (MN4, tail x2, MN3)
#   NA (n):     sn |rn| xn |VPWR| x5 |RESET_B| yn |sn| rn     (MN1, leaker MN5+MN5R, MN2)
#   P  (p):     VPWR |CLK| sn |rn| VPWR |sn| rn |CLK| VPWR   (MP1..MP4)
#   R:          rst = !RESET_B, MNR1 (Q to VGND, gate rst), MPR0 (sn to VPWR, gate RESET_B)
#   U:          Q   = !(r | sn & Q_N)   driver MN7/MP5, keepers MN9-MN10, MP7-MP8
#   S:          r = !rn, s = !sn
#   W:          Q_N = !(s | rn & Q)     driver MN8/MP6, keepers MN11-MN12, MP9-MP10; MPR1
# met1 tracks: RESET_B runs on t4 from the front end to W; dmb crosses island
# C on t5 (t3 over c1 stays free: SCD has a li1 stub to t3 for router access),
# then t3 to the sense amplifier; sn on t3 from NA
# to S; CLK t6 -> t2 (li1 jog in slot kc); rn t5 -> t2 (li1 jog in slot kr).
cell saffscan_x1 -kit sdfrtp_1 -desc "Sense-amplifier flip-flop, scan mux, asynchronous reset, drive 1"
nets sceb na pa dmb dm rst r s
pin CLK     input  -at {j1 t6}
pin D       input  -at {a5 gp}
pin SCD     input  -at {c1 gp}
pin SCE     input  -at {a1 gn}
pin RESET_B input  -at {a7 gp}
pin Q       output -at {u0 p}
pin Q_N     output -at {w6 p}
# ---- front end
island -wn 0.6462 -wp 0.65 {
    sd   a0 sceb sceb
    gate a1 SCE -contact center@gn
    sd   a2 VGND VPWR
    gate a3 sceb -contact center@gp
    sd   a4 - pa
    gate a5 D -contact center@gp
    sd   a6 na VPWR
    gate a7 RESET_B -contact center@gp
    sd   a8 dmb dmb
}
island -wn 0.6462 -wp 0.65 {
    sd   c0 na dmb
    gate c1 SCD -contact center@gp
    sd   c2 - pa
    gate c3 SCE -contact center@gn
    sd   c4 VGND dmb
}
island -wn 0.6462 -wp 0.65 {
    sd   m0 VGND VPWR
    gate m1 dmb -contact center@gn
    sd   m2 dm dm
}
# ---- the sense amplifier (cells/frag/senseamp.tcl), its leaker in series with RESET_B; between
# its pull-down and precharge islands a slot (kc) and a tap column near the middle, kept only
# where the cell would otherwise be wider than the template's latch-up span (hv: tap at 14.9
# of 30.72 um; hd drops it; docs/format.md)
use senseamp {in dm inb dmb in_at t5 inb_at t3 pclk_at gn reset RESET_B slot kc tap tk}
label sn rn
slot kr
# ---- reset: MNR1 (n, rst), RESET_B inverter, MPR0 (p, RESET_B)
island -wn 0.6462 -wp 0.65 {
    sd   v0 Q sn
    gate v1 -n rst -p RESET_B
    sd   v2 VGND VPWR
    gate v3 RESET_B -contact center@gp
    sd   v4 rst rst
}
# ---- Q stage
island -wn 0.6462 -wp 0.65 {
    sd   u0 Q Q
    gate u1 r -contact right@gp
    sd   u2 VGND -
    gate u3 Q_N -contact right@gn
    sd   u4 - VPWR
    gate u5 sn -contact center@gp
    sd   u6 Q Q
}
# ---- r = !rn, s = !sn (cells/frag/srinv.tcl)
use srinv
# ---- Q_N stage and MPR1
island -wn 0.6462 -wp 0.65 {
    sd   w0 Q_N Q_N
    gate w1 rn -contact center@gn
    sd   w2 - VPWR
    gate w3 Q -contact right@gp
    sd   w4 VGND -
    gate w5 s -contact center@gp
    sd   w6 Q_N Q_N
    gate w7 -n - -p RESET_B -pcontact center@gp
    sd   w8 x VPWR
}
# ---- front-end routes
route li1  sceb {a0 n} {a0 p}
route li1  sceb {a0 gp} {a3 gp}
route met1 SCE  {a1 t2} {c3 t2}
route met1 pa   {a4 t6} {c2 t6}
route met1 na   {a6 t1} {c0 t1}
route li1  dmb  {a8 n} {a8 p}
route li1  dmb  {c0 p} {c0 t5}
route li1  dmb  {c4 p} {c4 t3}
# dmb crosses island C on t5, leaving t3 over c1 free for SCD's access
route met1 dmb  {a8 t5} {c0 t5 v} {c4 t5}
route met1 dmb  {c4 t3} {m1 t3 v} {j0 t3}
route li1  SCD  {c1 gp} {c1 t3}
# the via on t3 meets the gn pad only in hd: join them on li1 (both templates)
route li1  dmb  {m1 gn} {m1 t3}
route li1  dm   {m2 n} {m2 p}
route met1 dm   {m2 t5} {j3 t5}
route met1 RESET_B {a7 t4} {f5 t4 v} {v3 t4 v} {w7 t4}
# ---- sense amplifier
route met1 CLK {j1 t6} {kc t6}
route li1  CLK {kc t6} {kc t2}
route met1 CLK {kc t2} {p0 t2 v} {p3 t2}
route met1 rn  {f0 t5} {q3 t5 v} {kr t5}
route li1  rn  {kr t5} {kr t2}
route met1 rn  {kr t2} {i1 t2 v} {w1 t2}
route met1 rn  {e3 t1} {q3 t1}
route li1  sn  {v0 p} {v0 t3}
route met1 sn  {e0 t3} {f2 t3 v} {q1 t3 v} {v0 t3 v} {u5 t3 v} {i3 t3}
# vias on t3 meet gp pads only in hd: join them on li1 (both templates)
route li1  sn  {u5 gp} {u5 t3}
route li1  sn  {i3 gp} {i3 t3}
# ---- reset, output stage
route li1  RESET_B {v1 gp} {v3 gp}
route li1  rst {v4 n} {v4 p}
route li1  rst {v4 gn} {v1 gn}
route li1  Q   {u0 n} {u0 p}
route li1  Q   {u6 n} {u6 p}
route met1 Q   {v0 t1} {u0 t1}
route li1  r   {u1 gp} {u1 t5}
route li1  Q_N {u3 gn} {u3 t1}
route li1  r   {i0 n} {i0 p}
route li1  s   {i4 n} {i4 p}
route met1 r   {u1 t5} {i0 t5}
route met1 s   {i4 t3} {w5 t3}
route li1  s   {w5 gp} {w5 t3}
route li1  Q   {w3 gp} {w3 t6}
route met1 Q   {u0 t6} {u6 t6 v} {w3 t6}
route li1  Q_N {w0 n} {w0 p}
route li1  Q_N {w6 n} {w6 p}
route met1 Q_N {u3 t1} {w0 t1 v} {w6 t1}
