# vtr_hv__inv_x4

Inverter, drive 4.

Function: **Y = (!A)**

Width: **8 sites** (area 15.6288 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__inv_x4](../../../build/hv/pic/inv_x4.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| A | input | 19.12 / 19.12 | 18.78 / 18.78 |
| Y | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> Y | tt_025C_3v30 | 3.7 | 0.0552 | 0.0486 | 0.0342 | 0.0274 | 0.17502 | -0.07641 |
| A -> Y | tt_025C_3v30 | 27.2 | 0.1051 | 0.0915 | 0.1009 | 0.0783 | 0.31040 | -0.19512 |
| A -> Y | ss_100C_3v00 | 3.7 | 0.0666 | 0.0611 | 0.0432 | 0.0345 | 0.14384 | -0.06095 |
| A -> Y | ss_100C_3v00 | 27.2 | 0.1333 | 0.1196 | 0.1342 | 0.1090 | 0.25699 | -0.15821 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !A | 0.04735 | 0.6281 |
| A | 0.0001258 | 0.008316 |
| average | 0.02374 | 0.3182 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
