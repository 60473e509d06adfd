# vtr_hv__inv_x1

Inverter, drive 1.

Function: **Y = (!A)**

Width: **3 sites** (area 5.8608 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__inv_x1](../../../build/hv/pic/inv_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| A | input | 4.93 / 4.93 | 4.84 / 4.84 |
| Y | output | max load 122 fF | max load 91 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> Y | tt_025C_3v30 | 3.7 | 0.0790 | 0.0693 | 0.0686 | 0.0528 | 0.06379 | -0.03013 |
| A -> Y | tt_025C_3v30 | 27.2 | 0.2664 | 0.2290 | 0.3362 | 0.2607 | 0.19405 | -0.15574 |
| A -> Y | ss_100C_3v00 | 3.7 | 0.1007 | 0.0914 | 0.0928 | 0.0746 | 0.05306 | -0.02392 |
| A -> Y | ss_100C_3v00 | 27.2 | 0.3491 | 0.3087 | 0.4506 | 0.3650 | 0.15995 | -0.12790 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !A | 0.01184 | 0.158 |
| A | 3.137e-05 | 0.002165 |
| average | 0.005935 | 0.08009 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
