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
| D | input | 2.03 / 2.00 | 1.98 / 1.96 |
| SCD | input | 1.65 / 1.66 | 1.64 / 1.65 |
| SCE | input | 5.22 / 5.21 | 5.14 / 5.12 |
| RESET_B | input | 14.86 / 14.91 | 14.78 / 14.83 |
| Q | output | max load 200 fF | max load 200 fF |
| Q_N | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| RESET_B -> Q (clear) | tt_025C_1v80 | 3.7 | - | 0.1949 | - | 0.1585 | - | 0.18832 |
| RESET_B -> Q (clear) | tt_025C_1v80 | 27.2 | - | 0.3411 | - | 0.3169 | - | 0.14815 |
| RESET_B -> Q (clear) | ss_100C_1v60 | 3.7 | - | 0.2985 | - | 0.2489 | - | 0.14917 |
| RESET_B -> Q (clear) | ss_100C_1v60 | 27.2 | - | 0.5302 | - | 0.4828 | - | 0.11793 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.3685 | 0.3659 | 0.2103 | 0.0947 | 0.11977 | 0.04736 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.5816 | 0.4667 | 0.4591 | 0.1992 | 0.15824 | 0.00919 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.5837 | 0.6074 | 0.3156 | 0.1544 | 0.09493 | 0.03731 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.8994 | 0.7721 | 0.6533 | 0.3280 | 0.12554 | 0.00711 |
| RESET_B -> Q_N (clear) | tt_025C_1v80 | 3.7 | 0.4218 | - | 0.1500 | - | 0.19915 | - |
| RESET_B -> Q_N (clear) | tt_025C_1v80 | 27.2 | 0.5574 | - | 0.3193 | - | 0.23390 | - |
| RESET_B -> Q_N (clear) | ss_100C_1v60 | 3.7 | 0.6138 | - | 0.2311 | - | 0.15748 | - |
| RESET_B -> Q_N (clear) | ss_100C_1v60 | 27.2 | 0.8183 | - | 0.4735 | - | 0.18446 | - |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.3797 | 0.3371 | 0.2022 | 0.0909 | 0.05796 | 0.10930 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 0.6023 | 0.4443 | 0.4484 | 0.1972 | 0.09646 | 0.07155 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 0.6048 | 0.5591 | 0.3018 | 0.1492 | 0.04565 | 0.08666 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 0.9319 | 0.7356 | 0.6389 | 0.3254 | 0.07591 | 0.05706 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| D | hold_rising vs CLK | tt_025C_1v80 | -0.5880 .. -0.0279 | -0.0616 .. 0.1663 |
| D | hold_rising vs CLK | ss_100C_1v60 | -0.7129 .. 0.0731 | -0.1994 .. 0.3401 |
| D | setup_rising vs CLK | tt_025C_1v80 | 0.1593 .. 0.5005 | 0.2164 .. 0.8213 |
| D | setup_rising vs CLK | ss_100C_1v60 | 0.2098 .. 0.8605 | 0.2935 .. 1.0385 |
| SCD | hold_rising vs CLK | tt_025C_1v80 | -0.5527 .. 0.0128 | 0.0142 .. 0.1870 |
| SCD | hold_rising vs CLK | ss_100C_1v60 | -0.6621 .. 0.1355 | -0.1084 .. 0.3761 |
| SCD | setup_rising vs CLK | tt_025C_1v80 | 0.1245 .. 0.4228 | 0.1661 .. 0.7672 |
| SCD | setup_rising vs CLK | ss_100C_1v60 | 0.1513 .. 0.7610 | 0.2187 .. 0.9453 |
| SCE | hold_rising vs CLK | tt_025C_1v80 | -0.6441 .. -0.0579 | 0.0143 .. 0.1768 |
| SCE | hold_rising vs CLK | ss_100C_1v60 | -0.7855 .. 0.0147 | -0.1148 .. 0.3588 |
| SCE | setup_rising vs CLK | tt_025C_1v80 | 0.1372 .. 0.3917 | 0.2418 .. 0.8844 |
| SCE | setup_rising vs CLK | ss_100C_1v60 | 0.1747 .. 0.7275 | 0.3387 .. 1.1077 |
| RESET_B | recovery_rising vs CLK | tt_025C_1v80 | 0.1670 .. 0.5028 | - |
| RESET_B | recovery_rising vs CLK | ss_100C_1v60 | 0.1937 .. 0.8677 | - |
| RESET_B | removal_rising vs CLK | tt_025C_1v80 | -0.2487 .. -0.0233 | - |
| RESET_B | removal_rising vs CLK | ss_100C_1v60 | -0.4812 .. -0.0050 | - |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.3736 | 0.7736 | 0.6321 | 1.0321 |
| 0.375 | 0.3738 | 0.7488 | 0.6546 | 1.0296 |
| 0.350 | 0.3739 | 0.7239 | 0.6794 | 1.0294 |
| 0.325 | 0.3741 | 0.6991 | 0.7052 | 1.0302 |
| 0.300 | 0.3747 | 0.6747 | 0.7315 | 1.0315 |
| 0.275 | 0.3764 | 0.6514 | 0.7586 | 1.0336 |
| 0.250 | 0.3816 | 0.6316 | 0.7864 | 1.0364 |
| 0.225 | 0.3949 | 0.6199 | 0.8146 | 1.0396 |
| 0.200 | 0.4162 | 0.6162 | 0.8475 | 1.0475 |
| 0.175 | 0.4418 | 0.6168 | 0.8942 | 1.0692 |
| 0.150 | 0.4688 | 0.6188 | 0.9719 | 1.1219 |
| 0.125 | 0.4944 | 0.6194 | 1.1564 | 1.2814 |
| 0.100 | 0.5294 | 0.6294 | - | - |
| 0.075 | 0.6047 | 0.6797 | - | - |
| 0.050 | - | - | - | - |
| 0.025 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.01373 | 0.05808 |
| !CLK&D&!Q | 0.01387 | 0.06325 |
| !CLK&!D&Q | 0.01627 | 0.06175 |
| !CLK&D&Q | 0.01667 | 0.06693 |
| average | 0.01513 | 0.0625 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
