# vtr_hd__buf_x2

Buffer, drive 2.

Function: **X = (A)**

Width: **5 sites** (area 6.2560 um^2); nearest kit cell sky130_fd_sc_hd__buf_2: 4 sites.

![layout of vtr_hd__buf_x2](../../../build/hd/pic/buf_x2.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| A | input | 2.73 / 2.73 | 2.68 / 2.68 |
| X | output | max load 200 fF | max load 189 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| A -> X | tt_025C_1v80 | 3.7 | 0.0911 | 0.1159 | 0.0385 | 0.0272 | 0.01861 | 0.01324 |
| A -> X | tt_025C_1v80 | 27.2 | 0.1870 | 0.1685 | 0.1743 | 0.0810 | 0.05714 | -0.02413 |
| A -> X | ss_100C_1v60 | 3.7 | 0.1288 | 0.1608 | 0.0535 | 0.0389 | 0.01518 | 0.01068 |
| A -> X | ss_100C_1v60 | 27.2 | 0.2601 | 0.2371 | 0.2344 | 0.1191 | 0.04567 | -0.01881 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !A | 0.005628 | 0.009766 |
| A | 0.003126 | 0.01429 |
| average | 0.004377 | 0.01203 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
