# vtr_hd__inv_x1

Inverter, drive 1.

Function: **Y = (!A)**

Width: **3 sites** (area 3.7536 um^2); nearest kit cell sky130_fd_sc_hd__inv_1: 3 sites.

![layout of vtr_hd__inv_x1](../../../build/hd/pic/inv_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| A | input | 2.58 / 2.58 | 2.53 / 2.53 |
| Y | output | max load 126 fF | max load 95 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> Y | tt_025C_1v80 | 3.7 | 0.0735 | 0.0435 | 0.0604 | 0.0288 | 0.01329 | -0.00676 |
| A -> Y | tt_025C_1v80 | 27.2 | 0.2614 | 0.1277 | 0.3284 | 0.1373 | 0.05178 | -0.04451 |
| A -> Y | ss_100C_1v60 | 3.7 | 0.0949 | 0.0577 | 0.0828 | 0.0392 | 0.01072 | -0.00513 |
| A -> Y | ss_100C_1v60 | 27.2 | 0.3515 | 0.1826 | 0.4432 | 0.2061 | 0.04099 | -0.03501 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !A | 0.0002082 | 0.00658 |
| A | 0.002711 | 0.003809 |
| average | 0.00146 | 0.005195 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
