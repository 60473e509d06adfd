# vtr_hd__saffnand_x1

Sense-amplifier flip-flop, NAND S-R latch, drive 1.

Flip-flop: on CLK, IQ <= (D).
Function: **Q = IQ**
Function: **Q_N = IQN**

Width: **23 sites** (area 28.7776 um^2); nearest kit cell sky130_fd_sc_hd__dfxtp_1: 16 sites.

![layout of vtr_hd__saffnand_x1](../../../build/hd/pic/saffnand_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 8.89 / 8.81 | 8.76 / 8.69 |
| D | input | 4.00 / 4.00 | 3.95 / 3.94 |
| Q | output | max load 145 fF | max load 99 fF |
| Q_N | output | max load 146 fF | max load 100 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.2140 | 0.3442 | 0.1290 | 0.0856 | 0.03079 | 0.01355 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.4217 | 0.4859 | 0.3896 | 0.2667 | 0.06887 | -0.02462 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.3307 | 0.5505 | 0.1750 | 0.1373 | 0.02430 | 0.01045 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.6134 | 0.7784 | 0.5434 | 0.4294 | 0.05435 | -0.01967 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.2721 | 0.2865 | 0.1364 | 0.0847 | 0.00535 | -0.00494 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 0.4825 | 0.4298 | 0.3887 | 0.2683 | 0.04381 | -0.04283 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 0.4258 | 0.4550 | 0.1876 | 0.1359 | 0.00423 | -0.00389 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 0.7126 | 0.6856 | 0.5444 | 0.4322 | 0.03457 | -0.03382 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !D | tt_025C_1v80 | 0.00878 | 0.02841 |
| CLK | !D | ss_100C_1v60 | 0.00643 | 0.02302 |
| CLK | D | tt_025C_1v80 | 0.00404 | 0.02681 |
| CLK | D | ss_100C_1v60 | 0.00306 | 0.02153 |
| D | !CLK&!Q | tt_025C_1v80 | -0.00107 | 0.00857 |
| D | !CLK&!Q | ss_100C_1v60 | -0.00059 | 0.00703 |
| D | !CLK&Q | tt_025C_1v80 | -0.00130 | 0.00877 |
| D | !CLK&Q | ss_100C_1v60 | -0.00077 | 0.00718 |
| D | CLK&!Q | tt_025C_1v80 | -0.00128 | 0.00941 |
| D | CLK&!Q | ss_100C_1v60 | -0.00083 | 0.00753 |
| D | CLK&Q | tt_025C_1v80 | -0.00136 | 0.00950 |
| D | CLK&Q | ss_100C_1v60 | -0.00090 | 0.00760 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_1v80 | 0.1597 .. 2.5010 | 0.4517 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_1v60 | 0.2627 .. 2.5010 | 0.7197 .. 2.5010 |
| D | setup_rising vs CLK | (any) | tt_025C_1v80 | -0.0059 .. 0.7734 | 0.0332 .. 0.4004 |
| D | setup_rising vs CLK | (any) | ss_100C_1v60 | -0.0586 .. 0.8027 | 0.0059 .. 0.4824 |
| D | hold_rising vs CLK | (any) | tt_025C_1v80 | 0.0391 .. 0.2266 | 0.1055 .. 0.8477 |
| D | hold_rising vs CLK | (any) | ss_100C_1v60 | 0.0742 .. 0.2520 | 0.1738 .. 0.9395 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.2177 | 0.6177 | 0.3380 | 0.7380 |
| 0.350 | 0.2180 | 0.5680 | 0.3386 | 0.6886 |
| 0.300 | 0.2183 | 0.5183 | 0.3392 | 0.6392 |
| 0.250 | 0.2186 | 0.4686 | 0.3397 | 0.5897 |
| 0.200 | 0.2190 | 0.4190 | 0.3403 | 0.5403 |
| 0.150 | 0.2194 | 0.3694 | 0.3408 | 0.4908 |
| 0.100 | 0.2198 | 0.3198 | 0.3412 | 0.4412 |
| 0.050 | 0.2199 | 0.2699 | 0.3407 | 0.3907 |
| 0.000 | 0.2287 | 0.2287 | 0.3510 | 0.3510 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.006024 | 0.03214 |
| !CLK&D&!Q | 0.008455 | 0.03372 |
| !CLK&!D&Q | 0.00594 | 0.03182 |
| !CLK&D&Q | 0.008555 | 0.0334 |
| CLK&!D&!Q | 0.01372 | 0.01355 |
| CLK&D&!Q | 0.01625 | 0.01514 |
| CLK&!D&Q | 0.01365 | 0.01389 |
| CLK&D&Q | 0.01618 | 0.01548 |
| average | 0.0111 | 0.02364 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
