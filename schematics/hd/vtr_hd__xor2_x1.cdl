* vtr_hd__xor2_x1 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* X = !((A&B) | n1), n1 = NOR2(A,B)
.subckt vtr_hd__xor2_x1 A B VGND VNB VPB VPWR X
* NOR2 -> n1
XMP0 m1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 n1 B m1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* AOI21 -> X
XMN2 X A m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 m2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 m3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 m3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP4 X n1 m3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
