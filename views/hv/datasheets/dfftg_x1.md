# vtr_hv__dfftg_x1

Transmission-gate master-slave D flip-flop, drive 1.

Flip-flop: on CLK, IQ <= (D).
Function: **Q = IQ**

Width: **27 sites** (area 52.7472 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__dfftg_x1](../../../build/hv/pic/dfftg_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 3.96 / 3.96 | 3.91 / 3.91 |
| D | input | 3.92 / 3.92 | 3.87 / 3.87 |
| Q | output | max load 130 fF | max load 96 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 0.6237 | 0.6858 | 0.0961 | 0.0873 | 0.22401 | 0.21607 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 0.8230 | 0.8666 | 0.3441 | 0.2779 | 0.35218 | 0.08888 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 0.8858 | 0.9753 | 0.1353 | 0.1235 | 0.18334 | 0.17408 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 1.1564 | 1.2237 | 0.4645 | 0.3900 | 0.28946 | 0.06937 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !D | tt_025C_3v30 | 0.10757 | 0.13784 |
| CLK | !D | ss_100C_3v00 | 0.08919 | 0.11315 |
| CLK | D | tt_025C_3v30 | 0.10777 | 0.13793 |
| CLK | D | ss_100C_3v00 | 0.08936 | 0.11318 |
| D | !CLK&!Q | tt_025C_3v30 | 0.08299 | 0.11788 |
| D | !CLK&!Q | ss_100C_3v00 | 0.06901 | 0.09736 |
| D | !CLK&Q | tt_025C_3v30 | 0.08261 | 0.11826 |
| D | !CLK&Q | ss_100C_3v00 | 0.06870 | 0.09765 |
| D | CLK&!Q | tt_025C_3v30 | -0.00173 | 0.03199 |
| D | CLK&!Q | ss_100C_3v00 | -0.00066 | 0.02687 |
| D | CLK&Q | tt_025C_3v30 | -0.00256 | 0.03284 |
| D | CLK&Q | ss_100C_3v00 | -0.00134 | 0.02756 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_3v30 | 0.3467 .. 2.5010 | 0.3167 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_3v00 | 0.4957 .. 2.5010 | 0.4557 .. 2.5010 |
| D | setup_rising vs CLK | (any) | tt_025C_3v30 | 0.0059 .. 0.3223 | -0.1309 .. 0.4492 |
| D | setup_rising vs CLK | (any) | ss_100C_3v00 | 0.0020 .. 0.4824 | -0.1699 .. 0.5137 |
| D | hold_rising vs CLK | (any) | tt_025C_3v30 | -0.2148 .. 0.0332 | -0.2773 .. 0.2559 |
| D | hold_rising vs CLK | (any) | ss_100C_3v00 | -0.3379 .. 0.0664 | -0.2695 .. 0.3555 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.6247 | 1.0247 | 0.8966 | 1.2966 |
| 0.350 | 0.6254 | 0.9754 | 0.9057 | 1.2557 |
| 0.300 | 0.6277 | 0.9277 | 0.9197 | 1.2197 |
| 0.250 | 0.6340 | 0.8840 | 0.9418 | 1.1918 |
| 0.200 | 0.6464 | 0.8464 | 0.9827 | 1.1827 |
| 0.150 | 0.6712 | 0.8212 | 1.0932 | 1.2432 |
| 0.100 | 0.7384 | 0.8384 | - | - |
| 0.050 | - | - | - | - |
| 0.000 | - | - | - | - |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.04587 | 0.5011 |
| !CLK&D&!Q | 0.04594 | 0.5044 |
| !CLK&!D&Q | 0.0691 | 0.7812 |
| !CLK&D&Q | 0.04631 | 0.5369 |
| CLK&!D&!Q | 0.04587 | 0.5011 |
| CLK&D&!Q | 0.04593 | 0.5037 |
| CLK&!D&Q | 0.0691 | 0.7818 |
| CLK&D&Q | 0.04631 | 0.5369 |
| average | 0.0518 | 0.5809 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
