# vtr_hv__tiehi

Constant 1 for a gate input.

Function: **HI = 1**

Width: **5 sites** (area 9.7680 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__tiehi](../../../build/hv/pic/tiehi.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| HI | output | - | - |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| (any) | 8.701e-07 | 0 |
| average | 8.701e-07 | 0 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
