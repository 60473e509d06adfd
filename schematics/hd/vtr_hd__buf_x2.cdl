* vtr_hd__buf_x2 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* Stage 1 (A -> an): one inverter n 0.65 / p 1.0, sharing the diffusion island
* (and so its width) with stage 2 (an -> X): two fingers n 0.65 / p 1.0.
.subckt vtr_hd__buf_x2 A VGND VNB VPB VPWR X
XMN0 an A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 X an VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 X an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
