# vtr_hv__tielo

Constant 0 for a gate input.

Function: **LO = 0**

Width: **3 sites** (area 5.8608 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__tielo](../../../build/hv/pic/tielo.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| LO | output | - | - |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| (any) | 0 | 0 |
| average | 0 | 0 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
