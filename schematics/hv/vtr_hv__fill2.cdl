* vtr_hv__fill2 -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* no devices
.subckt vtr_hv__fill2 VGND VNB VPB VPWR
.ends
