# vtr_hd__inv_x4

Inverter, drive 4.

Function: **Y = (!A)**

Width: **5 sites** (area 6.2560 um^2); nearest kit cell sky130_fd_sc_hd__inv_4: 5 sites.

![layout of vtr_hd__inv_x4](../../../build/hd/pic/inv_x4.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| A | input | 9.74 / 9.73 | 9.53 / 9.53 |
| Y | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> Y | tt_025C_1v80 | 3.7 | 0.0498 | 0.0307 | 0.0279 | 0.0180 | 0.03111 | -0.01226 |
| A -> Y | tt_025C_1v80 | 27.2 | 0.0995 | 0.0568 | 0.0952 | 0.0432 | 0.07055 | -0.04863 |
| A -> Y | ss_100C_1v60 | 3.7 | 0.0610 | 0.0416 | 0.0353 | 0.0205 | 0.02510 | -0.00900 |
| A -> Y | ss_100C_1v60 | 27.2 | 0.1289 | 0.0757 | 0.1280 | 0.0616 | 0.05634 | -0.03781 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !A | 0.0008299 | 0.02097 |
| A | 0.01084 | 0.006371 |
| average | 0.005835 | 0.01367 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
