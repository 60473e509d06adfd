# vtr_hd__tielo

Constant 0 for a gate input.

Function: **LO = 0**

Width: **3 sites** (area 3.7536 um^2); nearest kit cell sky130_fd_sc_hd__conb_1: 3 sites.

![layout of vtr_hd__tielo](../../../build/hd/pic/tielo.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| LO | output | - | - |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| (any) | 0 | 0 |
| average | 0 | 0 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
