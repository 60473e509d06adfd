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
| Q | output | max load 149 fF | max load 106 fF |
| Q_N | output | max load 149 fF | max load 106 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 0.5125 | 0.6897 | 0.2320 | 0.1138 | 0.16095 | 0.12306 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 0.7195 | 0.8137 | 0.4095 | 0.2545 | 0.28753 | -0.00552 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 0.7479 | 0.9983 | 0.3330 | 0.1643 | 0.13395 | 0.10073 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 1.0264 | 1.1634 | 0.5694 | 0.3660 | 0.23794 | -0.00477 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 3.7 | 0.6218 | 0.5867 | 0.2511 | 0.1105 | 0.01536 | -0.01752 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 27.2 | 0.8339 | 0.7111 | 0.4178 | 0.2505 | 0.14050 | -0.14553 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 3.7 | 0.8960 | 0.8631 | 0.3562 | 0.1597 | 0.01208 | -0.01358 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 27.2 | 1.1834 | 1.0281 | 0.5791 | 0.3606 | 0.11662 | -0.12027 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !D | tt_025C_3v30 | 0.14306 | 0.18173 |
| CLK | !D | ss_100C_3v00 | 0.11039 | 0.14977 |
| CLK | D | tt_025C_3v30 | 0.11191 | 0.18563 |
| CLK | D | ss_100C_3v00 | 0.08837 | 0.15276 |
| D | !CLK&!Q | tt_025C_3v30 | -0.00963 | 0.04587 |
| D | !CLK&!Q | ss_100C_3v00 | -0.00716 | 0.03833 |
| D | !CLK&Q | tt_025C_3v30 | -0.01055 | 0.04683 |
| D | !CLK&Q | ss_100C_3v00 | -0.00783 | 0.03920 |
| D | CLK&!Q | tt_025C_3v30 | -0.01015 | 0.05064 |
| D | CLK&!Q | ss_100C_3v00 | -0.00774 | 0.04190 |
| D | CLK&Q | tt_025C_3v30 | -0.01038 | 0.05106 |
| D | CLK&Q | ss_100C_3v00 | -0.00792 | 0.04228 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_3v30 | 0.4617 .. 2.5010 | 0.9837 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_3v00 | 0.5587 .. 2.5010 | 1.3717 .. 2.5010 |
| D | setup_rising vs CLK | (any) | tt_025C_3v30 | -0.0117 .. 0.7305 | 0.0156 .. 0.5488 |
| D | setup_rising vs CLK | (any) | ss_100C_3v00 | -0.0156 .. 0.5957 | 0.0176 .. 0.4434 |
| D | hold_rising vs CLK | (any) | tt_025C_3v30 | 0.1387 .. 0.3340 | 0.2227 .. 0.8496 |
| D | hold_rising vs CLK | (any) | ss_100C_3v00 | 0.2832 .. 0.3887 | 0.3965 .. 0.9863 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.5236 | 0.9236 | 0.7552 | 1.1552 |
| 0.350 | 0.5243 | 0.8743 | 0.7562 | 1.1062 |
| 0.300 | 0.5250 | 0.8250 | 0.7571 | 1.0571 |
| 0.250 | 0.5257 | 0.7757 | 0.7581 | 1.0081 |
| 0.200 | 0.5266 | 0.7266 | 0.7592 | 0.9592 |
| 0.150 | 0.5277 | 0.6777 | 0.7603 | 0.9103 |
| 0.100 | 0.5289 | 0.6289 | 0.7601 | 0.8601 |
| 0.050 | 0.5275 | 0.5775 | 0.7578 | 0.8078 |
| 0.000 | 0.5517 | 0.5517 | 0.7835 | 0.7835 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.05136 | 0.6483 |
| !CLK&D&!Q | 0.03999 | 0.5282 |
| !CLK&!D&Q | 0.05133 | 0.6483 |
| !CLK&D&Q | 0.03996 | 0.5282 |
| CLK&!D&!Q | 0.04773 | 0.5581 |
| CLK&D&!Q | 0.03636 | 0.4381 |
| CLK&!D&Q | 0.04767 | 0.5589 |
| CLK&D&Q | 0.0363 | 0.4388 |
| average | 0.04384 | 0.5434 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
