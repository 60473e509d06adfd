* vtr_hd__pufsa_x1 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* Identity bit: the sense amplifier of the SAFFs (SAFF paper, Fig 16.5.1, first stage)
* with both input gates on VPWR, so that a rising CLK resolves sn/rn by mismatch alone;
* s = !sn and r = !rn (two inverters: the sense nodes' only load outside the amplifier,
* the same whatever bit is stored) set and reset a NOR S-R latch that holds the bit
* while CLK is low (sn = rn = 1, s = r = 0).  Q = 1 when sn falls (the MN3 side wins).
.subckt vtr_hd__pufsa_x1 CLK VGND VNB VPB VPWR Q Q_N
* sense amplifier
XMP1 sn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 sn rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 rn sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 rn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 sn rn x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 rn sn y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 x VPWR z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 y VPWR z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 x VPWR y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6A z CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6B z CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* s = !sn, r = !rn
XMN13 s sn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 s sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN14 r rn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 r rn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* NOR a: Q = !(r | Q_N)
XMN7 Q r VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 pa r VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP6 Q Q_N pa VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* NOR b: Q_N = !(Q | s)
XMN9 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 Q_N s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP7 pb Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP8 Q_N s pb VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
