* vtr_hd__decap4 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* Decap gate length: l=0.6 on both devices below (the only place it is set).
.subckt vtr_hd__decap4 VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.6
.ends
