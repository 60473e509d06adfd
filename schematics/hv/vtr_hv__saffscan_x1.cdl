* vtr_hv__saffscan_x1 -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* Single-ended SAFF with multiplexed scan and asynchronous reset (ISSCC 2000
* TP 16.5, Fig 16.5.3), reconstructed: the single data input is buffered into a
* true/complement pair (dm, dmb) that feeds the sense amplifier of Fig 16.5.2,
* followed by the symmetric output stage of Fig 16.5.2 with reset added.
*   dmb = !(RESET_B & (SCE ? SCD : D))   (one complex gate), dm = !dmb
* RESET_B=0: data forced to 0 (the sense amplifier, if clocked, resolves to
* reset), MPR0 pulls sn high (flips a stored set while CLK is high), the output
* stage forces Q=0 (MNR1) and Q_N=1 (MPR1); the keepers need no cut-off: each
* loses its fight (MNR1 n 0.42 against two p 0.65 in series; MPR1 p 0.65 against
* two n 0.42 in series) and is then off (its Q or Q_N gate has switched).
* Sizes follow the layout (cells/saffscan_x1.tcl): every CMOS island is n 0.42 /
* p 0.65 (split-gate contacts on the rows between the halves), the tail and input
* pair n 0.65, the precharge/cross-coupled pfets 0.42.  (A first version had series cut-off devices
* MPR2/MNR2; their floating stack nodes went 0.26 V beyond the rails and stopped
* ngspice with "timestep too small"; removed.)
* The leaker MN5 gets a series nfet MN5R (gate RESET_B): without it the leaker path
* holds sn low against MPR0 when reset comes while CLK is high (seen in simulation).
* hv: the layout holds a well-tap column (the cell is wider than the template's
* latch-up span, docs/hv.md): bodies tie to VPWR/VGND, no VPB/VNB pins.
.subckt vtr_hv__saffscan_x1 CLK D SCD SCE RESET_B VGND VPWR Q Q_N
* sceb = !SCE, rst = !RESET_B
XMN20 sceb SCE VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMP20 sceb SCE VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMN21 rst RESET_B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMP21 rst RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
* complex gate dmb: n = RESET_B -- (D--sceb || SCD--SCE); p = RESET_B || ((D|sceb) -- (SCD|SCE))
XMN22 dmb RESET_B na VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN23 na D nb VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN24 nb sceb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN25 na SCD nc VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN26 nc SCE VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMP22 dmb RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP23 pa D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP24 pa sceb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP25 dmb SCD pa VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP26 dmb SCE pa VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
* dm = !dmb
XMN27 dm dmb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMP27 dm dmb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
* sense amplifier (input pair on dm/dmb) + reset pull-up on sn
XMP1 sn CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.5
XMP2 sn rn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.5
XMP3 rn sn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.5
XMP4 rn CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.63 l=0.5
XMPR0 sn RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMN1 sn rn x VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN2 rn sn y VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN3 x dm z VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 y dmb z VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5 x VPWR x5 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN5R x5 RESET_B y VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN6A z CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN6B z CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
* s = !sn, r = !rn
XMN13 s sn VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMP11 s sn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMN14 r rn VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMP12 r rn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
* Q: driver up MP5 (sn); keeper up MP8(Q_N)-MP7(r); driver down MN7 (r),
*    reset down MNR1 (rst); keeper down MN9(sn)-MN10(Q_N)
XMP5 Q sn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP7 Q r kp1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP8 kp1 Q_N VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMN7 Q r VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMNR1 Q rst VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN9 Q sn kn1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN10 kn1 Q_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
* Q_N: driver up MP6 (rn), reset up MPR1 (RESET_B); keeper up MP10(Q)-MP9(s);
*      driver down MN8 (s); keeper down MN11(rn)-MN12(Q)
XMP6 Q_N rn VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMPR1 Q_N RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP9 Q_N s kp2 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMP10 kp2 Q VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMN8 Q_N s VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN11 Q_N rn kn2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
XMN12 kn2 Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.48 l=0.5
.ends
