* vtr_hv__tiehi -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* Diode-connected nfets hold n1 about one threshold above VGND (no current
* flows once settled); two pfets gated by n1 hold HI at VPWR.  No gate is
* tied to a rail.
.subckt vtr_hv__tiehi VGND VNB VPB VPWR HI
XMN0 n1 n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.485 l=0.5
XMN1 n1 n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.485 l=0.5
XMP0 HI n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP1 HI n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
