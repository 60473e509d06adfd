# vtr_hv__inv_x4

Inverter, drive 4.

Function: **Y = (!A)**

Width: **8 sites** (area 15.6288 um^2); nearest kit cell sky130_fd_sc_hvl__inv_4: 8 sites.

![layout of vtr_hv__inv_x4](../../../build/hv/pic/inv_x4.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| A | input | 19.10 / 19.12 | 18.77 / 18.79 |
| Y | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> Y | tt_025C_3v30 | 3.7 | 0.0551 | 0.0486 | 0.0342 | 0.0275 | 0.17476 | -0.07652 |
| A -> Y | tt_025C_3v30 | 27.2 | 0.1050 | 0.0915 | 0.1008 | 0.0784 | 0.31065 | -0.19515 |
| A -> Y | ss_100C_3v00 | 3.7 | 0.0666 | 0.0611 | 0.0432 | 0.0347 | 0.14370 | -0.06104 |
| A -> Y | ss_100C_3v00 | 27.2 | 0.1332 | 0.1196 | 0.1341 | 0.1089 | 0.25721 | -0.15821 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !A | 0.04735 | 0.6281 |
| A | 0.0001256 | 0.008316 |
| average | 0.02374 | 0.3182 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
