# vtr_hd__saffsym_x1

Sense-amplifier flip-flop, symmetric output stage, drive 1.

Flip-flop: on CLK, IQ <= (D).
Function: **Q = IQ**
Function: **Q_N = IQN**

Width: **33 sites** (area 41.2896 um^2); nearest kit cell sky130_fd_sc_hd__dfxtp_1: 16 sites.

![layout of vtr_hd__saffsym_x1](../../../build/hd/pic/saffsym_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 8.90 / 8.81 | 8.77 / 8.69 |
| D | input | 4.00 / 4.00 | 3.95 / 3.94 |
| Q | output | max load 143 fF | max load 102 fF |
| Q_N | output | max load 143 fF | max load 101 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.2691 | 0.3561 | 0.1439 | 0.0523 | 0.03054 | 0.01960 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.4537 | 0.4246 | 0.3516 | 0.1295 | 0.06899 | -0.01847 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.4263 | 0.5861 | 0.2108 | 0.0807 | 0.02434 | 0.01556 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.6915 | 0.6907 | 0.4938 | 0.2015 | 0.05464 | -0.01454 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.3452 | 0.2966 | 0.1475 | 0.0512 | 0.00543 | -0.00509 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 0.5282 | 0.3666 | 0.3475 | 0.1286 | 0.04412 | -0.04306 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 0.5556 | 0.4856 | 0.2168 | 0.0786 | 0.00428 | -0.00398 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 0.8182 | 0.5931 | 0.4892 | 0.2003 | 0.03478 | -0.03404 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !D | tt_025C_1v80 | 0.02289 | 0.03684 |
| CLK | !D | ss_100C_1v60 | 0.01734 | 0.02951 |
| CLK | D | tt_025C_1v80 | 0.01735 | 0.03839 |
| CLK | D | ss_100C_1v60 | 0.01342 | 0.03056 |
| D | !CLK&!Q | tt_025C_1v80 | -0.00106 | 0.00858 |
| D | !CLK&!Q | ss_100C_1v60 | -0.00060 | 0.00701 |
| D | !CLK&Q | tt_025C_1v80 | -0.00129 | 0.00879 |
| D | !CLK&Q | ss_100C_1v60 | -0.00076 | 0.00720 |
| D | CLK&!Q | tt_025C_1v80 | -0.00128 | 0.00941 |
| D | CLK&!Q | ss_100C_1v60 | -0.00083 | 0.00754 |
| D | CLK&Q | tt_025C_1v80 | -0.00136 | 0.00951 |
| D | CLK&Q | ss_100C_1v60 | -0.00090 | 0.00761 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_1v80 | 0.2027 .. 2.5010 | 0.6477 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_1v60 | 0.2937 .. 2.5010 | 1.0177 .. 2.5010 |
| D | setup_rising vs CLK | (any) | tt_025C_1v80 | -0.0078 .. 0.7305 | 0.0215 .. 0.3926 |
| D | setup_rising vs CLK | (any) | ss_100C_1v60 | -0.0605 .. 0.7559 | -0.0176 .. 0.4727 |
| D | hold_rising vs CLK | (any) | tt_025C_1v80 | 0.0957 .. 0.2656 | 0.1445 .. 0.8457 |
| D | hold_rising vs CLK | (any) | ss_100C_1v60 | 0.1270 .. 0.3262 | 0.2383 .. 0.9922 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.2739 | 0.6739 | 0.4356 | 0.8356 |
| 0.350 | 0.2742 | 0.6242 | 0.4362 | 0.7862 |
| 0.300 | 0.2746 | 0.5746 | 0.4369 | 0.7369 |
| 0.250 | 0.2749 | 0.5249 | 0.4375 | 0.6875 |
| 0.200 | 0.2754 | 0.4754 | 0.4381 | 0.6381 |
| 0.150 | 0.2758 | 0.4258 | 0.4386 | 0.5886 |
| 0.100 | 0.2761 | 0.3761 | 0.4389 | 0.5389 |
| 0.050 | 0.2762 | 0.3262 | 0.4386 | 0.4886 |
| 0.000 | 0.2866 | 0.2866 | 0.4530 | 0.4530 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.008746 | 0.04566 |
| !CLK&D&!Q | 0.01118 | 0.04724 |
| !CLK&!D&Q | 0.008659 | 0.04589 |
| !CLK&D&Q | 0.01127 | 0.04748 |
| CLK&!D&!Q | 0.0179 | 0.028 |
| CLK&D&!Q | 0.02043 | 0.02959 |
| CLK&!D&Q | 0.01785 | 0.02823 |
| CLK&D&Q | 0.02038 | 0.02983 |
| average | 0.01455 | 0.03774 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
