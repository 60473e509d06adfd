* vtr_hv__fill1 -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* no devices
.subckt vtr_hv__fill1 VGND VNB VPB VPWR
.ends
