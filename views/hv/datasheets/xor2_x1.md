# vtr_hv__xor2_x1

Exclusive OR, drive 1.

Function: **X = (!A&B) | (A&!B)**

Width: **12 sites** (area 23.4432 um^2); nearest kit cell sky130_fd_sc_hvl__xor2_1: 11 sites.

![layout of vtr_hv__xor2_x1](../../../build/hv/pic/xor2_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| A | input | 9.72 / 9.79 | 9.61 / 9.67 |
| B | input | 9.46 / 9.41 | 9.31 / 9.25 |
| X | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> X when !B | tt_025C_3v30 | 3.7 | 0.2614 | 0.2687 | 0.1922 | 0.0926 | 0.06107 | 0.11256 |
| A -> X when !B | tt_025C_3v30 | 27.2 | 0.6043 | 0.4490 | 0.6927 | 0.2891 | 0.18746 | -0.01660 |
| A -> X when !B | ss_100C_3v00 | 3.7 | 0.3581 | 0.3741 | 0.2655 | 0.1306 | 0.05303 | 0.09190 |
| A -> X when !B | ss_100C_3v00 | 27.2 | 0.8276 | 0.6158 | 0.9517 | 0.4060 | 0.15319 | -0.01281 |
| A -> X when B | tt_025C_3v30 | 3.7 | 0.1814 | 0.1481 | 0.1662 | 0.1509 | 0.11874 | -0.03839 |
| A -> X when B | tt_025C_3v30 | 27.2 | 0.5383 | 0.4035 | 0.6676 | 0.4877 | 0.24959 | -0.16508 |
| A -> X when B | ss_100C_3v00 | 3.7 | 0.2449 | 0.2155 | 0.2299 | 0.2253 | 0.09708 | -0.02943 |
| A -> X when B | ss_100C_3v00 | 27.2 | 0.7315 | 0.5888 | 0.9171 | 0.7242 | 0.20265 | -0.13422 |
| B -> X when !A | tt_025C_3v30 | 3.7 | 0.2211 | 0.2478 | 0.1654 | 0.0925 | 0.04696 | 0.09183 |
| B -> X when !A | tt_025C_3v30 | 27.2 | 0.5785 | 0.4282 | 0.6676 | 0.2887 | 0.17803 | -0.03603 |
| B -> X when !A | ss_100C_3v00 | 3.7 | 0.3026 | 0.3437 | 0.2293 | 0.1306 | 0.03953 | 0.07574 |
| B -> X when !A | ss_100C_3v00 | 27.2 | 0.7914 | 0.5877 | 0.9171 | 0.4055 | 0.14543 | -0.02880 |
| B -> X when A | tt_025C_3v30 | 3.7 | 0.2008 | 0.1578 | 0.1923 | 0.1509 | 0.11397 | -0.02312 |
| B -> X when A | tt_025C_3v30 | 27.2 | 0.5542 | 0.4130 | 0.6924 | 0.4877 | 0.24376 | -0.15010 |
| B -> X when A | ss_100C_3v00 | 3.7 | 0.2712 | 0.2309 | 0.2652 | 0.2251 | 0.09328 | -0.01749 |
| B -> X when A | ss_100C_3v00 | 27.2 | 0.7549 | 0.6039 | 0.9513 | 0.7242 | 0.19814 | -0.12249 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !A&!B | 0.02371 | 0.3162 |
| !A&B | 0.02371 | 0.3171 |
| A&!B | 0.02147 | 0.2902 |
| A&B | 7.685e-05 | 0.00404 |
| average | 0.01724 | 0.2319 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
