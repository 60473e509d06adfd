* vtr_hv__xor2_x1 -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* X = !((A&B) | n1), n1 = NOR2(A,B)
.subckt vtr_hv__xor2_x1 A B VGND VNB VPB VPWR X
* NOR2 -> n1
XMP0 m1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP1 n1 B m1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
* AOI21 -> X
XMN2 X A m2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 m2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP2 m3 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 m3 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP4 X n1 m3 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
