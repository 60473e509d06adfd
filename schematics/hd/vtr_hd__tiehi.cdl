* vtr_hd__tiehi -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* Diode-connected nfets hold n1 about one threshold above VGND (no current
* flows once settled); two pfets gated by n1 hold HI at VPWR.  No gate is
* tied to a rail.
.subckt vtr_hd__tiehi VGND VNB VPB VPWR HI
XMN0 n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
