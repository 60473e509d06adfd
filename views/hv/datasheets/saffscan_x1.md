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
| CLK | input | 14.18 / 14.10 | 14.06 / 13.98 |
| D | input | 3.74 / 3.72 | 3.69 / 3.67 |
| SCD | input | 3.06 / 3.08 | 3.04 / 3.06 |
| SCE | input | 8.42 / 8.39 | 8.32 / 8.29 |
| RESET_B | input | 21.13 / 21.21 | 21.00 / 21.07 |
| Q | output | max load 115 fF | max load 81 fF |
| Q_N | output | max load 114 fF | max load 81 fF |
| VGND, VPWR | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| RESET_B -> Q (clear) | tt_025C_3v30 | 3.7 | - | 0.4066 | - | 0.3817 | - | -0.01295 |
| RESET_B -> Q (clear) | tt_025C_3v30 | 27.2 | - | 0.6413 | - | 0.5315 | - | -0.10586 |
| RESET_B -> Q (clear) | ss_100C_3v00 | 3.7 | - | 0.5475 | - | 0.5173 | - | -0.01009 |
| RESET_B -> Q (clear) | ss_100C_3v00 | 27.2 | - | 0.8688 | - | 0.7433 | - | -0.08964 |
| RESET_B -> Q (clear) when !CLK | tt_025C_3v30 | 3.7 | - | 0.2793 | - | 0.2175 | - | - |
| RESET_B -> Q (clear) when !CLK | tt_025C_3v30 | 27.2 | - | 0.4708 | - | 0.4112 | - | - |
| RESET_B -> Q (clear) when !CLK | ss_100C_3v00 | 3.7 | - | 0.3834 | - | 0.3039 | - | - |
| RESET_B -> Q (clear) when !CLK | ss_100C_3v00 | 27.2 | - | 0.6453 | - | 0.5799 | - | - |
| RESET_B -> Q (clear) when CLK | tt_025C_3v30 | 3.7 | - | 0.4066 | - | 0.3817 | - | - |
| RESET_B -> Q (clear) when CLK | tt_025C_3v30 | 27.2 | - | 0.6413 | - | 0.5315 | - | - |
| RESET_B -> Q (clear) when CLK | ss_100C_3v00 | 3.7 | - | 0.5475 | - | 0.5173 | - | - |
| RESET_B -> Q (clear) when CLK | ss_100C_3v00 | 27.2 | - | 0.8688 | - | 0.7433 | - | - |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 0.6312 | 0.6773 | 0.3015 | 0.1608 | 0.15967 | 0.13156 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 0.8635 | 0.8411 | 0.5094 | 0.3526 | 0.28671 | 0.00419 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 0.9147 | 0.9885 | 0.4270 | 0.2361 | 0.13165 | 0.10817 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 1.2298 | 1.2168 | 0.7044 | 0.5157 | 0.23498 | 0.00299 |
| RESET_B -> Q_N (clear) | tt_025C_3v30 | 3.7 | 0.5425 | - | 0.3088 | - | 0.01802 | - |
| RESET_B -> Q_N (clear) | tt_025C_3v30 | 27.2 | 0.6834 | - | 0.5085 | - | 0.15407 | - |
| RESET_B -> Q_N (clear) | ss_100C_3v00 | 3.7 | 0.7190 | - | 0.4864 | - | 0.01567 | - |
| RESET_B -> Q_N (clear) | ss_100C_3v00 | 27.2 | 0.9140 | - | 0.7040 | - | 0.12832 | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_3v30 | 3.7 | 0.2947 | - | 0.3088 | - | - | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_3v30 | 27.2 | 0.4923 | - | 0.5085 | - | - | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_3v00 | 3.7 | 0.3772 | - | 0.4218 | - | - | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_3v00 | 27.2 | 0.6593 | - | 0.7040 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_3v30 | 3.7 | 0.5425 | - | 0.2620 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_3v30 | 27.2 | 0.6834 | - | 0.4155 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_3v00 | 3.7 | 0.7190 | - | 0.4864 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_3v00 | 27.2 | 0.9140 | - | 0.6162 | - | - | - |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 3.7 | 0.6286 | 0.6456 | 0.2978 | 0.1491 | 0.01655 | -0.01728 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 27.2 | 0.8811 | 0.8135 | 0.5048 | 0.3393 | 0.14383 | -0.14451 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 3.7 | 0.9103 | 0.9439 | 0.4220 | 0.2190 | 0.01351 | -0.01412 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 27.2 | 1.2537 | 1.1783 | 0.6974 | 0.4962 | 0.11747 | -0.11945 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !((SCD&SCE)|(D&!SCE)) | tt_025C_3v30 | 0.11516 | 0.19345 |
| CLK | !((SCD&SCE)|(D&!SCE)) | ss_100C_3v00 | 0.09033 | 0.15928 |
| CLK | ((SCD&SCE)|(D&!SCE)) | tt_025C_3v30 | 0.10078 | 0.20223 |
| CLK | ((SCD&SCE)|(D&!SCE)) | ss_100C_3v00 | 0.07948 | 0.16658 |
| D | !CLK&!SCD&!SCE | tt_025C_3v30 | 0.06999 | 0.12547 |
| D | !CLK&!SCD&!SCE | ss_100C_3v00 | 0.05915 | 0.10248 |
| D | !CLK&!SCD&SCE | tt_025C_3v30 | -0.01674 | 0.01911 |
| D | !CLK&!SCD&SCE | ss_100C_3v00 | -0.01359 | 0.01575 |
| D | !CLK&SCD&!SCE | tt_025C_3v30 | 0.06519 | 0.12667 |
| D | !CLK&SCD&!SCE | ss_100C_3v00 | 0.05515 | 0.10269 |
| D | !CLK&SCD&SCE | tt_025C_3v30 | -0.01660 | 0.01683 |
| D | !CLK&SCD&SCE | ss_100C_3v00 | -0.01343 | 0.01374 |
| D | CLK&!SCD&!SCE | tt_025C_3v30 | 0.07484 | 0.12953 |
| D | CLK&!SCD&!SCE | ss_100C_3v00 | 0.06263 | 0.10548 |
| D | CLK&!SCD&SCE | tt_025C_3v30 | -0.01680 | 0.01903 |
| D | CLK&!SCD&SCE | ss_100C_3v00 | -0.01365 | 0.01562 |
| D | CLK&SCD&!SCE | tt_025C_3v30 | 0.07207 | 0.13228 |
| D | CLK&SCD&!SCE | ss_100C_3v00 | 0.06036 | 0.10712 |
| D | CLK&SCD&SCE | tt_025C_3v30 | -0.01673 | 0.01676 |
| D | CLK&SCD&SCE | ss_100C_3v00 | -0.01359 | 0.01365 |
| SCD | !CLK&!D&!SCE&!Q | tt_025C_3v30 | -0.01751 | 0.01999 |
| SCD | !CLK&!D&!SCE&!Q | ss_100C_3v00 | -0.01411 | 0.01643 |
| SCD | !CLK&!D&!SCE&Q | tt_025C_3v30 | -0.01728 | 0.01993 |
| SCD | !CLK&!D&!SCE&Q | ss_100C_3v00 | -0.01399 | 0.01635 |
| SCD | !CLK&!D&SCE&!Q | tt_025C_3v30 | 0.05641 | 0.10182 |
| SCD | !CLK&!D&SCE&!Q | ss_100C_3v00 | 0.04765 | 0.08323 |
| SCD | !CLK&!D&SCE&Q | tt_025C_3v30 | 0.05621 | 0.10192 |
| SCD | !CLK&!D&SCE&Q | ss_100C_3v00 | 0.04742 | 0.08331 |
| SCD | !CLK&D&!SCE&!Q | tt_025C_3v30 | -0.00451 | 0.00597 |
| SCD | !CLK&D&!SCE&!Q | ss_100C_3v00 | -0.00370 | 0.00497 |
| SCD | !CLK&D&!SCE&Q | tt_025C_3v30 | -0.00430 | 0.00603 |
| SCD | !CLK&D&!SCE&Q | ss_100C_3v00 | -0.00343 | 0.00507 |
| SCD | !CLK&D&SCE&!Q | tt_025C_3v30 | 0.05691 | 0.11281 |
| SCD | !CLK&D&SCE&!Q | ss_100C_3v00 | 0.04787 | 0.09154 |
| SCD | !CLK&D&SCE&Q | tt_025C_3v30 | 0.05691 | 0.11276 |
| SCD | !CLK&D&SCE&Q | ss_100C_3v00 | 0.04790 | 0.09149 |
| SCD | CLK&!D&!SCE&!Q | tt_025C_3v30 | -0.01745 | 0.01989 |
| SCD | CLK&!D&!SCE&!Q | ss_100C_3v00 | -0.01410 | 0.01635 |
| SCD | CLK&!D&!SCE&Q | tt_025C_3v30 | -0.01729 | 0.01989 |
| SCD | CLK&!D&!SCE&Q | ss_100C_3v00 | -0.01400 | 0.01628 |
| SCD | CLK&!D&SCE&!Q | tt_025C_3v30 | 0.06365 | 0.10743 |
| SCD | CLK&!D&SCE&!Q | ss_100C_3v00 | 0.05321 | 0.08771 |
| SCD | CLK&!D&SCE&Q | tt_025C_3v30 | 0.06317 | 0.10799 |
| SCD | CLK&!D&SCE&Q | ss_100C_3v00 | 0.05278 | 0.08818 |
| SCD | CLK&D&!SCE&!Q | tt_025C_3v30 | -0.00456 | 0.00588 |
| SCD | CLK&D&!SCE&!Q | ss_100C_3v00 | -0.00374 | 0.00486 |
| SCD | CLK&D&!SCE&Q | tt_025C_3v30 | -0.00452 | 0.00591 |
| SCD | CLK&D&!SCE&Q | ss_100C_3v00 | -0.00372 | 0.00493 |
| SCD | CLK&D&SCE&!Q | tt_025C_3v30 | 0.06430 | 0.11828 |
| SCD | CLK&D&SCE&!Q | ss_100C_3v00 | 0.05364 | 0.09588 |
| SCD | CLK&D&SCE&Q | tt_025C_3v30 | 0.06380 | 0.11878 |
| SCD | CLK&D&SCE&Q | ss_100C_3v00 | 0.05323 | 0.09634 |
| SCE | !CLK&!D&!SCD | tt_025C_3v30 | -0.00982 | 0.06458 |
| SCE | !CLK&!D&!SCD | ss_100C_3v00 | -0.00739 | 0.05349 |
| SCE | !CLK&!D&SCD | tt_025C_3v30 | 0.06507 | 0.15749 |
| SCE | !CLK&!D&SCD | ss_100C_3v00 | 0.05516 | 0.12887 |
| SCE | !CLK&D&!SCD | tt_025C_3v30 | 0.10794 | 0.14113 |
| SCE | !CLK&D&!SCD | ss_100C_3v00 | 0.08766 | 0.11748 |
| SCE | !CLK&D&SCD | tt_025C_3v30 | 0.01025 | 0.07942 |
| SCE | !CLK&D&SCD | ss_100C_3v00 | 0.00877 | 0.06593 |
| SCE | CLK&!D&!SCD | tt_025C_3v30 | -0.00984 | 0.06453 |
| SCE | CLK&!D&!SCD | ss_100C_3v00 | -0.00743 | 0.05344 |
| SCE | CLK&!D&SCD | tt_025C_3v30 | 0.07257 | 0.16340 |
| SCE | CLK&!D&SCD | ss_100C_3v00 | 0.06101 | 0.13363 |
| SCE | CLK&D&!SCD | tt_025C_3v30 | 0.11374 | 0.14823 |
| SCE | CLK&D&!SCD | ss_100C_3v00 | 0.09231 | 0.12305 |
| SCE | CLK&D&SCD | tt_025C_3v30 | 0.01023 | 0.07934 |
| SCE | CLK&D&SCD | ss_100C_3v00 | 0.00873 | 0.06583 |
| RESET_B | !CLK&!D&!SCD&!SCE&!Q | tt_025C_3v30 | -0.09827 | 0.13469 |
| RESET_B | !CLK&!D&!SCD&!SCE&!Q | ss_100C_3v00 | -0.07965 | 0.11077 |
| RESET_B | !CLK&!D&!SCD&!SCE&Q | tt_025C_3v30 | -0.09827 | 0.34639 |
| RESET_B | !CLK&!D&!SCD&!SCE&Q | ss_100C_3v00 | -0.07965 | 0.28023 |
| RESET_B | !CLK&!D&!SCD&SCE&!Q | tt_025C_3v30 | -0.09816 | 0.13465 |
| RESET_B | !CLK&!D&!SCD&SCE&!Q | ss_100C_3v00 | -0.07956 | 0.11074 |
| RESET_B | !CLK&!D&!SCD&SCE&Q | tt_025C_3v30 | -0.09816 | 0.34636 |
| RESET_B | !CLK&!D&!SCD&SCE&Q | ss_100C_3v00 | -0.07956 | 0.28018 |
| RESET_B | !CLK&!D&SCD&!SCE&!Q | tt_025C_3v30 | -0.09817 | 0.13467 |
| RESET_B | !CLK&!D&SCD&!SCE&!Q | ss_100C_3v00 | -0.07954 | 0.11077 |
| RESET_B | !CLK&!D&SCD&!SCE&Q | tt_025C_3v30 | -0.09817 | 0.34641 |
| RESET_B | !CLK&!D&SCD&!SCE&Q | ss_100C_3v00 | -0.07954 | 0.28028 |
| RESET_B | !CLK&!D&SCD&SCE&!Q | tt_025C_3v30 | -0.01930 | 0.20483 |
| RESET_B | !CLK&!D&SCD&SCE&!Q | ss_100C_3v00 | -0.01360 | 0.16864 |
| RESET_B | !CLK&!D&SCD&SCE&Q | tt_025C_3v30 | -0.01930 | 0.41752 |
| RESET_B | !CLK&!D&SCD&SCE&Q | ss_100C_3v00 | -0.01360 | 0.33879 |
| RESET_B | !CLK&D&!SCD&!SCE&!Q | tt_025C_3v30 | -0.00505 | 0.22550 |
| RESET_B | !CLK&D&!SCD&!SCE&!Q | ss_100C_3v00 | -0.00179 | 0.18511 |
| RESET_B | !CLK&D&!SCD&!SCE&Q | tt_025C_3v30 | -0.00505 | 0.43981 |
| RESET_B | !CLK&D&!SCD&!SCE&Q | ss_100C_3v00 | -0.00179 | 0.35669 |
| RESET_B | !CLK&D&!SCD&SCE&!Q | tt_025C_3v30 | -0.09810 | 0.13461 |
| RESET_B | !CLK&D&!SCD&SCE&!Q | ss_100C_3v00 | -0.07948 | 0.11073 |
| RESET_B | !CLK&D&!SCD&SCE&Q | tt_025C_3v30 | -0.09810 | 0.34626 |
| RESET_B | !CLK&D&!SCD&SCE&Q | ss_100C_3v00 | -0.07948 | 0.28019 |
| RESET_B | !CLK&D&SCD&!SCE&!Q | tt_025C_3v30 | -0.00764 | 0.21750 |
| RESET_B | !CLK&D&SCD&!SCE&!Q | ss_100C_3v00 | -0.00394 | 0.17867 |
| RESET_B | !CLK&D&SCD&!SCE&Q | tt_025C_3v30 | -0.00764 | 0.43072 |
| RESET_B | !CLK&D&SCD&!SCE&Q | ss_100C_3v00 | -0.00394 | 0.34940 |
| RESET_B | !CLK&D&SCD&SCE&!Q | tt_025C_3v30 | -0.01914 | 0.20459 |
| RESET_B | !CLK&D&SCD&SCE&!Q | ss_100C_3v00 | -0.01351 | 0.16842 |
| RESET_B | !CLK&D&SCD&SCE&Q | tt_025C_3v30 | -0.01914 | 0.41728 |
| RESET_B | !CLK&D&SCD&SCE&Q | ss_100C_3v00 | -0.01351 | 0.33858 |
| RESET_B | CLK&!D&!SCD&!SCE&!Q | tt_025C_3v30 | -0.09172 | 0.12995 |
| RESET_B | CLK&!D&!SCD&!SCE&!Q | ss_100C_3v00 | -0.07341 | 0.10683 |
| RESET_B | CLK&!D&!SCD&!SCE&Q | tt_025C_3v30 | -0.09172 | 0.77423 |
| RESET_B | CLK&!D&!SCD&!SCE&Q | ss_100C_3v00 | -0.07341 | 0.62676 |
| RESET_B | CLK&!D&!SCD&SCE&!Q | tt_025C_3v30 | -0.09162 | 0.12991 |
| RESET_B | CLK&!D&!SCD&SCE&!Q | ss_100C_3v00 | -0.07332 | 0.10680 |
| RESET_B | CLK&!D&!SCD&SCE&Q | tt_025C_3v30 | -0.09162 | 0.77425 |
| RESET_B | CLK&!D&!SCD&SCE&Q | ss_100C_3v00 | -0.07332 | 0.62676 |
| RESET_B | CLK&!D&SCD&!SCE&!Q | tt_025C_3v30 | -0.09162 | 0.12992 |
| RESET_B | CLK&!D&SCD&!SCE&!Q | ss_100C_3v00 | -0.07330 | 0.10681 |
| RESET_B | CLK&!D&SCD&!SCE&Q | tt_025C_3v30 | -0.09162 | 0.77426 |
| RESET_B | CLK&!D&SCD&!SCE&Q | ss_100C_3v00 | -0.07330 | 0.62684 |
| RESET_B | CLK&!D&SCD&SCE&!Q | tt_025C_3v30 | -0.00585 | 0.20547 |
| RESET_B | CLK&!D&SCD&SCE&!Q | ss_100C_3v00 | -0.00165 | 0.16899 |
| RESET_B | CLK&!D&SCD&SCE&Q | tt_025C_3v30 | -0.00585 | 0.91821 |
| RESET_B | CLK&!D&SCD&SCE&Q | ss_100C_3v00 | -0.00165 | 0.74040 |
| RESET_B | CLK&D&!SCD&!SCE&!Q | tt_025C_3v30 | 0.00831 | 0.22604 |
| RESET_B | CLK&D&!SCD&!SCE&!Q | ss_100C_3v00 | 0.01021 | 0.18533 |
| RESET_B | CLK&D&!SCD&!SCE&Q | tt_025C_3v30 | 0.00831 | 0.95107 |
| RESET_B | CLK&D&!SCD&!SCE&Q | ss_100C_3v00 | 0.01021 | 0.76664 |
| RESET_B | CLK&D&!SCD&SCE&!Q | tt_025C_3v30 | -0.09156 | 0.12987 |
| RESET_B | CLK&D&!SCD&SCE&!Q | ss_100C_3v00 | -0.07324 | 0.10678 |
| RESET_B | CLK&D&!SCD&SCE&Q | tt_025C_3v30 | -0.09156 | 0.77422 |
| RESET_B | CLK&D&!SCD&SCE&Q | ss_100C_3v00 | -0.07324 | 0.62688 |
| RESET_B | CLK&D&SCD&!SCE&!Q | tt_025C_3v30 | 0.00574 | 0.21805 |
| RESET_B | CLK&D&SCD&!SCE&!Q | ss_100C_3v00 | 0.00801 | 0.17892 |
| RESET_B | CLK&D&SCD&!SCE&Q | tt_025C_3v30 | 0.00574 | 0.93622 |
| RESET_B | CLK&D&SCD&!SCE&Q | ss_100C_3v00 | 0.00801 | 0.75486 |
| RESET_B | CLK&D&SCD&SCE&!Q | tt_025C_3v30 | -0.00569 | 0.20523 |
| RESET_B | CLK&D&SCD&SCE&!Q | ss_100C_3v00 | -0.00156 | 0.16877 |
| RESET_B | CLK&D&SCD&SCE&Q | tt_025C_3v30 | -0.00569 | 0.91775 |
| RESET_B | CLK&D&SCD&SCE&Q | ss_100C_3v00 | -0.00156 | 0.74000 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_3v30 | 0.4667 .. 2.5010 | 0.9237 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_3v00 | 0.6807 .. 2.5010 | 1.2827 .. 2.5010 |
| D | setup_rising vs CLK | (none: the worst of the states) | tt_025C_3v30 | 0.4160 .. 0.8652 | 0.3926 .. 0.9512 |
| D | setup_rising vs CLK | (none: the worst of the states) | ss_100C_3v00 | 0.6406 .. 1.0273 | 0.5430 .. 1.0215 |
| D | setup_rising vs CLK | !SCD&!SCE&RESET_B | tt_025C_3v30 | 0.4160 .. 0.8652 | 0.2949 .. 0.8965 |
| D | setup_rising vs CLK | !SCD&!SCE&RESET_B | ss_100C_3v00 | 0.6406 .. 1.0273 | 0.4199 .. 0.9395 |
| D | setup_rising vs CLK | SCD&!SCE&RESET_B | tt_025C_3v30 | 0.3965 .. 0.8340 | 0.3926 .. 0.9512 |
| D | setup_rising vs CLK | SCD&!SCE&RESET_B | ss_100C_3v00 | 0.6113 .. 0.9902 | 0.5430 .. 1.0215 |
| D | hold_rising vs CLK | (none: the worst of the states) | tt_025C_3v30 | -0.0762 .. 0.1074 | -0.3867 .. -0.0156 |
| D | hold_rising vs CLK | (none: the worst of the states) | ss_100C_3v00 | -0.0371 .. 0.1621 | -0.3320 .. 0.0156 |
| D | hold_rising vs CLK | !SCD&!SCE&RESET_B | tt_025C_3v30 | -0.1113 .. 0.0938 | -0.3867 .. -0.0156 |
| D | hold_rising vs CLK | !SCD&!SCE&RESET_B | ss_100C_3v00 | -0.0703 .. 0.1426 | -0.3320 .. 0.0156 |
| D | hold_rising vs CLK | SCD&!SCE&RESET_B | tt_025C_3v30 | -0.0762 .. 0.1074 | -0.4414 .. -0.0977 |
| D | hold_rising vs CLK | SCD&!SCE&RESET_B | ss_100C_3v00 | -0.0371 .. 0.1621 | -0.4102 .. -0.0977 |
| SCD | setup_rising vs CLK | (none: the worst of the states) | tt_025C_3v30 | 0.3301 .. 0.7285 | 0.3555 .. 1.0371 |
| SCD | setup_rising vs CLK | (none: the worst of the states) | ss_100C_3v00 | 0.5059 .. 0.8574 | 0.4922 .. 1.0898 |
| SCD | setup_rising vs CLK | !D&SCE&RESET_B | tt_025C_3v30 | 0.3125 .. 0.7227 | 0.2402 .. 0.9082 |
| SCD | setup_rising vs CLK | !D&SCE&RESET_B | ss_100C_3v00 | 0.4805 .. 0.8320 | 0.3418 .. 0.9297 |
| SCD | setup_rising vs CLK | D&SCE&RESET_B | tt_025C_3v30 | 0.3301 .. 0.7285 | 0.3555 .. 1.0371 |
| SCD | setup_rising vs CLK | D&SCE&RESET_B | ss_100C_3v00 | 0.5059 .. 0.8574 | 0.4922 .. 1.0898 |
| SCD | hold_rising vs CLK | (none: the worst of the states) | tt_025C_3v30 | 0.0039 .. 0.1484 | -0.4062 .. 0.0254 |
| SCD | hold_rising vs CLK | (none: the worst of the states) | ss_100C_3v00 | 0.0664 .. 0.2285 | -0.3379 .. 0.0742 |
| SCD | hold_rising vs CLK | !D&SCE&RESET_B | tt_025C_3v30 | -0.0020 .. 0.1484 | -0.4062 .. 0.0254 |
| SCD | hold_rising vs CLK | !D&SCE&RESET_B | ss_100C_3v00 | 0.0664 .. 0.2285 | -0.3379 .. 0.0742 |
| SCD | hold_rising vs CLK | D&SCE&RESET_B | tt_025C_3v30 | 0.0039 .. 0.1406 | -0.5312 .. -0.0645 |
| SCD | hold_rising vs CLK | D&SCE&RESET_B | ss_100C_3v00 | 0.0547 .. 0.2148 | -0.4902 .. -0.0547 |
| SCE | setup_rising vs CLK | (none: the worst of the states) | tt_025C_3v30 | 0.4492 .. 0.8301 | 0.4707 .. 1.0078 |
| SCE | setup_rising vs CLK | (none: the worst of the states) | ss_100C_3v00 | 0.6270 .. 1.0000 | 0.7129 .. 1.1367 |
| SCE | setup_rising vs CLK | !D&SCD&RESET_B | tt_025C_3v30 | 0.3301 .. 0.6309 | 0.3203 .. 1.0078 |
| SCE | setup_rising vs CLK | !D&SCD&RESET_B | ss_100C_3v00 | 0.5039 .. 0.7520 | 0.4453 .. 1.0488 |
| SCE | setup_rising vs CLK | D&!SCD&RESET_B | tt_025C_3v30 | 0.4492 .. 0.8301 | 0.4707 .. 1.0019 |
| SCE | setup_rising vs CLK | D&!SCD&RESET_B | ss_100C_3v00 | 0.6270 .. 1.0000 | 0.7129 .. 1.1367 |
| SCE | hold_rising vs CLK | (none: the worst of the states) | tt_025C_3v30 | 0.0449 .. 0.2012 | -0.3340 .. 0.0508 |
| SCE | hold_rising vs CLK | (none: the worst of the states) | ss_100C_3v00 | 0.1367 .. 0.2168 | -0.2676 .. 0.0859 |
| SCE | hold_rising vs CLK | !D&SCD&RESET_B | tt_025C_3v30 | 0.0449 .. 0.2012 | -0.5020 .. -0.0312 |
| SCE | hold_rising vs CLK | !D&SCD&RESET_B | ss_100C_3v00 | 0.1367 .. 0.2168 | -0.4492 .. -0.0098 |
| SCE | hold_rising vs CLK | D&!SCD&RESET_B | tt_025C_3v30 | -0.3203 .. -0.1504 | -0.3340 .. 0.0508 |
| SCE | hold_rising vs CLK | D&!SCD&RESET_B | ss_100C_3v00 | -0.3926 .. -0.1777 | -0.2676 .. 0.0859 |
| RESET_B | min_pulse_width vs RESET_B | (any) | tt_025C_3v30 | - | 0.2407 .. 2.5010 |
| RESET_B | min_pulse_width vs RESET_B | (any) | ss_100C_3v00 | - | 0.3227 .. 2.5010 |
| RESET_B | recovery_rising vs CLK | (any) | tt_025C_3v30 | 0.4160 .. 0.9297 | - |
| RESET_B | recovery_rising vs CLK | (any) | ss_100C_3v00 | 0.6211 .. 1.0977 | - |
| RESET_B | removal_rising vs CLK | (any) | tt_025C_3v30 | -0.6270 .. -0.1738 | - |
| RESET_B | removal_rising vs CLK | (any) | ss_100C_3v00 | -0.7090 .. -0.2598 | - |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.7089 | 1.1089 | 1.3305 | 1.7305 |
| 0.350 | 0.7610 | 1.1110 | 1.4620 | 1.8120 |
| 0.300 | 0.8347 | 1.1347 | 1.7138 | 2.0138 |
| 0.250 | 0.9363 | 1.1863 | - | - |
| 0.200 | 1.1337 | 1.3337 | - | - |
| 0.150 | - | - | - | - |
| 0.100 | - | - | - | - |
| 0.050 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.06157 | 0.7407 |
| !CLK&D&!Q | 0.06259 | 0.7443 |
| !CLK&!D&Q | 0.073 | 0.8661 |
| !CLK&D&Q | 0.07393 | 0.8696 |
| CLK&!D&!Q | 0.05789 | 0.6508 |
| CLK&D&!Q | 0.05892 | 0.6544 |
| CLK&!D&Q | 0.06878 | 0.7784 |
| CLK&D&Q | 0.0697 | 0.7821 |
| average | 0.0658 | 0.7608 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
