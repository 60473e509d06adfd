* vtr_hd__dfftg_x1 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* Static positive-edge transmission-gate master-slave flip-flop (the TG M-S
* reference of the SAFF paper), local clock inverters ckb = !CLK, cki = !ckb.
* Master transparent while CLK is low (TG1), holds through inv + TG2 while high;
* slave transparent while CLK is high (TG3), holds through inv + TG4 while low.
*   db = !D, m1 = db, m2 = !m1, s1 = m2, s2 = !s1, Q = !s2 = D
.subckt vtr_hd__dfftg_x1 CLK D VGND VNB VPB VPWR Q
* clock inverters
XMN0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN1 cki ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 cki ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* input inverter
XMN2 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* master: TG1 (on CLK low), forward inverter, feedback inverter, TG2 (on CLK high)
XMN3 m1 ckb db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 m1 cki db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN5 mf m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 mf m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 m1 cki mf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 m1 ckb mf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: TG3 (on CLK high), forward inverter, feedback inverter, TG4 (on CLK low)
XMN7 s1 cki m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 s1 ckb m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN9 sf s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 sf s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 s1 ckb sf VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 s1 cki sf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter (1x drive like inv_x1)
XMN11 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP11 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
