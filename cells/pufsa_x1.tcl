# pufsa_x1: an identity bit.  The SAFFs' sense amplifier (cells/frag/senseamp.tcl) with
# both inputs tied to VPWR, so that each rising CLK edge resolves by device mismatch
# alone; a NOR S-R latch holds the bit through the precharge phase (schematic
# schematics/<T>/vtr_<T>__pufsa_x1.cdl).
#   s = !sn, r = !rn:    two inverters, the only load the latch puts on the sense nodes
#                        (their gates: the same charge whatever bit the latch holds)
#   Q   = !(r | Q_N)     NOR a
#   Q_N = !(s | Q)       NOR b
# met1 tracks: CLK t6 over the pull-down islands, t2 over the precharge island (li1 jog in
# slot kc); sn t3 and rn t4 from the sense amplifier to the inverters, neither under the
# clock (a clock coupling to one sense node only is an offset: 0.35 fF more on rn moved the
# decision point by about 270 mV on hd); r t5, s t6 to the NOR gates; Q t4 and Q_N t1 cross
# between the NOR gates.
cell pufsa_x1 -kit dfxtp_1 -desc "Identity bit: sense amplifier with tied inputs, resolved by mismatch, NOR S-R latch, drive 1"
pin CLK input  -at {j1 t6}
pin Q   output -at {ka2 t4}
pin Q_N output -at {kb2 t4}
nets s r
use senseamp {in VPWR inb VPWR pclk_at gn slot kc rn_at t5}
label sn rn
# s = !sn, r = !rn (cells/frag/srinv.tcl)
use srinv
# NOR a: Q = !(r | Q_N)
island -wn 1 -wp 1 {
    sd   ka0 VGND VPWR
    gate ka1 r -contact left
    sd   ka2 Q -
    gate ka3 Q_N -contact right
    sd   ka4 VGND Q
}
# NOR b: Q_N = !(Q | s)
island -wn 1 -wp 1 {
    sd   kb0 VGND VPWR
    gate kb1 Q -contact left
    sd   kb2 Q_N -
    gate kb3 s -contact right
    sd   kb4 VGND Q_N
}
# the input pair's gates on VPWR
route li1  VPWR {j0 gm} {j0 VPWR}
route li1  VPWR {j3 t4} {j3 VPWR}
# the clock: over the pull-down islands on t6, down in slot kc, to the precharge gates on t2
route met1 CLK {j1 t6} {kc t6}
route li1  CLK {kc t6} {kc t2}
route met1 CLK {kc t2} {p0 t2 v} {p3 t2}
# sense nodes to the inverters: sn on t3, rn on t4, neither under the clock's met1
route li1  sn  {e0 t3} {f2 t3}
route met1 sn  {f2 t3} {q1 t3 v} {i3 t3}
route li1  sn  {i3 gp} {i3 t3}
route li1  rn  {e3 n} {e3 t4}
route met1 rn  {f0 t5} {f0 t4} {e3 t4 v} {q3 t4 v} {i1 t4}
route li1  rn  {i1 gn} {i1 t4}
route li1  r   {i0 n} {i0 p}
route li1  s   {i4 n} {i4 p}
route met1 r   {i0 t5} {ka1 t5} {ka1 gm}
route met1 s   {i4 t6} {kb3 t6} {kb3 gm}
# the latch's outputs and their cross-coupling
route li1  Q   {ka2 n} {ka2 t5} {ka4 t5} {ka4 p}
route li1  Q_N {kb2 n} {kb2 t5} {kb4 t5} {kb4 p}
route met1 Q   {ka2 t4} {kb1 t4} {kb1 gm}
route met1 Q_N {kb2 t1} {ka3 t1} {ka3 gm}
