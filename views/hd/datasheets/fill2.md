# vtr_hd__fill2

Filler, 2 site(s).

Physical cell (no logic function): filler.

Width: **2 sites** (area 2.5024 um^2); nearest kit cell sky130_fd_sc_hd__fill_2: 2 sites.

![layout of vtr_hd__fill2](../../../build/hd/pic/fill2.png)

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
