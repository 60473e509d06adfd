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
| Q | output | max load 111 fF | max load 76 fF |
| Q_N | output | max load 112 fF | max load 78 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| RESET_B -> Q (clear) | tt_025C_1v80 | 3.7 | - | 0.1949 | - | 0.1584 | - | -0.00475 |
| RESET_B -> Q (clear) | tt_025C_1v80 | 27.2 | - | 0.3411 | - | 0.3168 | - | -0.03705 |
| RESET_B -> Q (clear) | ss_100C_1v60 | 3.7 | - | 0.2985 | - | 0.2488 | - | -0.00379 |
| RESET_B -> Q (clear) | ss_100C_1v60 | 27.2 | - | 0.5301 | - | 0.4826 | - | -0.03006 |
| RESET_B -> Q (clear) when !CLK | tt_025C_1v80 | 3.7 | - | 0.1624 | - | 0.1205 | - | - |
| RESET_B -> Q (clear) when !CLK | tt_025C_1v80 | 27.2 | - | 0.3001 | - | 0.2602 | - | - |
| RESET_B -> Q (clear) when !CLK | ss_100C_1v60 | 3.7 | - | 0.2458 | - | 0.1844 | - | - |
| RESET_B -> Q (clear) when !CLK | ss_100C_1v60 | 27.2 | - | 0.4605 | - | 0.3974 | - | - |
| RESET_B -> Q (clear) when CLK | tt_025C_1v80 | 3.7 | - | 0.1949 | - | 0.1584 | - | - |
| RESET_B -> Q (clear) when CLK | tt_025C_1v80 | 27.2 | - | 0.3411 | - | 0.3168 | - | - |
| RESET_B -> Q (clear) when CLK | ss_100C_1v60 | 3.7 | - | 0.2985 | - | 0.2488 | - | - |
| RESET_B -> Q (clear) when CLK | ss_100C_1v60 | 27.2 | - | 0.5301 | - | 0.4826 | - | - |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.3685 | 0.3660 | 0.2103 | 0.0947 | 0.03738 | 0.02614 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.5815 | 0.4667 | 0.4593 | 0.1992 | 0.07564 | -0.01203 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.5837 | 0.6074 | 0.3154 | 0.1543 | 0.02980 | 0.02083 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.8994 | 0.7721 | 0.6533 | 0.3280 | 0.05991 | -0.00937 |
| RESET_B -> Q_N (clear) | tt_025C_1v80 | 3.7 | 0.4215 | - | 0.1825 | - | 0.00498 | - |
| RESET_B -> Q_N (clear) | tt_025C_1v80 | 27.2 | 0.5570 | - | 0.4361 | - | 0.04348 | - |
| RESET_B -> Q_N (clear) | ss_100C_1v60 | 3.7 | 0.6132 | - | 0.2765 | - | 0.00386 | - |
| RESET_B -> Q_N (clear) | ss_100C_1v60 | 27.2 | 0.8176 | - | 0.6184 | - | 0.03399 | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_1v80 | 3.7 | 0.2295 | - | 0.1825 | - | - | - |
| RESET_B -> Q_N (clear) when !CLK | tt_025C_1v80 | 27.2 | 0.4170 | - | 0.4361 | - | - | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_1v60 | 3.7 | 0.3202 | - | 0.2765 | - | - | - |
| RESET_B -> Q_N (clear) when !CLK | ss_100C_1v60 | 27.2 | 0.5959 | - | 0.6184 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_1v80 | 3.7 | 0.4215 | - | 0.1499 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | tt_025C_1v80 | 27.2 | 0.5570 | - | 0.3191 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_1v60 | 3.7 | 0.6132 | - | 0.2310 | - | - | - |
| RESET_B -> Q_N (clear) when CLK | ss_100C_1v60 | 27.2 | 0.8176 | - | 0.4733 | - | - | - |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.3798 | 0.3371 | 0.2022 | 0.0909 | 0.00545 | -0.00509 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 0.6023 | 0.4443 | 0.4485 | 0.1972 | 0.04396 | -0.04314 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 0.6048 | 0.5591 | 0.3018 | 0.1492 | 0.00433 | -0.00397 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 0.9319 | 0.7356 | 0.6385 | 0.3254 | 0.03460 | -0.03408 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !((SCD&SCE)|(D&!SCE)) | tt_025C_1v80 | 0.01940 | 0.04006 |
| CLK | !((SCD&SCE)|(D&!SCE)) | ss_100C_1v60 | 0.01491 | 0.03196 |
| CLK | ((SCD&SCE)|(D&!SCE)) | tt_025C_1v80 | 0.01607 | 0.04104 |
| CLK | ((SCD&SCE)|(D&!SCE)) | ss_100C_1v60 | 0.01258 | 0.03276 |
| D | !CLK&!SCD&!SCE&!Q | tt_025C_1v80 | 0.01512 | 0.02243 |
| D | !CLK&!SCD&!SCE&!Q | ss_100C_1v60 | 0.01259 | 0.01770 |
| D | !CLK&!SCD&!SCE&Q | tt_025C_1v80 | 0.01478 | 0.02277 |
| D | !CLK&!SCD&!SCE&Q | ss_100C_1v60 | 0.01235 | 0.01802 |
| D | !CLK&!SCD&SCE&!Q | tt_025C_1v80 | -0.00228 | 0.00280 |
| D | !CLK&!SCD&SCE&!Q | ss_100C_1v60 | -0.00172 | 0.00218 |
| D | !CLK&!SCD&SCE&Q | tt_025C_1v80 | -0.00240 | 0.00288 |
| D | !CLK&!SCD&SCE&Q | ss_100C_1v60 | -0.00184 | 0.00228 |
| D | !CLK&SCD&!SCE&!Q | tt_025C_1v80 | 0.01421 | 0.02296 |
| D | !CLK&SCD&!SCE&!Q | ss_100C_1v60 | 0.01182 | 0.01800 |
| D | !CLK&SCD&!SCE&Q | tt_025C_1v80 | 0.01415 | 0.02305 |
| D | !CLK&SCD&!SCE&Q | ss_100C_1v60 | 0.01176 | 0.01812 |
| D | !CLK&SCD&SCE&!Q | tt_025C_1v80 | -0.00239 | 0.00244 |
| D | !CLK&SCD&SCE&!Q | ss_100C_1v60 | -0.00184 | 0.00189 |
| D | !CLK&SCD&SCE&Q | tt_025C_1v80 | -0.00241 | 0.00245 |
| D | !CLK&SCD&SCE&Q | ss_100C_1v60 | -0.00186 | 0.00191 |
| D | CLK&!SCD&!SCE&!Q | tt_025C_1v80 | 0.01580 | 0.02323 |
| D | CLK&!SCD&!SCE&!Q | ss_100C_1v60 | 0.01297 | 0.01821 |
| D | CLK&!SCD&!SCE&Q | tt_025C_1v80 | 0.01566 | 0.02342 |
| D | CLK&!SCD&!SCE&Q | ss_100C_1v60 | 0.01285 | 0.01837 |
| D | CLK&!SCD&SCE&!Q | tt_025C_1v80 | -0.00230 | 0.00278 |
| D | CLK&!SCD&SCE&!Q | ss_100C_1v60 | -0.00174 | 0.00216 |
| D | CLK&!SCD&SCE&Q | tt_025C_1v80 | -0.00243 | 0.00284 |
| D | CLK&!SCD&SCE&Q | ss_100C_1v60 | -0.00187 | 0.00223 |
| D | CLK&SCD&!SCE&!Q | tt_025C_1v80 | 0.01531 | 0.02390 |
| D | CLK&SCD&!SCE&!Q | ss_100C_1v60 | 0.01257 | 0.01867 |
| D | CLK&SCD&!SCE&Q | tt_025C_1v80 | 0.01516 | 0.02406 |
| D | CLK&SCD&!SCE&Q | ss_100C_1v60 | 0.01245 | 0.01881 |
| D | CLK&SCD&SCE&!Q | tt_025C_1v80 | -0.00243 | 0.00242 |
| D | CLK&SCD&SCE&!Q | ss_100C_1v60 | -0.00188 | 0.00188 |
| D | CLK&SCD&SCE&Q | tt_025C_1v80 | -0.00243 | 0.00242 |
| D | CLK&SCD&SCE&Q | ss_100C_1v60 | -0.00188 | 0.00188 |
| SCD | !CLK&!D&!SCE&!Q | tt_025C_1v80 | -0.00232 | 0.00303 |
| SCD | !CLK&!D&!SCE&!Q | ss_100C_1v60 | -0.00171 | 0.00239 |
| SCD | !CLK&!D&!SCE&Q | tt_025C_1v80 | -0.00215 | 0.00301 |
| SCD | !CLK&!D&!SCE&Q | ss_100C_1v60 | -0.00163 | 0.00237 |
| SCD | !CLK&!D&SCE&!Q | tt_025C_1v80 | 0.01256 | 0.01943 |
| SCD | !CLK&!D&SCE&!Q | ss_100C_1v60 | 0.01042 | 0.01541 |
| SCD | !CLK&!D&SCE&Q | tt_025C_1v80 | 0.01251 | 0.01944 |
| SCD | !CLK&!D&SCE&Q | ss_100C_1v60 | 0.01038 | 0.01542 |
| SCD | !CLK&D&!SCE&!Q | tt_025C_1v80 | -0.00096 | 0.00119 |
| SCD | !CLK&D&!SCE&!Q | ss_100C_1v60 | -0.00075 | 0.00098 |
| SCD | !CLK&D&!SCE&Q | tt_025C_1v80 | -0.00089 | 0.00121 |
| SCD | !CLK&D&!SCE&Q | ss_100C_1v60 | -0.00066 | 0.00101 |
| SCD | !CLK&D&SCE&!Q | tt_025C_1v80 | 0.01257 | 0.02127 |
| SCD | !CLK&D&SCE&!Q | ss_100C_1v60 | 0.01041 | 0.01675 |
| SCD | !CLK&D&SCE&Q | tt_025C_1v80 | 0.01257 | 0.02126 |
| SCD | !CLK&D&SCE&Q | ss_100C_1v60 | 0.01043 | 0.01674 |
| SCD | CLK&!D&!SCE&!Q | tt_025C_1v80 | -0.00210 | 0.00299 |
| SCD | CLK&!D&!SCE&!Q | ss_100C_1v60 | -0.00157 | 0.00235 |
| SCD | CLK&!D&!SCE&Q | tt_025C_1v80 | -0.00216 | 0.00299 |
| SCD | CLK&!D&!SCE&Q | ss_100C_1v60 | -0.00164 | 0.00235 |
| SCD | CLK&!D&SCE&!Q | tt_025C_1v80 | 0.01373 | 0.02043 |
| SCD | CLK&!D&SCE&!Q | ss_100C_1v60 | 0.01125 | 0.01614 |
| SCD | CLK&!D&SCE&Q | tt_025C_1v80 | 0.01358 | 0.02058 |
| SCD | CLK&!D&SCE&Q | ss_100C_1v60 | 0.01113 | 0.01625 |
| SCD | CLK&D&!SCE&!Q | tt_025C_1v80 | -0.00098 | 0.00116 |
| SCD | CLK&D&!SCE&!Q | ss_100C_1v60 | -0.00077 | 0.00096 |
| SCD | CLK&D&!SCE&Q | tt_025C_1v80 | -0.00098 | 0.00116 |
| SCD | CLK&D&!SCE&Q | ss_100C_1v60 | -0.00077 | 0.00096 |
| SCD | CLK&D&SCE&!Q | tt_025C_1v80 | 0.01378 | 0.02226 |
| SCD | CLK&D&SCE&!Q | ss_100C_1v60 | 0.01128 | 0.01747 |
| SCD | CLK&D&SCE&Q | tt_025C_1v80 | 0.01364 | 0.02240 |
| SCD | CLK&D&SCE&Q | ss_100C_1v60 | 0.01116 | 0.01758 |
| SCE | !CLK&!D&!SCD | tt_025C_1v80 | -0.00075 | 0.01106 |
| SCE | !CLK&!D&!SCD | ss_100C_1v60 | -0.00039 | 0.00886 |
| SCE | !CLK&!D&SCD | tt_025C_1v80 | 0.01447 | 0.02928 |
| SCE | !CLK&!D&SCD | ss_100C_1v60 | 0.01208 | 0.02327 |
| SCE | !CLK&D&!SCD | tt_025C_1v80 | 0.02052 | 0.02665 |
| SCE | !CLK&D&!SCD | ss_100C_1v60 | 0.01627 | 0.02173 |
| SCE | !CLK&D&SCD | tt_025C_1v80 | 0.00178 | 0.01367 |
| SCE | !CLK&D&SCD | ss_100C_1v60 | 0.00154 | 0.01102 |
| SCE | CLK&!D&!SCD | tt_025C_1v80 | -0.00078 | 0.01104 |
| SCE | CLK&!D&!SCD | ss_100C_1v60 | -0.00041 | 0.00884 |
| SCE | CLK&!D&SCD | tt_025C_1v80 | 0.01571 | 0.03040 |
| SCE | CLK&!D&SCD | ss_100C_1v60 | 0.01296 | 0.02409 |
| SCE | CLK&D&!SCD | tt_025C_1v80 | 0.02160 | 0.02782 |
| SCE | CLK&D&!SCD | ss_100C_1v60 | 0.01704 | 0.02258 |
| SCE | CLK&D&SCD | tt_025C_1v80 | 0.00177 | 0.01364 |
| SCE | CLK&D&SCD | ss_100C_1v60 | 0.00153 | 0.01100 |
| RESET_B | !CLK&!D&!SCD&!SCE&!Q | tt_025C_1v80 | -0.01771 | 0.02538 |
| RESET_B | !CLK&!D&!SCD&!SCE&!Q | ss_100C_1v60 | -0.01358 | 0.02007 |
| RESET_B | !CLK&!D&!SCD&!SCE&Q | tt_025C_1v80 | -0.01771 | 0.07013 |
| RESET_B | !CLK&!D&!SCD&!SCE&Q | ss_100C_1v60 | -0.01358 | 0.05459 |
| RESET_B | !CLK&!D&!SCD&SCE&!Q | tt_025C_1v80 | -0.01769 | 0.02537 |
| RESET_B | !CLK&!D&!SCD&SCE&!Q | ss_100C_1v60 | -0.01357 | 0.02006 |
| RESET_B | !CLK&!D&!SCD&SCE&Q | tt_025C_1v80 | -0.01769 | 0.07012 |
| RESET_B | !CLK&!D&!SCD&SCE&Q | ss_100C_1v60 | -0.01357 | 0.05457 |
| RESET_B | !CLK&!D&SCD&!SCE&!Q | tt_025C_1v80 | -0.01768 | 0.02538 |
| RESET_B | !CLK&!D&SCD&!SCE&!Q | ss_100C_1v60 | -0.01355 | 0.02007 |
| RESET_B | !CLK&!D&SCD&!SCE&Q | tt_025C_1v80 | -0.01768 | 0.07014 |
| RESET_B | !CLK&!D&SCD&!SCE&Q | ss_100C_1v60 | -0.01355 | 0.05459 |
| RESET_B | !CLK&!D&SCD&SCE&!Q | tt_025C_1v80 | -0.00112 | 0.03908 |
| RESET_B | !CLK&!D&SCD&SCE&!Q | ss_100C_1v60 | -0.00001 | 0.03125 |
| RESET_B | !CLK&!D&SCD&SCE&Q | tt_025C_1v80 | -0.00112 | 0.08408 |
| RESET_B | !CLK&!D&SCD&SCE&Q | ss_100C_1v60 | -0.00001 | 0.06590 |
| RESET_B | !CLK&D&!SCD&!SCE&!Q | tt_025C_1v80 | 0.00145 | 0.04168 |
| RESET_B | !CLK&D&!SCD&!SCE&!Q | ss_100C_1v60 | 0.00208 | 0.03320 |
| RESET_B | !CLK&D&!SCD&!SCE&Q | tt_025C_1v80 | 0.00145 | 0.08694 |
| RESET_B | !CLK&D&!SCD&!SCE&Q | ss_100C_1v60 | 0.00208 | 0.06807 |
| RESET_B | !CLK&D&!SCD&SCE&!Q | tt_025C_1v80 | -0.01767 | 0.02537 |
| RESET_B | !CLK&D&!SCD&SCE&!Q | ss_100C_1v60 | -0.01354 | 0.02006 |
| RESET_B | !CLK&D&!SCD&SCE&Q | tt_025C_1v80 | -0.01767 | 0.07011 |
| RESET_B | !CLK&D&!SCD&SCE&Q | ss_100C_1v60 | -0.01354 | 0.05458 |
| RESET_B | !CLK&D&SCD&!SCE&!Q | tt_025C_1v80 | 0.00098 | 0.04054 |
| RESET_B | !CLK&D&SCD&!SCE&!Q | ss_100C_1v60 | 0.00169 | 0.03234 |
| RESET_B | !CLK&D&SCD&!SCE&Q | tt_025C_1v80 | 0.00098 | 0.08575 |
| RESET_B | !CLK&D&SCD&!SCE&Q | ss_100C_1v60 | 0.00169 | 0.06718 |
| RESET_B | !CLK&D&SCD&SCE&!Q | tt_025C_1v80 | -0.00112 | 0.03904 |
| RESET_B | !CLK&D&SCD&SCE&!Q | ss_100C_1v60 | -0.00000 | 0.03122 |
| RESET_B | !CLK&D&SCD&SCE&Q | tt_025C_1v80 | -0.00112 | 0.08404 |
| RESET_B | !CLK&D&SCD&SCE&Q | ss_100C_1v60 | -0.00000 | 0.06587 |
| RESET_B | CLK&!D&!SCD&!SCE&!Q | tt_025C_1v80 | -0.01626 | 0.02417 |
| RESET_B | CLK&!D&!SCD&!SCE&!Q | ss_100C_1v60 | -0.01255 | 0.01910 |
| RESET_B | CLK&!D&!SCD&!SCE&Q | tt_025C_1v80 | -0.01626 | 0.15394 |
| RESET_B | CLK&!D&!SCD&!SCE&Q | ss_100C_1v60 | -0.01255 | 0.12089 |
| RESET_B | CLK&!D&!SCD&SCE&!Q | tt_025C_1v80 | -0.01625 | 0.02416 |
| RESET_B | CLK&!D&!SCD&SCE&!Q | ss_100C_1v60 | -0.01255 | 0.01910 |
| RESET_B | CLK&!D&!SCD&SCE&Q | tt_025C_1v80 | -0.01625 | 0.15393 |
| RESET_B | CLK&!D&!SCD&SCE&Q | ss_100C_1v60 | -0.01255 | 0.12089 |
| RESET_B | CLK&!D&SCD&!SCE&!Q | tt_025C_1v80 | -0.01624 | 0.02417 |
| RESET_B | CLK&!D&SCD&!SCE&!Q | ss_100C_1v60 | -0.01252 | 0.01910 |
| RESET_B | CLK&!D&SCD&!SCE&Q | tt_025C_1v80 | -0.01624 | 0.15395 |
| RESET_B | CLK&!D&SCD&!SCE&Q | ss_100C_1v60 | -0.01252 | 0.12090 |
| RESET_B | CLK&!D&SCD&SCE&!Q | tt_025C_1v80 | 0.00145 | 0.03890 |
| RESET_B | CLK&!D&SCD&SCE&!Q | ss_100C_1v60 | 0.00184 | 0.03099 |
| RESET_B | CLK&!D&SCD&SCE&Q | tt_025C_1v80 | 0.00145 | 0.18899 |
| RESET_B | CLK&!D&SCD&SCE&Q | ss_100C_1v60 | 0.00184 | 0.14928 |
| RESET_B | CLK&D&!SCD&!SCE&!Q | tt_025C_1v80 | 0.00402 | 0.04149 |
| RESET_B | CLK&D&!SCD&!SCE&!Q | ss_100C_1v60 | 0.00393 | 0.03293 |
| RESET_B | CLK&D&!SCD&!SCE&Q | tt_025C_1v80 | 0.00402 | 0.19335 |
| RESET_B | CLK&D&!SCD&!SCE&Q | ss_100C_1v60 | 0.00393 | 0.15310 |
| RESET_B | CLK&D&!SCD&SCE&!Q | tt_025C_1v80 | -0.01623 | 0.02416 |
| RESET_B | CLK&D&!SCD&SCE&!Q | ss_100C_1v60 | -0.01252 | 0.01907 |
| RESET_B | CLK&D&!SCD&SCE&Q | tt_025C_1v80 | -0.01623 | 0.15393 |
| RESET_B | CLK&D&!SCD&SCE&Q | ss_100C_1v60 | -0.01252 | 0.12087 |
| RESET_B | CLK&D&SCD&!SCE&!Q | tt_025C_1v80 | 0.00355 | 0.04036 |
| RESET_B | CLK&D&SCD&!SCE&!Q | ss_100C_1v60 | 0.00354 | 0.03207 |
| RESET_B | CLK&D&SCD&!SCE&Q | tt_025C_1v80 | 0.00355 | 0.19135 |
| RESET_B | CLK&D&SCD&!SCE&Q | ss_100C_1v60 | 0.00354 | 0.15130 |
| RESET_B | CLK&D&SCD&SCE&!Q | tt_025C_1v80 | 0.00145 | 0.03886 |
| RESET_B | CLK&D&SCD&SCE&!Q | ss_100C_1v60 | 0.00184 | 0.03096 |
| RESET_B | CLK&D&SCD&SCE&Q | tt_025C_1v80 | 0.00145 | 0.18901 |
| RESET_B | CLK&D&SCD&SCE&Q | ss_100C_1v60 | 0.00184 | 0.14925 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_1v80 | 0.2307 .. 2.5010 | 0.6167 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_1v60 | 0.3977 .. 2.5010 | 0.9727 .. 2.5010 |
| D | setup_rising vs CLK | (none: the worst of the states) | tt_025C_1v80 | 0.1562 .. 0.4941 | 0.2773 .. 0.8633 |
| D | setup_rising vs CLK | (none: the worst of the states) | ss_100C_1v60 | 0.2090 .. 0.8516 | 0.3887 .. 1.1016 |
| D | setup_rising vs CLK | !SCD&!SCE&RESET_B | tt_025C_1v80 | 0.1562 .. 0.4941 | 0.2109 .. 0.8164 |
| D | setup_rising vs CLK | !SCD&!SCE&RESET_B | ss_100C_1v60 | 0.2090 .. 0.8516 | 0.2852 .. 1.0117 |
| D | setup_rising vs CLK | SCD&!SCE&RESET_B | tt_025C_1v80 | 0.1523 .. 0.4902 | 0.2773 .. 0.8633 |
| D | setup_rising vs CLK | SCD&!SCE&RESET_B | ss_100C_1v60 | 0.2051 .. 0.8477 | 0.3887 .. 1.1016 |
| D | hold_rising vs CLK | (none: the worst of the states) | tt_025C_1v80 | -0.0488 .. 0.1738 | -0.5859 .. -0.0254 |
| D | hold_rising vs CLK | (none: the worst of the states) | ss_100C_1v60 | -0.1934 .. 0.3516 | -0.7109 .. 0.0801 |
| D | hold_rising vs CLK | !SCD&!SCE&RESET_B | tt_025C_1v80 | -0.0605 .. 0.1680 | -0.5859 .. -0.0254 |
| D | hold_rising vs CLK | !SCD&!SCE&RESET_B | ss_100C_1v60 | -0.2012 .. 0.3438 | -0.7109 .. 0.0801 |
| D | hold_rising vs CLK | SCD&!SCE&RESET_B | tt_025C_1v80 | -0.0488 .. 0.1738 | -0.6328 .. -0.0879 |
| D | hold_rising vs CLK | SCD&!SCE&RESET_B | ss_100C_1v60 | -0.1934 .. 0.3516 | -0.7832 .. -0.0254 |
| SCD | setup_rising vs CLK | (none: the worst of the states) | tt_025C_1v80 | 0.1328 .. 0.4434 | 0.2461 .. 0.8828 |
| SCD | setup_rising vs CLK | (none: the worst of the states) | ss_100C_1v60 | 0.1719 .. 0.7891 | 0.3418 .. 1.0938 |
| SCD | setup_rising vs CLK | !D&SCE&RESET_B | tt_025C_1v80 | 0.1230 .. 0.4219 | 0.1641 .. 0.7676 |
| SCD | setup_rising vs CLK | !D&SCE&RESET_B | ss_100C_1v60 | 0.1543 .. 0.7578 | 0.2148 .. 0.9336 |
| SCD | setup_rising vs CLK | D&SCE&RESET_B | tt_025C_1v80 | 0.1328 .. 0.4434 | 0.2461 .. 0.8828 |
| SCD | setup_rising vs CLK | D&SCE&RESET_B | ss_100C_1v60 | 0.1719 .. 0.7891 | 0.3418 .. 1.0938 |
| SCD | hold_rising vs CLK | (none: the worst of the states) | tt_025C_1v80 | 0.0117 .. 0.1875 | -0.5547 .. 0.0137 |
| SCD | hold_rising vs CLK | (none: the worst of the states) | ss_100C_1v60 | -0.1133 .. 0.3789 | -0.6660 .. 0.1387 |
| SCD | hold_rising vs CLK | !D&SCE&RESET_B | tt_025C_1v80 | 0.0117 .. 0.1875 | -0.5547 .. 0.0137 |
| SCD | hold_rising vs CLK | !D&SCE&RESET_B | ss_100C_1v60 | -0.1133 .. 0.3789 | -0.6660 .. 0.1387 |
| SCD | hold_rising vs CLK | D&SCE&RESET_B | tt_025C_1v80 | -0.0039 .. 0.1836 | -0.6562 .. -0.0605 |
| SCD | hold_rising vs CLK | D&SCE&RESET_B | ss_100C_1v60 | -0.1348 .. 0.3711 | -0.7910 .. 0.0176 |
| SCE | setup_rising vs CLK | (none: the worst of the states) | tt_025C_1v80 | 0.2949 .. 0.5059 | 0.2324 .. 0.8730 |
| SCE | setup_rising vs CLK | (none: the worst of the states) | ss_100C_1v60 | 0.4219 .. 0.8418 | 0.3398 .. 1.0859 |
| SCE | setup_rising vs CLK | !D&SCD&RESET_B | tt_025C_1v80 | 0.1328 .. 0.3887 | 0.2324 .. 0.8730 |
| SCE | setup_rising vs CLK | !D&SCD&RESET_B | ss_100C_1v60 | 0.1719 .. 0.7207 | 0.3242 .. 1.0859 |
| SCE | setup_rising vs CLK | D&!SCD&RESET_B | tt_025C_1v80 | 0.2949 .. 0.5059 | 0.2109 .. 0.6426 |
| SCE | setup_rising vs CLK | D&!SCD&RESET_B | ss_100C_1v60 | 0.4219 .. 0.8418 | 0.2930 .. 0.9395 |
| SCE | hold_rising vs CLK | (none: the worst of the states) | tt_025C_1v80 | 0.0137 .. 0.1816 | -0.3457 .. 0.1191 |
| SCE | hold_rising vs CLK | (none: the worst of the states) | ss_100C_1v60 | -0.1152 .. 0.3672 | -0.4160 .. 0.2715 |
| SCE | hold_rising vs CLK | !D&SCD&RESET_B | tt_025C_1v80 | 0.0137 .. 0.1816 | -0.6406 .. -0.0488 |
| SCE | hold_rising vs CLK | !D&SCD&RESET_B | ss_100C_1v60 | -0.1152 .. 0.3672 | -0.7812 .. 0.0293 |
| SCE | hold_rising vs CLK | D&!SCD&RESET_B | tt_025C_1v80 | -0.2852 .. -0.1055 | -0.3457 .. 0.1191 |
| SCE | hold_rising vs CLK | D&!SCD&RESET_B | ss_100C_1v60 | -0.5547 .. -0.0566 | -0.4160 .. 0.2715 |
| RESET_B | min_pulse_width vs RESET_B | (any) | tt_025C_1v80 | - | 0.1587 .. 2.5010 |
| RESET_B | min_pulse_width vs RESET_B | (any) | ss_100C_1v60 | - | 0.2337 .. 2.5010 |
| RESET_B | recovery_rising vs CLK | (any) | tt_025C_1v80 | 0.1465 .. 0.4863 | - |
| RESET_B | recovery_rising vs CLK | (any) | ss_100C_1v60 | 0.1973 .. 0.8438 | - |
| RESET_B | removal_rising vs CLK | (any) | tt_025C_1v80 | -0.2383 .. -0.0176 | - |
| RESET_B | removal_rising vs CLK | (any) | ss_100C_1v60 | -0.4688 .. 0.0039 | - |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.3748 | 0.7748 | 0.6277 | 1.0277 |
| 0.350 | 0.3749 | 0.7249 | 0.6732 | 1.0232 |
| 0.300 | 0.3755 | 0.6755 | 0.7244 | 1.0244 |
| 0.250 | 0.3814 | 0.6314 | 0.7785 | 1.0285 |
| 0.200 | 0.4138 | 0.6138 | 0.8363 | 1.0363 |
| 0.150 | 0.4657 | 0.6157 | 0.9433 | 1.0933 |
| 0.100 | 0.5234 | 0.6234 | - | - |
| 0.050 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.01373 | 0.05808 |
| !CLK&D&!Q | 0.01386 | 0.06325 |
| !CLK&!D&Q | 0.01626 | 0.06176 |
| !CLK&D&Q | 0.01667 | 0.06693 |
| CLK&!D&!Q | 0.02134 | 0.03835 |
| CLK&D&!Q | 0.02163 | 0.04353 |
| CLK&!D&Q | 0.02666 | 0.04477 |
| CLK&D&Q | 0.02691 | 0.04995 |
| average | 0.01963 | 0.05333 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
