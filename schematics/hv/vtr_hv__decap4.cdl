* vtr_hv__decap4 -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* Decap gate length: l=2 on both devices below (the only place it is set).
.subckt vtr_hv__decap4 VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.485 l=2
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.975 l=2
.ends
