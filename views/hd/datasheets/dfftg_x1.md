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
| Q | output | max load 120 fF | max load 90 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.3791 | 0.4225 | 0.0718 | 0.0456 | 0.04445 | 0.03847 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.5852 | 0.5211 | 0.3583 | 0.1488 | 0.08299 | 0.00085 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.6254 | 0.6729 | 0.1002 | 0.0670 | 0.03603 | 0.03029 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.9057 | 0.8184 | 0.4784 | 0.2216 | 0.06646 | 0.00056 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !D | tt_025C_1v80 | 0.02502 | 0.02769 |
| CLK | !D | ss_100C_1v60 | 0.02010 | 0.02192 |
| CLK | D | tt_025C_1v80 | 0.02481 | 0.02797 |
| CLK | D | ss_100C_1v60 | 0.01992 | 0.02214 |
| D | !CLK&!Q | tt_025C_1v80 | 0.01790 | 0.02270 |
| D | !CLK&!Q | ss_100C_1v60 | 0.01459 | 0.01844 |
| D | !CLK&Q | tt_025C_1v80 | 0.01784 | 0.02275 |
| D | !CLK&Q | ss_100C_1v60 | 0.01454 | 0.01848 |
| D | CLK&!Q | tt_025C_1v80 | 0.00056 | 0.00585 |
| D | CLK&!Q | ss_100C_1v60 | 0.00066 | 0.00486 |
| D | CLK&Q | tt_025C_1v80 | 0.00033 | 0.00609 |
| D | CLK&Q | ss_100C_1v60 | 0.00047 | 0.00505 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_1v80 | 0.1927 .. 2.5010 | 0.2617 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_1v60 | 0.3447 .. 2.5010 | 0.4037 .. 2.5010 |
| D | setup_rising vs CLK | (any) | tt_025C_1v80 | -0.0234 .. 0.3066 | -0.1387 .. 0.5859 |
| D | setup_rising vs CLK | (any) | ss_100C_1v60 | -0.1211 .. 0.5684 | -0.2695 .. 0.7637 |
| D | hold_rising vs CLK | (any) | tt_025C_1v80 | -0.2090 .. 0.0469 | -0.4375 .. 0.2090 |
| D | hold_rising vs CLK | (any) | ss_100C_1v60 | -0.4395 .. 0.1641 | -0.5137 .. 0.4004 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.3792 | 0.7792 | 0.6275 | 1.0275 |
| 0.350 | 0.3794 | 0.7294 | 0.6295 | 0.9795 |
| 0.300 | 0.3798 | 0.6798 | 0.6341 | 0.9341 |
| 0.250 | 0.3809 | 0.6309 | 0.6442 | 0.8942 |
| 0.200 | 0.3839 | 0.5839 | 0.6619 | 0.8619 |
| 0.150 | 0.3932 | 0.5432 | 0.7017 | 0.8517 |
| 0.100 | 0.4170 | 0.5170 | - | - |
| 0.050 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.0203 | 0.03095 |
| !CLK&D&!Q | 0.02841 | 0.03268 |
| !CLK&!D&Q | 0.01235 | 0.03431 |
| !CLK&D&Q | 0.02033 | 0.03551 |
| CLK&!D&!Q | 0.0203 | 0.03107 |
| CLK&D&!Q | 0.02694 | 0.03402 |
| CLK&!D&Q | 0.01381 | 0.0332 |
| CLK&D&Q | 0.02033 | 0.03563 |
| average | 0.02035 | 0.03342 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
