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
| Q | output | max load 99 fF | max load 99 fF |
| Q_N | output | max load 100 fF | max load 100 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.2140 | 0.3442 | 0.1290 | 0.0857 | 0.00534 | -0.00503 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.4217 | 0.4859 | 0.3896 | 0.2667 | 0.04342 | -0.04321 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.3307 | 0.5505 | 0.1750 | 0.1373 | 0.00424 | -0.00397 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.6134 | 0.7784 | 0.5434 | 0.4294 | 0.03430 | -0.03409 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.2721 | 0.2865 | 0.1364 | 0.0847 | 0.00535 | -0.00494 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 0.4825 | 0.4298 | 0.3887 | 0.2683 | 0.04380 | -0.04282 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 0.4257 | 0.4550 | 0.1875 | 0.1359 | 0.00423 | -0.00388 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 0.7126 | 0.6856 | 0.5444 | 0.4322 | 0.03457 | -0.03382 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; the row without one is the worst of them, for tools that do not evaluate conditions.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | (any) | tt_025C_1v80 | 0.03160 | 0.02875 |
| CLK | (any) | ss_100C_1v60 | 0.02443 | 0.02302 |
| CLK | !D&!Q | tt_025C_1v80 | 0.00878 | 0.02841 |
| CLK | !D&!Q | ss_100C_1v60 | 0.00643 | 0.02302 |
| CLK | !D&Q | tt_025C_1v80 | 0.03160 | 0.02417 |
| CLK | !D&Q | ss_100C_1v60 | 0.02443 | 0.01945 |
| CLK | D&!Q | tt_025C_1v80 | 0.02755 | 0.02875 |
| CLK | D&!Q | ss_100C_1v60 | 0.02170 | 0.02296 |
| CLK | D&Q | tt_025C_1v80 | 0.00404 | 0.02681 |
| CLK | D&Q | ss_100C_1v60 | 0.00306 | 0.02153 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | tt_025C_1v80 | 0.1598 .. 2.5010 | 0.4513 .. 2.5010 |
| CLK | min_pulse_width vs CLK | ss_100C_1v60 | 0.2621 .. 2.5010 | 0.7197 .. 2.5010 |
| D | hold_rising vs CLK | tt_025C_1v80 | 0.0394 .. 0.2272 | 0.1042 .. 0.8539 |
| D | hold_rising vs CLK | ss_100C_1v60 | 0.0688 .. 0.2519 | 0.1709 .. 0.9543 |
| D | setup_rising vs CLK | tt_025C_1v80 | -0.0060 .. 0.7800 | 0.0337 .. 0.4076 |
| D | setup_rising vs CLK | ss_100C_1v60 | -0.0576 .. 0.8207 | 0.0196 .. 0.4765 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.2166 | 0.6166 | 0.3351 | 0.7351 |
| 0.375 | 0.2167 | 0.5917 | 0.3355 | 0.7105 |
| 0.350 | 0.2169 | 0.5669 | 0.3359 | 0.6859 |
| 0.325 | 0.2171 | 0.5421 | 0.3364 | 0.6614 |
| 0.300 | 0.2173 | 0.5173 | 0.3369 | 0.6369 |
| 0.275 | 0.2175 | 0.4925 | 0.3374 | 0.6124 |
| 0.250 | 0.2178 | 0.4678 | 0.3380 | 0.5880 |
| 0.225 | 0.2180 | 0.4430 | 0.3385 | 0.5635 |
| 0.200 | 0.2183 | 0.4183 | 0.3391 | 0.5391 |
| 0.175 | 0.2186 | 0.3936 | 0.3397 | 0.5147 |
| 0.150 | 0.2190 | 0.3690 | 0.3402 | 0.4902 |
| 0.125 | 0.2193 | 0.3443 | 0.3408 | 0.4658 |
| 0.100 | 0.2197 | 0.3197 | 0.3413 | 0.4413 |
| 0.075 | 0.2200 | 0.2950 | 0.3414 | 0.4164 |
| 0.050 | 0.2200 | 0.2700 | 0.3408 | 0.3908 |
| 0.025 | 0.2195 | 0.2445 | 0.3389 | 0.3639 |
| 0.000 | 0.2293 | 0.2293 | 0.3529 | 0.3529 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.006024 | 0.03214 |
| !CLK&D&!Q | 0.008455 | 0.03372 |
| !CLK&!D&Q | 0.00594 | 0.03182 |
| !CLK&D&Q | 0.008555 | 0.0334 |
| average | 0.007244 | 0.03277 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
