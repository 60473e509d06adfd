# vtr_hd__dfftg_x1

Transmission-gate master-slave D flip-flop, drive 1.

Flip-flop: on CLK, IQ <= (D).
Function: **Q = IQ**

Width: **22 sites** (area 27.5264 um^2); nearest kit cell sky130_fd_sc_hd__dfxtp_1: 16 sites.

![layout of vtr_hd__dfftg_x1](../../../build/hd/pic/dfftg_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 2.11 / 2.11 | 2.07 / 2.07 |
| D | input | 2.16 / 2.16 | 2.12 / 2.12 |
| Q | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.3791 | 0.4225 | 0.0718 | 0.0458 | 0.10681 | 0.04192 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.5852 | 0.5212 | 0.3580 | 0.1489 | 0.14546 | 0.00425 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.6252 | 0.6729 | 0.1001 | 0.0671 | 0.08517 | 0.03368 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.9057 | 0.8183 | 0.4780 | 0.2216 | 0.11589 | 0.00367 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| D | hold_rising vs CLK | tt_025C_1v80 | -0.4386 .. 0.2083 | -0.2109 .. 0.0468 |
| D | hold_rising vs CLK | ss_100C_1v60 | -0.5171 .. 0.4008 | -0.4412 .. 0.1648 |
| D | setup_rising vs CLK | tt_025C_1v80 | -0.0251 .. 0.3073 | -0.1402 .. 0.5861 |
| D | setup_rising vs CLK | ss_100C_1v60 | -0.1241 .. 0.5683 | -0.2711 .. 0.7646 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.3793 | 0.7793 | 0.6274 | 1.0274 |
| 0.375 | 0.3793 | 0.7543 | 0.6282 | 1.0032 |
| 0.350 | 0.3794 | 0.7294 | 0.6294 | 0.9794 |
| 0.325 | 0.3796 | 0.7046 | 0.6313 | 0.9563 |
| 0.300 | 0.3798 | 0.6798 | 0.6342 | 0.9342 |
| 0.275 | 0.3803 | 0.6553 | 0.6385 | 0.9135 |
| 0.250 | 0.3809 | 0.6309 | 0.6443 | 0.8943 |
| 0.225 | 0.3820 | 0.6070 | 0.6521 | 0.8771 |
| 0.200 | 0.3839 | 0.5839 | 0.6621 | 0.8621 |
| 0.175 | 0.3873 | 0.5623 | 0.6762 | 0.8512 |
| 0.150 | 0.3933 | 0.5433 | 0.7019 | 0.8519 |
| 0.125 | 0.4028 | 0.5278 | 0.7611 | 0.8861 |
| 0.100 | 0.4170 | 0.5170 | - | - |
| 0.075 | 0.4526 | 0.5276 | - | - |
| 0.050 | - | - | - | - |
| 0.025 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.0203 | 0.03095 |
| !CLK&D&!Q | 0.02841 | 0.03268 |
| !CLK&!D&Q | 0.01235 | 0.03431 |
| !CLK&D&Q | 0.02033 | 0.03551 |
| average | 0.02035 | 0.03336 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
