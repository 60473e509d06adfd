# vtr_hv__saffscan_x1

Sense-amplifier flip-flop, scan mux, asynchronous reset, drive 1.

Flip-flop: on CLK, IQ <= (SCD&SCE) | (D&!SCE); asynchronous clear when !RESET_B.
Function: **Q = IQ**
Function: **Q_N = IQN**

Width: **64 sites** (area 125.0300 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__saffscan_x1](../../../build/hv/pic/saffscan_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 14.14 / 14.06 | 14.02 / 13.93 |
| D | input | 3.74 / 3.72 | 3.69 / 3.67 |
| SCD | input | 3.06 / 3.08 | 3.04 / 3.06 |
| SCE | input | 8.42 / 8.39 | 8.32 / 8.29 |
| RESET_B | input | 21.13 / 21.21 | 21.00 / 21.07 |
| Q | output | max load 81 fF | max load 81 fF |
| Q_N | output | max load 81 fF | max load 81 fF |
| VGND, VPWR | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| RESET_B -> Q (clear) | tt_025C_3v30 | 3.7 | - | 0.4066 | - | 0.3816 | - | -0.00982 |
| RESET_B -> Q (clear) | tt_025C_3v30 | 27.2 | - | 0.6413 | - | 0.5315 | - | -0.08408 |
| RESET_B -> Q (clear) | ss_100C_3v00 | 3.7 | - | 0.5475 | - | 0.5173 | - | -0.00998 |
| RESET_B -> Q (clear) | ss_100C_3v00 | 27.2 | - | 0.8688 | - | 0.7433 | - | -0.07797 |
| RESET_B -> Q (clear) when !CLK | tt_025C_3v30 | 3.7 | - | 0.2793 | - | 0.2175 | - | -0.00982 |
| RESET_B -> Q (clear) when !CLK | tt_025C_3v30 | 27.2 | - | 0.4708 | - | 0.4112 | - | -0.08408 |
| RESET_B -> Q (clear) when !CLK | ss_100C_3v00 | 3.7 | - | 0.3834 | - | 0.3040 | - | -0.00998 |
| RESET_B -> Q (clear) when !CLK | ss_100C_3v00 | 27.2 | - | 0.6452 | - | 0.5798 | - | -0.07797 |
| RESET_B -> Q (clear) when CLK | tt_025C_3v30 | 3.7 | - | 0.4066 | - | 0.3816 | - | -0.01693 |
| RESET_B -> Q (clear) when CLK | tt_025C_3v30 | 27.2 | - | 0.6413 | - | 0.5315 | - | -0.12847 |
| RESET_B -> Q (clear) when CLK | ss_100C_3v00 | 3.7 | - | 0.5475 | - | 0.5173 | - | -0.01235 |
| RESET_B -> Q (clear) when CLK | ss_100C_3v00 | 27.2 | - | 0.8688 | - | 0.7433 | - | -0.10349 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 0.6311 | 0.6772 | 0.3015 | 0.1607 | 0.01688 | -0.01754 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 0.8634 | 0.8410 | 0.5095 | 0.3527 | 0.14392 | -0.14490 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 0.9146 | 0.9884 | 0.4270 | 0.2362 | 0.01403 | -0.01455 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 1.2297 | 1.2167 | 0.7044 | 0.5156 | 0.11736 | -0.11972 |
| RESET_B -> Q_N (clear) | tt_025C_3v30 | 3.7 | 0.5424 | - | 0.3088 | - | 0.02031 | - |
| RESET_B -> Q_N (clear) | tt_025C_3v30 | 27.2 | 0.6834 | - | 0.5085 | - | 0.17401 | - |
| RESET_B -> Q_N (clear) | ss_100C_3v00 | 3.7 | 0.7189 | - | 0.4864 | - | 0.01569 | - |
| RESET_B -> Q_N (clear) | ss_100C_3v00 | 27.2 | 0.9139 | - | 0.7039 | - | 0.14216 | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_3v30 | 3.7 | 0.2947 | - | 0.3088 | - | 0.02031 | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_3v30 | 27.2 | 0.4923 | - | 0.5085 | - | 0.17401 | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_3v00 | 3.7 | 0.3772 | - | 0.4219 | - | 0.01569 | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_3v00 | 27.2 | 0.6593 | - | 0.7039 | - | 0.14216 | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_3v30 | 3.7 | 0.5424 | - | 0.2620 | - | 0.01489 | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_3v30 | 27.2 | 0.6834 | - | 0.4155 | - | 0.13329 | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_3v00 | 3.7 | 0.7189 | - | 0.4864 | - | 0.01346 | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_3v00 | 27.2 | 0.9139 | - | 0.6162 | - | 0.11232 | - |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 3.7 | 0.6286 | 0.6455 | 0.2978 | 0.1491 | 0.01655 | -0.01728 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 27.2 | 0.8810 | 0.8134 | 0.5048 | 0.3391 | 0.14382 | -0.14450 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 3.7 | 0.9103 | 0.9438 | 0.4220 | 0.2190 | 0.01352 | -0.01411 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 27.2 | 1.2537 | 1.1781 | 0.6972 | 0.4960 | 0.11747 | -0.11944 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; the row without one is the worst of them, for tools that do not evaluate conditions.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | (any) | tt_025C_3v30 | 0.26620 | 0.20218 |
| CLK | (any) | ss_100C_3v00 | 0.21503 | 0.16654 |
| CLK | !D&!SCD&!SCE&RESET_B&!Q | tt_025C_3v30 | 0.11516 | 0.19344 |
| CLK | !D&!SCD&!SCE&RESET_B&!Q | ss_100C_3v00 | 0.09033 | 0.15927 |
| CLK | !D&!SCD&!SCE&RESET_B&Q | tt_025C_3v30 | 0.26620 | 0.19146 |
| CLK | !D&!SCD&!SCE&RESET_B&Q | ss_100C_3v00 | 0.21503 | 0.15727 |
| CLK | D&!SCD&!SCE&RESET_B&!Q | tt_025C_3v30 | 0.25663 | 0.18916 |
| CLK | D&!SCD&!SCE&RESET_B&!Q | ss_100C_3v00 | 0.20826 | 0.15540 |
| CLK | D&!SCD&!SCE&RESET_B&Q | tt_025C_3v30 | 0.10077 | 0.20218 |
| CLK | D&!SCD&!SCE&RESET_B&Q | ss_100C_3v00 | 0.07958 | 0.16654 |
| RESET_B | (any) | tt_025C_3v30 | 0.01087 | 0.95099 |
| RESET_B | (any) | ss_100C_3v00 | 0.01375 | 0.76643 |
| RESET_B | !CLK&!Q | tt_025C_3v30 | -0.00488 | 0.22562 |
| RESET_B | !CLK&!Q | ss_100C_3v00 | -0.00154 | 0.18525 |
| RESET_B | !CLK&Q | tt_025C_3v30 | -0.00488 | 0.44067 |
| RESET_B | !CLK&Q | ss_100C_3v00 | -0.00154 | 0.35902 |
| RESET_B | CLK&!Q | tt_025C_3v30 | 0.01087 | 0.22604 |
| RESET_B | CLK&!Q | ss_100C_3v00 | 0.01375 | 0.18534 |
| RESET_B | CLK&Q | tt_025C_3v30 | 0.01087 | 0.95099 |
| RESET_B | CLK&Q | ss_100C_3v00 | 0.01375 | 0.76643 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | tt_025C_3v30 | 0.4661 .. 2.5010 | 0.9235 .. 2.5010 |
| CLK | min_pulse_width vs CLK | ss_100C_3v00 | 0.6805 .. 2.5010 | 1.2826 .. 2.5010 |
| D | hold_rising vs CLK | tt_025C_3v30 | -0.1062 .. 0.0926 | -0.3814 .. -0.0168 |
| D | hold_rising vs CLK | ss_100C_3v00 | -0.0664 .. 0.1414 | -0.3265 .. 0.0149 |
| D | setup_rising vs CLK | tt_025C_3v30 | 0.4158 .. 0.8650 | 0.2943 .. 0.8967 |
| D | setup_rising vs CLK | ss_100C_3v00 | 0.6388 .. 1.0271 | 0.4195 .. 0.9388 |
| SCD | hold_rising vs CLK | tt_025C_3v30 | 0.0021 .. 0.1479 | -0.4005 .. 0.0246 |
| SCD | hold_rising vs CLK | ss_100C_3v00 | 0.0692 .. 0.2277 | -0.3325 .. 0.0732 |
| SCD | setup_rising vs CLK | tt_025C_3v30 | 0.3121 .. 0.7216 | 0.2392 .. 0.9065 |
| SCD | setup_rising vs CLK | ss_100C_3v00 | 0.4798 .. 0.8314 | 0.3411 .. 0.9280 |
| SCE | hold_rising vs CLK | tt_025C_3v30 | 0.0451 .. 0.2012 | -0.4972 .. -0.0315 |
| SCE | hold_rising vs CLK | ss_100C_3v00 | 0.1363 .. 0.2154 | -0.4439 .. -0.0110 |
| SCE | setup_rising vs CLK | tt_025C_3v30 | 0.3289 .. 0.6292 | 0.3204 .. 1.0066 |
| SCE | setup_rising vs CLK | ss_100C_3v00 | 0.5039 .. 0.7501 | 0.4455 .. 1.0479 |
| RESET_B | min_pulse_width vs RESET_B | tt_025C_3v30 | - | 0.2407 .. 2.5010 |
| RESET_B | min_pulse_width vs RESET_B | ss_100C_3v00 | - | 0.3225 .. 2.5010 |
| RESET_B | recovery_rising vs CLK | tt_025C_3v30 | 0.4154 .. 0.9284 | - |
| RESET_B | recovery_rising vs CLK | ss_100C_3v00 | 0.6207 .. 1.0966 | - |
| RESET_B | removal_rising vs CLK | tt_025C_3v30 | -0.6271 .. -0.1741 | - |
| RESET_B | removal_rising vs CLK | ss_100C_3v00 | -0.7110 .. -0.2597 | - |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.7088 | 1.1088 | 1.3304 | 1.7304 |
| 0.375 | 0.7324 | 1.1074 | 1.3901 | 1.7651 |
| 0.350 | 0.7609 | 1.1109 | 1.4620 | 1.8120 |
| 0.325 | 0.7949 | 1.1199 | 1.5572 | 1.8822 |
| 0.300 | 0.8346 | 1.1346 | 1.7135 | 2.0135 |
| 0.275 | 0.8809 | 1.1559 | 2.1951 | 2.4701 |
| 0.250 | 0.9363 | 1.1863 | - | - |
| 0.225 | 1.0084 | 1.2334 | - | - |
| 0.200 | 1.1336 | 1.3336 | - | - |
| 0.175 | - | - | - | - |
| 0.150 | - | - | - | - |
| 0.125 | - | - | - | - |
| 0.100 | - | - | - | - |
| 0.075 | - | - | - | - |
| 0.050 | - | - | - | - |
| 0.025 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.06157 | 0.7407 |
| !CLK&D&!Q | 0.06259 | 0.7443 |
| !CLK&!D&Q | 0.073 | 0.8661 |
| !CLK&D&Q | 0.07393 | 0.8696 |
| average | 0.06777 | 0.8052 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
