fragment srinv {}
# r = !rn and s = !sn: two inverters sharing a VGND/VPWR column (n 0.6462 / p 0.65 relative,
# their gate contacts on gn and gp), the set and reset that a latch after the sense amplifier
# takes instead of the sense nodes themselves (saffscan_x1, pufsa_x1).  Columns i0..i4; the
# source declares s and r and routes rn to i1 and sn to i3.
island -wn 0.6462 -wp 0.65 {
    sd   i0 r r
    gate i1 rn -contact center@gn
    sd   i2 VGND VPWR
    gate i3 sn -contact center@gp
    sd   i4 s s
}
