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
| D | hold_rising vs CLK | tt_025C_3v30 | 0.1427 .. 0.3300 | 0.2218 .. 0.8443 |
| D | hold_rising vs CLK | ss_100C_3v00 | 0.2559 .. 0.3905 | 0.3949 .. 0.9653 |
| D | setup_rising vs CLK | tt_025C_3v30 | -0.0119 .. 0.7353 | 0.0155 .. 0.5559 |
| D | setup_rising vs CLK | ss_100C_3v00 | -0.0076 .. 0.5947 | 0.0366 .. 0.4458 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.5222 | 0.9222 | 0.7706 | 1.1706 |
| 0.375 | 0.5227 | 0.8977 | 0.7718 | 1.1468 |
| 0.350 | 0.5231 | 0.8731 | 0.7729 | 1.1229 |
| 0.325 | 0.5236 | 0.8486 | 0.7741 | 1.0991 |
| 0.300 | 0.5241 | 0.8241 | 0.7752 | 1.0752 |
| 0.275 | 0.5246 | 0.7996 | 0.7763 | 1.0513 |
| 0.250 | 0.5252 | 0.7752 | 0.7775 | 1.0275 |
| 0.225 | 0.5257 | 0.7507 | 0.7786 | 1.0036 |
| 0.200 | 0.5264 | 0.7264 | 0.7797 | 0.9797 |
| 0.175 | 0.5271 | 0.7021 | 0.7809 | 0.9559 |
| 0.150 | 0.5278 | 0.6778 | 0.7820 | 0.9320 |
| 0.125 | 0.5288 | 0.6538 | 0.7829 | 0.9079 |
| 0.100 | 0.5296 | 0.6296 | 0.7828 | 0.8828 |
| 0.075 | 0.5294 | 0.6044 | 0.7817 | 0.8567 |
| 0.050 | 0.5283 | 0.5783 | 0.7800 | 0.8300 |
| 0.025 | 0.5273 | 0.5523 | 0.7797 | 0.8047 |
| 0.000 | 0.5534 | 0.5534 | 0.8118 | 0.8118 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.05136 | 0.6483 |
| !CLK&D&!Q | 0.03999 | 0.5282 |
| !CLK&!D&Q | 0.05133 | 0.6483 |
| !CLK&D&Q | 0.03996 | 0.5282 |
| average | 0.04566 | 0.5883 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
