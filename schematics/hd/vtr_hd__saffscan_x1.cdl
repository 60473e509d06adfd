* vtr_hd__saffscan_x1 -- schematic written from the circuit (versatrack, template hd)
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
.subckt vtr_hd__saffscan_x1 CLK D SCD SCE RESET_B VGND VNB VPB VPWR Q Q_N
* sceb = !SCE, rst = !RESET_B
XMN20 sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN21 rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP21 rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* complex gate dmb: n = RESET_B -- (D--sceb || SCD--SCE); p = RESET_B || ((D|sceb) -- (SCD|SCE))
XMN22 dmb RESET_B na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN23 na D nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 nb sceb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN25 na SCD nc VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN26 nc SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP22 dmb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP23 pa D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP24 pa sceb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP25 dmb SCD pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP26 dmb SCE pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* dm = !dmb
XMN27 dm dmb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP27 dm dmb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* sense amplifier (input pair on dm/dmb) + reset pull-up on sn
XMP1 sn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 sn rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 rn sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 rn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPR0 sn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN1 sn rn x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 rn sn y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 x dm z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 y dmb z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 x VPWR x5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5R x5 RESET_B y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6A z CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6B z CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* s = !sn, r = !rn
XMN13 s sn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 s sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN14 r rn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 r rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* Q: driver up MP5 (sn); keeper up MP8(Q_N)-MP7(r); driver down MN7 (r),
*    reset down MNR1 (rst); keeper down MN9(sn)-MN10(Q_N)
XMP5 Q sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP7 Q r kp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP8 kp1 Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN7 Q r VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNR1 Q rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 Q sn kn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 kn1 Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Q_N: driver up MP6 (rn), reset up MPR1 (RESET_B); keeper up MP10(Q)-MP9(s);
*      driver down MN8 (s); keeper down MN11(rn)-MN12(Q)
XMP6 Q_N rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMPR1 Q_N RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP9 Q_N s kp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP10 kp2 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN8 Q_N s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 Q_N rn kn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 kn2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
