# vtr_hd__tiehi

Constant 1 for a gate input.

Function: **HI = 1**

Width: **3 sites** (area 3.7536 um^2); nearest kit cell sky130_fd_sc_hd__conb_1: 3 sites.

![layout of vtr_hd__tiehi](../../../build/hd/pic/tiehi.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| HI | output | - | - |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| (any) | 0 | 0 |
| average | 0 | 0 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
