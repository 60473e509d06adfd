# vtr_hd__tap

Well tap, VPWR to n-well and VGND to p-substrate.

Physical cell (no logic function): well tap.

Width: **1 sites** (area 1.2512 um^2); nearest kit cell sky130_fd_sc_hd__tapvpwrvgnd_1: 1 sites.

![layout of vtr_hd__tap](../../../build/hd/pic/tap.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| VGND, VPWR | supply | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| (any) | 0 | 0 |
| average | 0 | 0 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
