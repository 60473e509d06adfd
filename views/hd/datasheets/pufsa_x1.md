# vtr_hd__pufsa_x1

Identity bit: sense amplifier with tied inputs, resolved by mismatch, NOR S-R latch, drive 1.

Identity bit: on each rising CLK, **Q <= the sign of the cell's input-referred offset** (1 when the sn side is the stronger), Q_N = !Q; Q holds while CLK is low.  The offset is set by device mismatch: estimated sigma 316.5 mV at tt (reports/pufsa_offset_mc.md).  The clock arcs, their energies and the clock pin's power below are characterized with an offset of 32 mV of each sign injected on one input gate (templates/hd.tcl `puf` char_mv): an instance with a smaller offset resolves later.  The offset-injection bench of the sign-off (versatrack/signoff/pufsim.py) proves on the extracted netlist that the cell follows the sign and measures the evaluate phase it needs.  The Liberty has no function and no ff group (the bit is no function of the pins); in Verilog the model's reg offset_sign stands for the offset.

Width: **26 sites** (area 32.5312 um^2); nearest kit cell sky130_fd_sc_hd__dfxtp_1: 16 sites.

![layout of vtr_hd__pufsa_x1](../../../build/hd/pic/pufsa_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_1v80 (fF, rise/fall) | C ss_100C_1v60 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 8.50 / 8.41 | 8.36 / 8.28 |
| Q | output | max load 60 fF | max load 41 fF |
| Q_N | output | max load 61 fF | max load 42 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for the clock arcs only the load's increment and, on Q, what a change of the bit adds: the event's base is the clock pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.6558 | 0.4575 | 0.2134 | 0.0636 | 0.02540 | 0.01873 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 1.0470 | 0.5482 | 0.7494 | 0.1691 | 0.06385 | -0.01968 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 1.4143 | 0.8237 | 0.3013 | 0.0962 | 0.02007 | 0.01504 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 1.9736 | 0.9589 | 1.0491 | 0.2535 | 0.05046 | -0.01523 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.6457 | 0.4836 | 0.1980 | 0.0590 | 0.00554 | -0.00499 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 1.0432 | 0.5755 | 0.7339 | 0.1623 | 0.04469 | -0.04273 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 1.1013 | 1.1629 | 0.2795 | 0.1011 | 0.00435 | -0.00386 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 1.6674 | 1.3041 | 1.0274 | 0.2472 | 0.03520 | -0.03358 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !Q | tt_025C_1v80 | 0.02264 | 0.03223 |
| CLK | !Q | ss_100C_1v60 | 0.01691 | 0.02590 |
| CLK | Q | tt_025C_1v80 | 0.02243 | 0.03258 |
| CLK | Q | ss_100C_1v60 | 0.01820 | 0.02629 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_1v80 | 0.4027 .. 2.5010 | 0.7857 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_1v60 | 0.8343 .. 2.5010 | 1.4257 .. 2.5010 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!Q | 0.008673 | 0.0423 |
| !CLK&Q | 0.006103 | 0.044 |
| CLK&!Q | 0.01399 | 0.0252 |
| CLK&Q | 0.01398 | 0.02714 |
| average | 0.01069 | 0.03466 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
