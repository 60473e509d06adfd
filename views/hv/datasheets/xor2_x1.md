# vtr_hv__xor2_x1

Exclusive OR, drive 1.

Function: **X = (!A&B) | (A&!B)**

Width: **12 sites** (area 23.4432 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__xor2_x1](../../../build/hv/pic/xor2_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| A | input | 9.71 / 9.79 | 9.59 / 9.67 |
| B | input | 9.45 / 9.41 | 9.30 / 9.26 |
| X | output | max load 63 fF | max load 44 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> X when !B | tt_025C_3v30 | 3.7 | 0.2615 | 0.2688 | 0.1925 | 0.0925 | - | - |
| A -> X when !B | tt_025C_3v30 | 27.2 | 0.6047 | 0.4495 | 0.6934 | 0.2893 | - | - |
| A -> X when !B | ss_100C_3v00 | 3.7 | 0.3583 | 0.3746 | 0.2659 | 0.1308 | - | - |
| A -> X when !B | ss_100C_3v00 | 27.2 | 0.8280 | 0.6192 | 0.9533 | 0.4061 | - | - |
| A -> X when B | tt_025C_3v30 | 3.7 | 0.1815 | 0.1482 | 0.1663 | 0.1510 | - | - |
| A -> X when B | tt_025C_3v30 | 27.2 | 0.5388 | 0.4037 | 0.6683 | 0.4884 | - | - |
| A -> X when B | ss_100C_3v00 | 3.7 | 0.2469 | 0.2156 | 0.2300 | 0.2257 | - | - |
| A -> X when B | ss_100C_3v00 | 27.2 | 0.7329 | 0.5890 | 0.9184 | 0.7249 | - | - |
| B -> X when !A | tt_025C_3v30 | 3.7 | 0.2211 | 0.2479 | 0.1656 | 0.0925 | - | - |
| B -> X when !A | tt_025C_3v30 | 27.2 | 0.5788 | 0.4286 | 0.6680 | 0.2890 | - | - |
| B -> X when !A | ss_100C_3v00 | 3.7 | 0.3028 | 0.3453 | 0.2293 | 0.1307 | - | - |
| B -> X when !A | ss_100C_3v00 | 27.2 | 0.7919 | 0.5907 | 0.9181 | 0.4054 | - | - |
| B -> X when A | tt_025C_3v30 | 3.7 | 0.2009 | 0.1578 | 0.1925 | 0.1510 | - | - |
| B -> X when A | tt_025C_3v30 | 27.2 | 0.5548 | 0.4131 | 0.6932 | 0.4880 | - | - |
| B -> X when A | ss_100C_3v00 | 3.7 | 0.2734 | 0.2309 | 0.2655 | 0.2255 | - | - |
| B -> X when A | ss_100C_3v00 | 27.2 | 0.7564 | 0.6041 | 0.9527 | 0.7247 | - | - |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| A | !B | tt_025C_3v30 | -0.03002 | 0.07445 |
| A | !B | ss_100C_3v00 | -0.02346 | 0.06027 |
| A | B | tt_025C_3v30 | -0.07445 | 0.03002 |
| A | B | ss_100C_3v00 | -0.06027 | 0.02346 |
| B | !A | tt_025C_3v30 | -0.03329 | 0.05717 |
| B | !A | ss_100C_3v00 | -0.02682 | 0.04629 |
| B | A | tt_025C_3v30 | -0.05717 | 0.03329 |
| B | A | ss_100C_3v00 | -0.04629 | 0.02682 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !A&!B | 0.02371 | 0.3162 |
| !A&B | 0.02371 | 0.3171 |
| A&!B | 0.02147 | 0.2902 |
| A&B | 7.616e-05 | 0.00404 |
| average | 0.01724 | 0.2319 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
