* vtr_hv__inv_x4 -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
.subckt vtr_hv__inv_x4 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
