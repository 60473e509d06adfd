# vtr_hv__pufsa_x1

Identity bit: sense amplifier with tied inputs, resolved by mismatch, NOR S-R latch, drive 1.

Identity bit: on each rising CLK, **Q <= the sign of the cell's input-referred offset** (1 when the sn side is the stronger), Q_N = !Q; Q holds while CLK is low.  The offset is set by device mismatch: estimated sigma 88.6 mV at tt (reports/pufsa_offset_mc.md).  The clock arcs, their energies and the clock pin's power below are characterized with an offset of 80 mV of each sign injected on one input gate (templates/hv.tcl `puf` char_mv): an instance with a smaller offset resolves later.  The offset-injection bench of the sign-off (versatrack/signoff/pufsim.py) proves on the extracted netlist that the cell follows the sign and measures the evaluate phase it needs.  The Liberty has no function and no ff group (the bit is no function of the pins); in Verilog the model's reg offset_sign stands for the offset.

Width: **36 sites** (area 70.3296 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__pufsa_x1](../../../build/hv/pic/pufsa_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 12.94 / 12.86 | 12.82 / 12.73 |
| Q | output | max load 58 fF | max load 41 fF |
| Q_N | output | max load 59 fF | max load 41 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for the clock arcs only the load's increment and, on Q, what a change of the bit adds: the event's base is the clock pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 1.0356 | 0.8140 | 0.2816 | 0.1542 | 0.12711 | 0.10999 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 1.4083 | 0.9810 | 0.8094 | 0.3495 | 0.25740 | -0.01772 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 1.4941 | 1.1561 | 0.3808 | 0.2163 | 0.10580 | 0.09259 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 1.9990 | 1.3855 | 1.0940 | 0.4899 | 0.21330 | -0.01327 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 3.7 | 1.0651 | 0.8122 | 0.2631 | 0.1343 | 0.02011 | -0.01755 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 27.2 | 1.4520 | 0.9800 | 0.7929 | 0.3267 | 0.15532 | -0.14101 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 3.7 | 1.5022 | 1.1875 | 0.3567 | 0.1909 | 0.01665 | -0.01463 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 27.2 | 2.0259 | 1.4183 | 1.0708 | 0.4596 | 0.12817 | -0.11716 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !Q | tt_025C_3v30 | 0.21345 | 0.16477 |
| CLK | !Q | ss_100C_3v00 | 0.15833 | 0.13623 |
| CLK | Q | tt_025C_3v30 | 0.22111 | 0.15813 |
| CLK | Q | ss_100C_3v00 | 0.17090 | 0.13153 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_3v30 | 0.6957 .. 2.5010 | 1.1867 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_3v00 | 0.9673 .. 2.5010 | 1.6987 .. 2.5210 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!Q | 0.04255 | 0.5805 |
| !CLK&Q | 0.04293 | 0.5831 |
| CLK&!Q | 0.04678 | 0.5664 |
| CLK&Q | 0.04678 | 0.5664 |
| average | 0.04476 | 0.5741 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
