# vtr_hv__tap

Well tap, VPWR to n-well and VGND to p-substrate.

Physical cell (no logic function): well tap.

Width: **2 sites** (area 3.9072 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__tap](../../../build/hv/pic/tap.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| VGND, VPWR | supply | - | - |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| (any) | 0 | 0 |
| average | 0 | 0 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
