# vtr_hd__decap4

Decoupling capacitor, 4 sites.

Physical cell (no logic function): decoupling capacitor.

Width: **4 sites** (area 5.0048 um^2); nearest kit cell sky130_fd_sc_hd__decap_4: 4 sites.

![layout of vtr_hd__decap4](../../../build/hd/pic/decap4.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| VGND, VPWR, VNB, VPB | supply | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| (any) | 0 | 0 |
| average | 0 | 0 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
