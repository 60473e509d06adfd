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
| A -> X when !B | tt_025C_1v80 | 3.7 | 0.1864 | 0.1842 | 0.1645 | 0.0506 | - | - |
| A -> X when !B | tt_025C_1v80 | 27.2 | 0.5525 | 0.2842 | 0.6735 | 0.1571 | - | - |
| A -> X when !B | ss_100C_1v60 | 3.7 | 0.2723 | 0.2711 | 0.2350 | 0.0752 | - | - |
| A -> X when !B | ss_100C_1v60 | 27.2 | 0.7990 | 0.4186 | 0.9548 | 0.2338 | - | - |
| A -> X when B | tt_025C_1v80 | 3.7 | 0.1591 | 0.0723 | 0.1451 | 0.0619 | - | - |
| A -> X when B | tt_025C_1v80 | 27.2 | 0.5349 | 0.2114 | 0.6567 | 0.2455 | - | - |
| A -> X when B | ss_100C_1v60 | 3.7 | 0.2242 | 0.1098 | 0.2080 | 0.1024 | - | - |
| A -> X when B | ss_100C_1v60 | 27.2 | 0.7661 | 0.3349 | 0.9294 | 0.3979 | - | - |
| B -> X when !A | tt_025C_1v80 | 3.7 | 0.1629 | 0.1671 | 0.1449 | 0.0506 | - | - |
| B -> X when !A | tt_025C_1v80 | 27.2 | 0.5376 | 0.2638 | 0.6566 | 0.1574 | - | - |
| B -> X when !A | ss_100C_1v60 | 3.7 | 0.2374 | 0.2472 | 0.2078 | 0.0751 | - | - |
| B -> X when !A | ss_100C_1v60 | 27.2 | 0.7757 | 0.3935 | 0.9290 | 0.2335 | - | - |
| B -> X when A | tt_025C_1v80 | 3.7 | 0.1803 | 0.0785 | 0.1647 | 0.0633 | - | - |
| B -> X when A | tt_025C_1v80 | 27.2 | 0.5542 | 0.2177 | 0.6739 | 0.2455 | - | - |
| B -> X when A | ss_100C_1v60 | 3.7 | 0.2545 | 0.1212 | 0.2348 | 0.1030 | - | - |
| B -> X when A | ss_100C_1v60 | 27.2 | 0.7943 | 0.3464 | 0.9544 | 0.3977 | - | - |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| A | !B | tt_025C_1v80 | -0.00274 | 0.01145 |
| A | !B | ss_100C_1v60 | -0.00203 | 0.00898 |
| A | B | tt_025C_1v80 | -0.01145 | 0.00274 |
| A | B | ss_100C_1v60 | -0.00898 | 0.00203 |
| B | !A | tt_025C_1v80 | -0.00502 | 0.00905 |
| B | !A | ss_100C_1v60 | -0.00371 | 0.00711 |
| B | A | tt_025C_1v80 | -0.00905 | 0.00502 |
| B | A | ss_100C_1v60 | -0.00711 | 0.00371 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !A&!B | 0.003126 | 0.01429 |
| !A&B | 0.003126 | 0.01537 |
| A&!B | 0.0005063 | 0.01727 |
| A&B | 0.002932 | 0.01186 |
| average | 0.002423 | 0.0147 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
