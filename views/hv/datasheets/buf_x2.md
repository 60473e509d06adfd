# vtr_hv__buf_x2

Buffer, drive 2.

Function: **X = (A)**

Width: **7 sites** (area 13.6752 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__buf_x2](../../../build/hv/pic/buf_x2.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| A | input | 5.15 / 5.14 | 5.06 / 5.06 |
| X | output | max load 200 fF | max load 190 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> X | tt_025C_3v30 | 3.7 | 0.1640 | 0.1768 | 0.0579 | 0.0537 | 0.09175 | 0.09326 |
| A -> X | tt_025C_3v30 | 27.2 | 0.2676 | 0.2738 | 0.1856 | 0.1524 | 0.22234 | -0.03209 |
| A -> X | ss_100C_3v00 | 3.7 | 0.2205 | 0.2368 | 0.0799 | 0.0744 | 0.07608 | 0.07615 |
| A -> X | ss_100C_3v00 | 27.2 | 0.3608 | 0.3695 | 0.2495 | 0.2124 | 0.18458 | -0.02653 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !A | 0.0119 | 0.1622 |
| A | 0.02371 | 0.3162 |
| average | 0.0178 | 0.2392 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
