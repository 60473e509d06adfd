# vtr_hv__saffsym_x1

Sense-amplifier flip-flop, symmetric output stage, drive 1.

Flip-flop: on CLK, IQ <= (D).
Function: **Q = IQ**
Function: **Q_N = IQN**

Width: **47 sites** (area 91.8192 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__saffsym_x1](../../../build/hv/pic/saffsym_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 13.51 / 13.43 | 13.39 / 13.30 |
| D | input | 6.44 / 6.44 | 6.38 / 6.38 |
| Q | output | max load 106 fF | max load 106 fF |
| Q_N | output | max load 106 fF | max load 106 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 0.5125 | 0.6897 | 0.2320 | 0.1138 | 0.01617 | -0.01796 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 0.7195 | 0.8137 | 0.4095 | 0.2545 | 0.14275 | -0.14654 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 0.7479 | 0.9983 | 0.3329 | 0.1643 | 0.01446 | -0.01560 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 1.0264 | 1.1634 | 0.5694 | 0.3660 | 0.11844 | -0.12111 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 3.7 | 0.6217 | 0.5867 | 0.2511 | 0.1105 | 0.01535 | -0.01752 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 27.2 | 0.8339 | 0.7111 | 0.4178 | 0.2505 | 0.14050 | -0.14553 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 3.7 | 0.8960 | 0.8631 | 0.3562 | 0.1596 | 0.01208 | -0.01359 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 27.2 | 1.1834 | 1.0281 | 0.5793 | 0.3606 | 0.11663 | -0.12027 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; the row without one is the worst of them, for tools that do not evaluate conditions.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | (any) | tt_025C_3v30 | 0.29333 | 0.18652 |
| CLK | (any) | ss_100C_3v00 | 0.23444 | 0.15282 |
| CLK | !D&!Q | tt_025C_3v30 | 0.14306 | 0.18174 |
| CLK | !D&!Q | ss_100C_3v00 | 0.11039 | 0.14965 |
| CLK | !D&Q | tt_025C_3v30 | 0.29333 | 0.17249 |
| CLK | !D&Q | ss_100C_3v00 | 0.23444 | 0.14204 |
| CLK | D&!Q | tt_025C_3v30 | 0.25580 | 0.18652 |
| CLK | D&!Q | ss_100C_3v00 | 0.20780 | 0.15282 |
| CLK | D&Q | tt_025C_3v30 | 0.11191 | 0.18563 |
| CLK | D&Q | ss_100C_3v00 | 0.08836 | 0.15277 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | tt_025C_3v30 | 0.4616 .. 2.5010 | 0.9830 .. 2.5010 |
| CLK | min_pulse_width vs CLK | ss_100C_3v00 | 0.5585 .. 2.5010 | 1.3718 .. 2.5010 |
| D | hold_rising vs CLK | tt_025C_3v30 | 0.1429 .. 0.3332 | 0.2219 .. 0.8487 |
| D | hold_rising vs CLK | ss_100C_3v00 | 0.2821 .. 0.3878 | 0.3953 .. 0.9847 |
| D | setup_rising vs CLK | tt_025C_3v30 | -0.0131 .. 0.7297 | 0.0140 .. 0.5485 |
| D | setup_rising vs CLK | ss_100C_3v00 | -0.0168 .. 0.5952 | 0.0174 .. 0.4429 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.5236 | 0.9236 | 0.7552 | 1.1552 |
| 0.375 | 0.5239 | 0.8989 | 0.7557 | 1.1307 |
| 0.350 | 0.5243 | 0.8743 | 0.7562 | 1.1062 |
| 0.325 | 0.5246 | 0.8496 | 0.7566 | 1.0816 |
| 0.300 | 0.5249 | 0.8249 | 0.7571 | 1.0571 |
| 0.275 | 0.5253 | 0.8003 | 0.7576 | 1.0326 |
| 0.250 | 0.5257 | 0.7757 | 0.7582 | 1.0082 |
| 0.225 | 0.5261 | 0.7511 | 0.7587 | 0.9837 |
| 0.200 | 0.5266 | 0.7266 | 0.7592 | 0.9592 |
| 0.175 | 0.5271 | 0.7021 | 0.7598 | 0.9348 |
| 0.150 | 0.5277 | 0.6777 | 0.7603 | 0.9103 |
| 0.125 | 0.5284 | 0.6534 | 0.7605 | 0.8855 |
| 0.100 | 0.5289 | 0.6289 | 0.7601 | 0.8601 |
| 0.075 | 0.5285 | 0.6035 | 0.7591 | 0.8341 |
| 0.050 | 0.5275 | 0.5775 | 0.7578 | 0.8078 |
| 0.025 | 0.5266 | 0.5516 | 0.7574 | 0.7824 |
| 0.000 | 0.5517 | 0.5517 | 0.7835 | 0.7835 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.05136 | 0.6483 |
| !CLK&D&!Q | 0.03999 | 0.5282 |
| !CLK&!D&Q | 0.05133 | 0.6483 |
| !CLK&D&Q | 0.03996 | 0.5282 |
| average | 0.04566 | 0.5883 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
