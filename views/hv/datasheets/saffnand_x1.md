# vtr_hv__saffnand_x1

Sense-amplifier flip-flop, NAND S-R latch, drive 1.

Flip-flop: on CLK, IQ <= (D).
Function: **Q = IQ**
Function: **Q_N = IQN**

Width: **34 sites** (area 66.4224 um^2); no kit cell library of this template is installed to compare with.

![layout of vtr_hv__saffnand_x1](../../../build/hv/pic/saffnand_x1.png)

(layout picture made by `make views`, from the GDS with KLayout)

## Pins

| pin | direction | C tt_025C_3v30 (fF, rise/fall) | C ss_100C_3v00 (fF, rise/fall) |
|---|---|---|---|
| CLK | input | 13.51 / 13.44 | 13.39 / 13.32 |
| D | input | 6.44 / 6.44 | 6.38 / 6.38 |
| Q | output | max load 94 fF | max load 60 fF |
| Q_N | output | max load 94 fF | max load 60 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 0.4041 | 0.6801 | 0.1909 | 0.2065 | 0.15498 | 0.09869 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 0.6109 | 0.9425 | 0.4304 | 0.5397 | 0.28801 | -0.02726 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 0.5775 | 0.9767 | 0.2624 | 0.3044 | 0.12666 | 0.07832 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 0.8587 | 1.3614 | 0.5901 | 0.7982 | 0.23543 | -0.02612 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 3.7 | 0.5062 | 0.5813 | 0.2113 | 0.2056 | 0.01696 | -0.01640 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 27.2 | 0.7203 | 0.8442 | 0.4394 | 0.5418 | 0.14989 | -0.14162 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 3.7 | 0.7155 | 0.8442 | 0.2910 | 0.3043 | 0.01382 | -0.01366 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 27.2 | 1.0091 | 1.2284 | 0.6050 | 0.8024 | 0.12317 | -0.11770 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; a pin's conditions cover every state once (a power tool weighs each by its probability), a pin without one has one energy in every state.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | !D | tt_025C_3v30 | 0.05983 | 0.12895 |
| CLK | !D | ss_100C_3v00 | 0.04635 | 0.10851 |
| CLK | D | tt_025C_3v30 | 0.03421 | 0.12557 |
| CLK | D | ss_100C_3v00 | 0.02671 | 0.10508 |
| D | !CLK&!Q | tt_025C_3v30 | -0.00970 | 0.04583 |
| D | !CLK&!Q | ss_100C_3v00 | -0.00718 | 0.03832 |
| D | !CLK&Q | tt_025C_3v30 | -0.01055 | 0.04678 |
| D | !CLK&Q | ss_100C_3v00 | -0.00785 | 0.03911 |
| D | CLK&!Q | tt_025C_3v30 | -0.01014 | 0.05063 |
| D | CLK&!Q | ss_100C_3v00 | -0.00774 | 0.04190 |
| D | CLK&Q | tt_025C_3v30 | -0.01040 | 0.05099 |
| D | CLK&Q | ss_100C_3v00 | -0.00794 | 0.04222 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | when | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | (any) | tt_025C_3v30 | 0.3107 .. 2.5010 | 0.7167 .. 2.5010 |
| CLK | min_pulse_width vs CLK | (any) | ss_100C_3v00 | 0.4507 .. 2.5010 | 0.9967 .. 2.5010 |
| D | setup_rising vs CLK | (any) | tt_025C_3v30 | -0.0078 .. 0.8145 | 0.0195 .. 0.5566 |
| D | setup_rising vs CLK | (any) | ss_100C_3v00 | -0.0117 .. 0.6738 | 0.0234 .. 0.4492 |
| D | hold_rising vs CLK | (any) | tt_025C_3v30 | 0.0332 .. 0.2637 | 0.1387 .. 0.8242 |
| D | hold_rising vs CLK | (any) | ss_100C_3v00 | 0.1426 .. 0.2734 | 0.2910 .. 0.9316 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.4139 | 0.8139 | 0.5938 | 0.9938 |
| 0.350 | 0.4145 | 0.7645 | 0.5948 | 0.9448 |
| 0.300 | 0.4152 | 0.7152 | 0.5958 | 0.8958 |
| 0.250 | 0.4160 | 0.6660 | 0.5970 | 0.8470 |
| 0.200 | 0.4170 | 0.6170 | 0.5982 | 0.7982 |
| 0.150 | 0.4183 | 0.5683 | 0.5994 | 0.7494 |
| 0.100 | 0.4196 | 0.5196 | 0.5991 | 0.6991 |
| 0.050 | 0.4179 | 0.4679 | 0.5964 | 0.6464 |
| 0.000 | 0.4401 | 0.4401 | 0.6186 | 0.6186 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.03978 | 0.5165 |
| !CLK&D&!Q | 0.02841 | 0.3964 |
| !CLK&!D&Q | 0.03978 | 0.5157 |
| !CLK&D&Q | 0.02841 | 0.3956 |
| CLK&!D&!Q | 0.02298 | 0.2867 |
| CLK&D&!Q | 0.01161 | 0.1666 |
| CLK&!D&Q | 0.02357 | 0.2861 |
| CLK&D&Q | 0.0122 | 0.166 |
| average | 0.02584 | 0.3412 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
