* vtr_hv__tielo -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* A diode-connected pfet holds n1 about one threshold below VPWR; the nfet
* gated by n1 holds LO at VGND.  No gate is tied to a rail.
.subckt vtr_hv__tielo VGND VNB VPB VPWR LO
XMP0 n1 n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=0.5
XMN0 LO n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends
