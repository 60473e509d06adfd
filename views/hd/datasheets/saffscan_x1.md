# vtr_hd__saffscan_x1

Sense-amplifier flip-flop, scan mux, asynchronous reset, drive 1.

Flip-flop: on CLK, IQ <= (SCD&SCE) | (D&!SCE); asynchronous clear when !RESET_B.
Function: **Q = IQ**
Function: **Q_N = IQN**

Width: **49 sites** (area 61.3088 um^2); nearest kit cell sky130_fd_sc_hd__sdfrtp_1: 25 sites.

![layout of vtr_hd__saffscan_x1](../../../build/hd/pic/saffscan_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 9.55 / 9.46 | 9.42 / 9.34 |
| D | input | 2.03 / 2.01 | 1.98 / 1.96 |
| SCD | input | 1.65 / 1.66 | 1.64 / 1.65 |
| SCE | input | 5.07 / 5.05 | 4.98 / 4.96 |
| RESET_B | input | 14.86 / 14.91 | 14.78 / 14.83 |
| Q | output | max load 76 fF | max load 76 fF |
| Q_N | output | max load 78 fF | max load 78 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| RESET_B -> Q (clear) | tt_025C_1v80 | 3.7 | - | 0.1949 | - | 0.1584 | - | -0.00350 |
| RESET_B -> Q (clear) | tt_025C_1v80 | 27.2 | - | 0.3411 | - | 0.3168 | - | -0.02795 |
| RESET_B -> Q (clear) | ss_100C_1v60 | 3.7 | - | 0.2985 | - | 0.2488 | - | -0.00303 |
| RESET_B -> Q (clear) | ss_100C_1v60 | 27.2 | - | 0.5301 | - | 0.4826 | - | -0.02434 |
| RESET_B -> Q (clear) when !CLK | tt_025C_1v80 | 3.7 | - | 0.1624 | - | 0.1205 | - | -0.00350 |
| RESET_B -> Q (clear) when !CLK | tt_025C_1v80 | 27.2 | - | 0.3001 | - | 0.2602 | - | -0.02795 |
| RESET_B -> Q (clear) when !CLK | ss_100C_1v60 | 3.7 | - | 0.2458 | - | 0.1844 | - | -0.00303 |
| RESET_B -> Q (clear) when !CLK | ss_100C_1v60 | 27.2 | - | 0.4605 | - | 0.3974 | - | -0.02434 |
| RESET_B -> Q (clear) when CLK | tt_025C_1v80 | 3.7 | - | 0.1949 | - | 0.1584 | - | -0.00624 |
| RESET_B -> Q (clear) when CLK | tt_025C_1v80 | 27.2 | - | 0.3411 | - | 0.3168 | - | -0.04639 |
| RESET_B -> Q (clear) when CLK | ss_100C_1v60 | 3.7 | - | 0.2985 | - | 0.2488 | - | -0.00482 |
| RESET_B -> Q (clear) when CLK | ss_100C_1v60 | 27.2 | - | 0.5301 | - | 0.4826 | - | -0.03605 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.3685 | 0.3660 | 0.2103 | 0.0947 | 0.00537 | -0.00514 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.5815 | 0.4667 | 0.4593 | 0.1992 | 0.04363 | -0.04331 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.5837 | 0.6074 | 0.3154 | 0.1543 | 0.00428 | -0.00401 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.8994 | 0.7721 | 0.6533 | 0.3280 | 0.03440 | -0.03421 |
| RESET_B -> Q_N (clear) | tt_025C_1v80 | 3.7 | 0.4215 | - | 0.1825 | - | 0.00513 | - |
| RESET_B -> Q_N (clear) | tt_025C_1v80 | 27.2 | 0.5570 | - | 0.4361 | - | 0.04739 | - |
| RESET_B -> Q_N (clear) | ss_100C_1v60 | 3.7 | 0.6132 | - | 0.2765 | - | 0.00399 | - |
| RESET_B -> Q_N (clear) | ss_100C_1v60 | 27.2 | 0.8176 | - | 0.6184 | - | 0.03725 | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_1v80 | 3.7 | 0.2295 | - | 0.1825 | - | 0.00513 | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_1v80 | 27.2 | 0.4170 | - | 0.4361 | - | 0.04739 | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_1v60 | 3.7 | 0.3202 | - | 0.2765 | - | 0.00399 | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_1v60 | 27.2 | 0.5959 | - | 0.6184 | - | 0.03725 | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_1v80 | 3.7 | 0.4215 | - | 0.1499 | - | 0.00458 | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_1v80 | 27.2 | 0.5570 | - | 0.3191 | - | 0.03933 | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_1v60 | 3.7 | 0.6132 | - | 0.2310 | - | 0.00346 | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_1v60 | 27.2 | 0.8176 | - | 0.4733 | - | 0.03046 | - |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.3798 | 0.3371 | 0.2022 | 0.0909 | 0.00545 | -0.00509 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 0.6023 | 0.4443 | 0.4485 | 0.1972 | 0.04396 | -0.04314 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 0.6048 | 0.5591 | 0.3018 | 0.1492 | 0.00433 | -0.00397 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 0.9319 | 0.7356 | 0.6385 | 0.3254 | 0.03460 | -0.03408 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; the row without one is the worst of them, for tools that do not evaluate conditions.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | (any) | tt_025C_1v80 | 0.05250 | 0.04104 |
| CLK | (any) | ss_100C_1v60 | 0.04131 | 0.03276 |
| CLK | !D&!SCD&!SCE&RESET_B&!Q | tt_025C_1v80 | 0.01940 | 0.04006 |
| CLK | !D&!SCD&!SCE&RESET_B&!Q | ss_100C_1v60 | 0.01491 | 0.03196 |
| CLK | !D&!SCD&!SCE&RESET_B&Q | tt_025C_1v80 | 0.05250 | 0.03823 |
| CLK | !D&!SCD&!SCE&RESET_B&Q | ss_100C_1v60 | 0.04131 | 0.03039 |
| CLK | D&!SCD&!SCE&RESET_B&!Q | tt_025C_1v80 | 0.05031 | 0.03880 |
| CLK | D&!SCD&!SCE&RESET_B&!Q | ss_100C_1v60 | 0.04010 | 0.03076 |
| CLK | D&!SCD&!SCE&RESET_B&Q | tt_025C_1v80 | 0.01607 | 0.04104 |
| CLK | D&!SCD&!SCE&RESET_B&Q | ss_100C_1v60 | 0.01258 | 0.03276 |
| RESET_B | (any) | tt_025C_1v80 | 0.00452 | 0.19331 |
| RESET_B | (any) | ss_100C_1v60 | 0.00429 | 0.15298 |
| RESET_B | !CLK&!Q | tt_025C_1v80 | 0.00152 | 0.04171 |
| RESET_B | !CLK&!Q | ss_100C_1v60 | 0.00219 | 0.03324 |
| RESET_B | !CLK&Q | tt_025C_1v80 | 0.00152 | 0.08722 |
| RESET_B | !CLK&Q | ss_100C_1v60 | 0.00219 | 0.06846 |
| RESET_B | CLK&!Q | tt_025C_1v80 | 0.00452 | 0.04149 |
| RESET_B | CLK&!Q | ss_100C_1v60 | 0.00429 | 0.03292 |
| RESET_B | CLK&Q | tt_025C_1v80 | 0.00452 | 0.19331 |
| RESET_B | CLK&Q | ss_100C_1v60 | 0.00429 | 0.15298 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | tt_025C_1v80 | 0.2305 .. 2.5010 | 0.6165 .. 2.5010 |
| CLK | min_pulse_width vs CLK | ss_100C_1v60 | 0.3969 .. 2.5010 | 0.9722 .. 2.5010 |
| D | hold_rising vs CLK | tt_025C_1v80 | -0.0609 .. 0.1681 | -0.5862 .. -0.0245 |
| D | hold_rising vs CLK | ss_100C_1v60 | -0.2022 .. 0.3442 | -0.7107 .. 0.0789 |
| D | setup_rising vs CLK | tt_025C_1v80 | 0.1548 .. 0.4926 | 0.2109 .. 0.8159 |
| D | setup_rising vs CLK | ss_100C_1v60 | 0.2086 .. 0.8502 | 0.2847 .. 1.0104 |
| SCD | hold_rising vs CLK | tt_025C_1v80 | 0.0110 .. 0.1874 | -0.5546 .. 0.0139 |
| SCD | hold_rising vs CLK | ss_100C_1v60 | -0.1135 .. 0.3779 | -0.6656 .. 0.1381 |
| SCD | setup_rising vs CLK | tt_025C_1v80 | 0.1230 .. 0.4206 | 0.1641 .. 0.7669 |
| SCD | setup_rising vs CLK | ss_100C_1v60 | 0.1543 .. 0.7577 | 0.2141 .. 0.9321 |
| SCE | hold_rising vs CLK | tt_025C_1v80 | 0.0134 .. 0.1812 | -0.6407 .. -0.0492 |
| SCE | hold_rising vs CLK | ss_100C_1v60 | -0.1155 .. 0.3677 | -0.7830 .. 0.0285 |
| SCE | setup_rising vs CLK | tt_025C_1v80 | 0.1323 .. 0.3892 | 0.2323 .. 0.8719 |
| SCE | setup_rising vs CLK | ss_100C_1v60 | 0.1707 .. 0.7194 | 0.3228 .. 1.0851 |
| RESET_B | min_pulse_width vs RESET_B | tt_025C_1v80 | - | 0.1583 .. 2.5010 |
| RESET_B | min_pulse_width vs RESET_B | ss_100C_1v60 | - | 0.2334 .. 2.5010 |
| RESET_B | recovery_rising vs CLK | tt_025C_1v80 | 0.1462 .. 0.4853 | - |
| RESET_B | recovery_rising vs CLK | ss_100C_1v60 | 0.1965 .. 0.8419 | - |
| RESET_B | removal_rising vs CLK | tt_025C_1v80 | -0.2396 .. -0.0190 | - |
| RESET_B | removal_rising vs CLK | ss_100C_1v60 | -0.4700 .. 0.0032 | - |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.3748 | 0.7748 | 0.6277 | 1.0277 |
| 0.375 | 0.3749 | 0.7499 | 0.6490 | 1.0240 |
| 0.350 | 0.3749 | 0.7249 | 0.6731 | 1.0231 |
| 0.325 | 0.3750 | 0.7000 | 0.6984 | 1.0234 |
| 0.300 | 0.3754 | 0.6754 | 0.7244 | 1.0244 |
| 0.275 | 0.3769 | 0.6519 | 0.7510 | 1.0260 |
| 0.250 | 0.3814 | 0.6314 | 0.7785 | 1.0285 |
| 0.225 | 0.3934 | 0.6184 | 0.8059 | 1.0309 |
| 0.200 | 0.4138 | 0.6138 | 0.8364 | 1.0364 |
| 0.175 | 0.4388 | 0.6138 | 0.8778 | 1.0528 |
| 0.150 | 0.4657 | 0.6157 | 0.9434 | 1.0934 |
| 0.125 | 0.4910 | 0.6160 | 1.0763 | 1.2013 |
| 0.100 | 0.5234 | 0.6234 | - | - |
| 0.075 | 0.5899 | 0.6649 | - | - |
| 0.050 | - | - | - | - |
| 0.025 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.01373 | 0.05808 |
| !CLK&D&!Q | 0.01386 | 0.06325 |
| !CLK&!D&Q | 0.01626 | 0.06176 |
| !CLK&D&Q | 0.01667 | 0.06693 |
| average | 0.01513 | 0.0625 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
