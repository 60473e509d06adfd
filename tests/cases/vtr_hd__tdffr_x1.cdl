* vtr_hd__tdffr_x1 -- TEST schematic written from the circuit (not a library cell): positive-edge
* transmission-gate master-slave D flip-flop with asynchronous active-low RESET_B,
* used only to exercise the sequential paths of char/vchar.py (clock-to-Q, setup/hold,
* recovery/removal, clear arcs) before the library has a flip-flop of its own.
* W/L in um (combined models set scale=1u).
.subckt vtr_hd__tdffr_x1 CLK D RESET_B VGND VNB VPB VPWR Q Q_N
* clock buffers: ckn = !CLK, ckp = CLK
XC0 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC1 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XC2 ckp ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XC3 ckp ckn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* reset inverter: r = !RESET_B
XR0 r RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1 r RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* master: TG1 (on while CLK=0) D -> m1; m2 = NAND(m1, RESET_B); feedback !m2 -> m1 via TG2 (on while CLK=1)
XT1N D ckn m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XT1P D ckp m1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XM0 m2 m1 x1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM1 x1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XM3 m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XM4 m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM5 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT2N m3 ckp m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2P m3 ckn m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: TG3 (on while CLK=1) m2 -> s1; s2 = NOR(s1, r); feedback !s2 -> s1 via TG4 (on while CLK=0)
XT3N m2 ckp s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XT3P m2 ckn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XS0 s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS1 s2 r VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS2 y1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XS3 s2 r y1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XS4 s3 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XS5 s3 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XT4N s3 ckn s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT4P s3 ckp s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* outputs: Q_N = !s2, Q = !(!s2) through its own inverter pair
XO0 Q_N s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XO1 Q_N s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XO2 qb s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XO3 qb s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XO4 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XO5 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
