* vtr_hd__saffnand_x1 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* Classic SAFF (ISSCC 2000 TP 16.5, Fig 16.5.1): StrongARM sense-amplifier first
* stage with the always-on equalizing (leaker) nfet, NAND S-R latch second stage.
* D's complement db is made inside (one inverter).  sn/rn = S_bar/R_bar (active low,
* precharged high while CLK is low); D=1 at the rising CLK edge pulls sn low -> Q=1.
.subckt vtr_hd__saffnand_x1 CLK D VGND VNB VPB VPWR Q Q_N
* D inverter -> db
XMN0 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* sense amplifier: precharge MP1/MP4, cross-coupled MP2/MP3 MN1/MN2,
* input pair MN3/MN4, leaker MN5 (gate VPWR), clocked tail MN6 (two fingers)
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
* NAND S-R latch: Q = NAND(sn, Q_N), Q_N = NAND(rn, Q)
XMP5 Q sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP6 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN7 Q sn m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 m1 Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 Q_N rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP8 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN9 Q_N rn m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 m2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
