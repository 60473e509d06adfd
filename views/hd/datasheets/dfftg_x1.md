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
| Q | output | max load 90 fF | max load 90 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.3791 | 0.4225 | 0.0718 | 0.0456 | 0.00542 | -0.00485 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.5852 | 0.5211 | 0.3583 | 0.1488 | 0.04396 | -0.04247 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.6254 | 0.6729 | 0.1002 | 0.0670 | 0.00428 | -0.00382 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.9057 | 0.8184 | 0.4784 | 0.2216 | 0.03471 | -0.03354 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; the row without one is the worst of them, for tools that do not evaluate conditions.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | (any) | tt_025C_1v80 | 0.04672 | 0.04932 |
| CLK | (any) | ss_100C_1v60 | 0.03747 | 0.03892 |
| CLK | !D&!Q | tt_025C_1v80 | 0.02502 | 0.02769 |
| CLK | !D&!Q | ss_100C_1v60 | 0.02010 | 0.02192 |
| CLK | !D&Q | tt_025C_1v80 | 0.04672 | 0.04932 |
| CLK | !D&Q | ss_100C_1v60 | 0.03721 | 0.03892 |
| CLK | D&!Q | tt_025C_1v80 | 0.04644 | 0.04537 |
| CLK | D&!Q | ss_100C_1v60 | 0.03747 | 0.03634 |
| CLK | D&Q | tt_025C_1v80 | 0.02481 | 0.02797 |
| CLK | D&Q | ss_100C_1v60 | 0.01992 | 0.02214 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | tt_025C_1v80 | 0.1919 .. 2.5010 | 0.2611 .. 2.5010 |
| CLK | min_pulse_width vs CLK | ss_100C_1v60 | 0.3439 .. 2.5010 | 0.4038 .. 2.5010 |
| D | hold_rising vs CLK | tt_025C_1v80 | -0.2101 .. 0.0464 | -0.4383 .. 0.2074 |
| D | hold_rising vs CLK | ss_100C_1v60 | -0.4397 .. 0.1636 | -0.5145 .. 0.3990 |
| D | setup_rising vs CLK | tt_025C_1v80 | -0.0245 .. 0.3068 | -0.1393 .. 0.5856 |
| D | setup_rising vs CLK | ss_100C_1v60 | -0.1227 .. 0.5668 | -0.2690 .. 0.7630 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.3792 | 0.7792 | 0.6275 | 1.0275 |
| 0.375 | 0.3793 | 0.7543 | 0.6282 | 1.0032 |
| 0.350 | 0.3794 | 0.7294 | 0.6296 | 0.9796 |
| 0.325 | 0.3795 | 0.7045 | 0.6313 | 0.9563 |
| 0.300 | 0.3798 | 0.6798 | 0.6341 | 0.9341 |
| 0.275 | 0.3802 | 0.6552 | 0.6383 | 0.9133 |
| 0.250 | 0.3809 | 0.6309 | 0.6442 | 0.8942 |
| 0.225 | 0.3821 | 0.6071 | 0.6519 | 0.8769 |
| 0.200 | 0.3839 | 0.5839 | 0.6619 | 0.8619 |
| 0.175 | 0.3873 | 0.5623 | 0.6760 | 0.8510 |
| 0.150 | 0.3932 | 0.5433 | 0.7017 | 0.8517 |
| 0.125 | 0.4028 | 0.5278 | 0.7605 | 0.8855 |
| 0.100 | 0.4170 | 0.5170 | - | - |
| 0.075 | 0.4525 | 0.5275 | - | - |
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
