# vtr_hv__inv_x1

Inverter, drive 1.

Function: **Y = (!A)**

Width: **3 sites** (area 5.8608 um^2); nearest kit cell sky130_fd_sc_hvl__inv_1: 3 sites.

![layout of vtr_hv__inv_x1](../../../build/hv/pic/inv_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| A | input | 4.92 / 4.93 | 4.85 / 4.84 |
| Y | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> Y | tt_025C_3v30 | 3.7 | 0.0789 | 0.0693 | 0.0687 | 0.0530 | 0.06378 | -0.03014 |
| A -> Y | tt_025C_3v30 | 27.2 | 0.2661 | 0.2289 | 0.3358 | 0.2604 | 0.19423 | -0.15573 |
| A -> Y | ss_100C_3v00 | 3.7 | 0.1006 | 0.0913 | 0.0928 | 0.0746 | 0.05307 | -0.02392 |
| A -> Y | ss_100C_3v00 | 27.2 | 0.3488 | 0.3085 | 0.4499 | 0.3647 | 0.16003 | -0.12789 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !A | 0.01184 | 0.158 |
| A | 3.138e-05 | 0.002165 |
| average | 0.005935 | 0.08009 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
