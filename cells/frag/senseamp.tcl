fragment senseamp {in D inb db in_at t4 inb_at gm clk CLK pclk_at t4 rn_at t6 reset "" reset_at t4 slot "" tap ""}
# The sense-amplifier front end of the SAFFs (SAFF paper, Fig 16.5.1): the clocked
# differential pull-down, the cross-coupled pair with its leaker, and the precharge
# devices, drawn as n-only and p-only islands so that every column keeps a free half
# for li1 verticals (the two cross-couplings cross there).
#   NB (n):  yn |inb| z |clk| VGND |clk| z |in| xn        (MN4, clocked tail x2, MN3)
#   NA (n):  sn |rn| xn |VPWR| yn |sn| rn                 (MN1, leaker MN5, MN2)
#            with `reset`: the leaker in series with a device on that net (xn |VPWR| - |reset| yn)
#   P  (p):  VPWR |clk| sn |rn| VPWR |sn| rn |clk| VPWR   (MP1 MP2 MP3 MP4)
# Sense nodes sn (pulled low when `in` wins) and rn; declared here with xn, yn, z.
# Parameters:
#   in, inb          the nets on the input pair's gates (the data side and its complement)
#   in_at, inb_at    the tracks of their gate contacts
#   clk              the clock net; pclk_at the track of the precharge gates' contacts
#   rn_at            the track of the contact of MN1's gate (rn); on t6 it is joined down to t5
#   reset, reset_at  a device in series with the leaker and its contact track ("" = none)
#   slot, tap        names of a slot column and of a latch-up tap column (-keep latchup)
#                    placed between the pull-down islands and the precharge island ("" = none)
# Columns: b0..b4, j0..j3 (NB), e0..e3, f0..f2, e5/f5 with `reset` (NA), q0..q4, p0..p3 (P).
# The source that uses it routes the gates of the cross-coupled pair to the sense nodes'
# met1 (sn on e0/f2/q1, rn on e3/q3/f0) and the clock to the precharge gates.
nets sn rn xn yn z
island -wn 1 -wp 0 {
    sd   b0 yn x
    gate j0 -n $inb -p - -ncontact center@$inb_at
    sd   b1 z x
    gate j1 -n $clk -p - -ncontact center@t6
    sd   b2 VGND x
    gate j2 -n $clk -p - -ncontact none@t6
    sd   b3 z x
    gate j3 -n $in -p - -ncontact center@$in_at
    sd   b4 xn x
}
island -wn 0.6462 -wp 0 {
    sd   e0 sn x
    gate f0 -n rn -p - -ncontact right@$rn_at
    sd   e1 xn x
    gate f1 -n VPWR -p - -ncontact right@t6
    if {$reset ne ""} {
        sd   e5 - x
        gate f5 -n $reset -p - -ncontact center@$reset_at
    }
    sd   e2 yn x
    gate f2 -n sn -p - -ncontact center@t3
    sd   e3 rn x
}
if {$slot ne ""} { slot $slot }
if {$tap ne ""} { tap $tap -keep latchup }
island -wn 0 -wp 0.42 {
    sd   q0 x VPWR
    gate p0 -n - -p $clk -pcontact left@$pclk_at
    sd   q1 x sn
    gate p1 -n - -p rn -pcontact right
    sd   q2 x VPWR
    gate p2 -n - -p sn -pcontact left@gn
    sd   q3 x rn
    gate p3 -n - -p $clk -pcontact right@$pclk_at
    sd   q4 x VPWR
}
route met1 z   {b1 t1} {b3 t1}
route met1 xn  {b4 t1} {e1 t1}
route met1 yn  {b0 t1} {b0 t2} {e2 t2} {e2 t1}
route poly $clk {j1 t6} {j2 t6}
route li1  VPWR {f1 t6} {f1 VPWR}
route li1  sn  {e0 n} {e0 t3}
route li1  sn  {q1 p} {q1 gn} {p2 gn}
route li1  rn  {q3 p} {q3 gp} {p1 gp}
route li1  rn  {q3 gp} {q3 t1}
# the contact of MN1's gate (rn) on t6 comes down to t5 for the source's met1
if {$rn_at eq "t6"} { route li1  rn  {f0 t6} {f0 t5} }
