* vtr_hv__tap -- schematic written from the circuit (versatrack, template hv)
* W/L in um (combined models set scale=1u)
* no devices: layout ties VPB to VPWR and VNB to VGND
.subckt vtr_hv__tap VGND VPWR
.ends
