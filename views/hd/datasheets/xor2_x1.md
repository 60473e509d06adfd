# vtr_hd__xor2_x1

Exclusive OR, drive 1.

Function: **X = (!A&B) | (A&!B)**

Width: **8 sites** (area 10.0096 um^2); nearest kit cell sky130_fd_sc_hd__xor2_1: 7 sites.

![layout of vtr_hd__xor2_x1](../../../build/hd/pic/xor2_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| A | input | 5.56 / 5.63 | 5.50 / 5.57 |
| B | input | 5.08 / 5.06 | 4.98 / 4.96 |
| X | output | max load 64 fF | max load 44 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> X when !B | tt_025C_1v80 | 3.7 | 0.1864 | 0.1842 | 0.1645 | 0.0506 | 0.01747 | 0.01619 |
| A -> X when !B | tt_025C_1v80 | 27.2 | 0.5525 | 0.2842 | 0.6735 | 0.1571 | 0.05523 | -0.02201 |
| A -> X when !B | ss_100C_1v60 | 3.7 | 0.2723 | 0.2711 | 0.2350 | 0.0752 | 0.01414 | 0.01316 |
| A -> X when !B | ss_100C_1v60 | 27.2 | 0.7990 | 0.4186 | 0.9548 | 0.2338 | 0.04411 | -0.01716 |
| A -> X when B | tt_025C_1v80 | 3.7 | 0.1591 | 0.0723 | 0.1451 | 0.0619 | 0.02273 | -0.00702 |
| A -> X when B | tt_025C_1v80 | 27.2 | 0.5349 | 0.2114 | 0.6567 | 0.2455 | 0.05946 | -0.04487 |
| A -> X when B | ss_100C_1v60 | 3.7 | 0.2242 | 0.1098 | 0.2080 | 0.1024 | 0.01796 | -0.00523 |
| A -> X when B | ss_100C_1v60 | 27.2 | 0.7661 | 0.3349 | 0.9294 | 0.3979 | 0.04842 | -0.03498 |
| B -> X when !A | tt_025C_1v80 | 3.7 | 0.1629 | 0.1671 | 0.1449 | 0.0506 | 0.01388 | 0.01320 |
| B -> X when !A | tt_025C_1v80 | 27.2 | 0.5376 | 0.2638 | 0.6566 | 0.1574 | 0.05051 | -0.02406 |
| B -> X when !A | ss_100C_1v60 | 3.7 | 0.2374 | 0.2472 | 0.2078 | 0.0751 | 0.01133 | 0.01078 |
| B -> X when !A | ss_100C_1v60 | 27.2 | 0.7757 | 0.3935 | 0.9290 | 0.2335 | 0.04168 | -0.01926 |
| B -> X when A | tt_025C_1v80 | 3.7 | 0.1803 | 0.0785 | 0.1647 | 0.0633 | 0.02361 | -0.00495 |
| B -> X when A | tt_025C_1v80 | 27.2 | 0.5542 | 0.2177 | 0.6739 | 0.2455 | 0.06205 | -0.04271 |
| B -> X when A | ss_100C_1v60 | 3.7 | 0.2545 | 0.1212 | 0.2348 | 0.1030 | 0.01857 | -0.00368 |
| B -> X when A | ss_100C_1v60 | 27.2 | 0.7943 | 0.3464 | 0.9544 | 0.3977 | 0.04908 | -0.03344 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !A&!B | 0.003126 | 0.01429 |
| !A&B | 0.003126 | 0.01537 |
| A&!B | 0.0005063 | 0.01727 |
| A&B | 0.002932 | 0.01186 |
| average | 0.002423 | 0.0147 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
