# vtr_hd__xor2_x1

Exclusive OR, drive 1.

Function: **X = (!A&B) | (A&!B)**

Width: **8 sites** (area 10.0096 um^2); nearest kit cell sky130_fd_sc_hd__xor2_1: 7 sites.

![layout of vtr_hd__xor2_x1](../../../build/hd/pic/xor2_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| A | input | 5.55 / 5.63 | 5.50 / 5.56 |
| B | input | 5.07 / 5.06 | 4.98 / 4.96 |
| X | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> X when !B | tt_025C_1v80 | 3.7 | 0.1864 | 0.1840 | 0.1644 | 0.0509 | 0.01747 | 0.01618 |
| A -> X when !B | tt_025C_1v80 | 27.2 | 0.5522 | 0.2839 | 0.6729 | 0.1570 | 0.05523 | -0.02201 |
| A -> X when !B | ss_100C_1v60 | 3.7 | 0.2723 | 0.2710 | 0.2346 | 0.0752 | 0.01414 | 0.01316 |
| A -> X when !B | ss_100C_1v60 | 27.2 | 0.7987 | 0.4171 | 0.9534 | 0.2338 | 0.04375 | -0.01703 |
| A -> X when B | tt_025C_1v80 | 3.7 | 0.1589 | 0.0722 | 0.1450 | 0.0621 | 0.02273 | -0.00703 |
| A -> X when B | tt_025C_1v80 | 27.2 | 0.5345 | 0.2114 | 0.6555 | 0.2454 | 0.05943 | -0.04488 |
| A -> X when B | ss_100C_1v60 | 3.7 | 0.2239 | 0.1097 | 0.2076 | 0.1024 | 0.01796 | -0.00523 |
| A -> X when B | ss_100C_1v60 | 27.2 | 0.7653 | 0.3349 | 0.9282 | 0.3975 | 0.04811 | -0.03501 |
| B -> X when !A | tt_025C_1v80 | 3.7 | 0.1629 | 0.1671 | 0.1448 | 0.0508 | 0.01389 | 0.01321 |
| B -> X when !A | tt_025C_1v80 | 27.2 | 0.5373 | 0.2636 | 0.6555 | 0.1574 | 0.05048 | -0.02405 |
| B -> X when !A | ss_100C_1v60 | 3.7 | 0.2372 | 0.2472 | 0.2074 | 0.0751 | 0.01133 | 0.01079 |
| B -> X when !A | ss_100C_1v60 | 27.2 | 0.7754 | 0.3922 | 0.9281 | 0.2336 | 0.04138 | -0.01915 |
| B -> X when A | tt_025C_1v80 | 3.7 | 0.1803 | 0.0784 | 0.1644 | 0.0633 | 0.02361 | -0.00495 |
| B -> X when A | tt_025C_1v80 | 27.2 | 0.5537 | 0.2177 | 0.6727 | 0.2454 | 0.06204 | -0.04275 |
| B -> X when A | ss_100C_1v60 | 3.7 | 0.2545 | 0.1212 | 0.2344 | 0.1030 | 0.01856 | -0.00368 |
| B -> X when A | ss_100C_1v60 | 27.2 | 0.7937 | 0.3463 | 0.9531 | 0.3975 | 0.04873 | -0.03348 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !A&!B | 0.003126 | 0.01429 |
| !A&B | 0.003126 | 0.01537 |
| A&!B | 0.0005061 | 0.01727 |
| A&B | 0.002931 | 0.01186 |
| average | 0.002422 | 0.0147 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
