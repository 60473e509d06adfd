* vtr_hd__saffsym_x1 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* Modified SAFF (ISSCC 2000 TP 16.5, Fig 16.5.2): the same sense-amplifier first
* stage as saffnand_x1, and the symmetric output stage built from
*   Q   = S + !R*Q   and  Q = !R*(S+Q)      (S = !sn, R = !rn)
*   Q_N = R + !S*Q_N and  Q_N = !S*(R+Q_N)
* Outer drivers: MP5 (Q up, gate sn), MN7 (Q down, gate r), MP6 (Q_N up, gate rn),
* MN8 (Q_N down, gate s).  Keepers (small): MP7-MP10, MN9-MN12; the keeper of each
* branch is switched off by the same event that turns its opposing driver on.
* s and r (active-high set/reset) are made by two small inverters from sn and rn
* (reconstruction: the text names no other source for the nfet drivers' gates).
.subckt vtr_hd__saffsym_x1 CLK D VGND VNB VPB VPWR Q Q_N
* D inverter -> db
XMN0 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* sense amplifier
XMP1 sn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 sn rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 rn sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 rn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 sn rn x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 rn sn y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 x D z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 y db z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 x VPWR y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6A z CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6B z CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* s = !sn, r = !rn
XMN13 s sn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 s sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN14 r rn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 r rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* Q: driver up MP5 (sn), keeper up MP8(Q_N)-MP7(r); driver down MN7 (r), keeper down MN9(sn)-MN10(Q_N)
XMP5 Q sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP7 Q r kp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 kp1 Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 Q r VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 Q sn kn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 kn1 Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Q_N: driver up MP6 (rn), keeper up MP10(Q)-MP9(s); driver down MN8 (s), keeper down MN11(rn)-MN12(Q)
XMP6 Q_N rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP9 Q_N s kp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP10 kp2 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 Q_N s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 Q_N rn kn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 kn2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
