* vtr_hd__fill2 -- schematic written from the circuit (versatrack, template hd)
* W/L in um (combined models set scale=1u)
* no devices
.subckt vtr_hd__fill2 VGND VNB VPB VPWR
.ends
