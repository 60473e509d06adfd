* vtr_hd__tielo -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* A diode-connected pfet holds n1 about one threshold below VPWR; the nfet
* gated by n1 holds LO at VGND.  No gate is tied to a rail.
.subckt vtr_hd__tielo VGND VNB VPB VPWR LO
XMP0 n1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN0 LO n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
