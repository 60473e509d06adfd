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
| Q | output | max load 60 fF | max load 60 fF |
| Q_N | output | max load 60 fF | max load 60 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included); for a flip-flop's clock and clear arcs only the load's increment: the event's base is the clock or clear pin's energy below.

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_3v30 | 3.7 | 0.4041 | 0.6801 | 0.1909 | 0.2065 | 0.01764 | -0.01701 |
| CLK -> Q (rising_edge) | tt_025C_3v30 | 27.2 | 0.6109 | 0.9425 | 0.4304 | 0.5397 | 0.15066 | -0.14296 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 3.7 | 0.5775 | 0.9767 | 0.2624 | 0.3043 | 0.01448 | -0.01434 |
| CLK -> Q (rising_edge) | ss_100C_3v00 | 27.2 | 0.8587 | 1.3614 | 0.5901 | 0.7982 | 0.12325 | -0.11879 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 3.7 | 0.5062 | 0.5813 | 0.2113 | 0.2056 | 0.01695 | -0.01640 |
| CLK -> Q_N (rising_edge) | tt_025C_3v30 | 27.2 | 0.7203 | 0.8442 | 0.4394 | 0.5418 | 0.14989 | -0.14162 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 3.7 | 0.7155 | 0.8442 | 0.2910 | 0.3043 | 0.01382 | -0.01366 |
| CLK -> Q_N (rising_edge) | ss_100C_3v00 | 27.2 | 1.0091 | 1.2284 | 0.6050 | 0.8024 | 0.12317 | -0.11769 |

## Input pin energy (pJ per edge, input slew 0.053 ns)

A condition names the state before the edge; the row without one is the worst of them, for tools that do not evaluate conditions.

| pin | when | corner | rise | fall |
|---|---|---|---|---|
| CLK | (any) | tt_025C_3v30 | 0.19032 | 0.13429 |
| CLK | (any) | ss_100C_3v00 | 0.15171 | 0.11208 |
| CLK | !D&!Q | tt_025C_3v30 | 0.05983 | 0.12895 |
| CLK | !D&!Q | ss_100C_3v00 | 0.04635 | 0.10851 |
| CLK | !D&Q | tt_025C_3v30 | 0.19032 | 0.11415 |
| CLK | !D&Q | ss_100C_3v00 | 0.15171 | 0.09582 |
| CLK | D&!Q | tt_025C_3v30 | 0.16282 | 0.13429 |
| CLK | D&!Q | ss_100C_3v00 | 0.13191 | 0.11208 |
| CLK | D&Q | tt_025C_3v30 | 0.03421 | 0.12557 |
| CLK | D&Q | ss_100C_3v00 | 0.02671 | 0.10508 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| CLK | min_pulse_width vs CLK | tt_025C_3v30 | 0.3107 .. 2.5010 | 0.7163 .. 2.5010 |
| CLK | min_pulse_width vs CLK | ss_100C_3v00 | 0.4506 .. 2.5010 | 0.9963 .. 2.5010 |
| D | hold_rising vs CLK | tt_025C_3v30 | 0.0378 .. 0.2621 | 0.1383 .. 0.8274 |
| D | hold_rising vs CLK | ss_100C_3v00 | 0.1425 .. 0.2732 | 0.2902 .. 0.9299 |
| D | setup_rising vs CLK | tt_025C_3v30 | -0.0087 .. 0.8213 | 0.0190 .. 0.5637 |
| D | setup_rising vs CLK | ss_100C_3v00 | -0.0093 .. 0.6729 | 0.0504 .. 0.4538 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_3v30 | D->Q tt_025C_3v30 | CLK->Q ss_100C_3v00 | D->Q ss_100C_3v00 |
|---|---|---|---|---|
| 0.400 | 0.4118 | 0.8118 | 0.5900 | 0.9900 |
| 0.375 | 0.4122 | 0.7872 | 0.5909 | 0.9659 |
| 0.350 | 0.4126 | 0.7626 | 0.5918 | 0.9418 |
| 0.325 | 0.4131 | 0.7381 | 0.5927 | 0.9177 |
| 0.300 | 0.4136 | 0.7136 | 0.5937 | 0.8937 |
| 0.275 | 0.4141 | 0.6891 | 0.5947 | 0.8697 |
| 0.250 | 0.4147 | 0.6647 | 0.5958 | 0.8458 |
| 0.225 | 0.4153 | 0.6403 | 0.5968 | 0.8218 |
| 0.200 | 0.4160 | 0.6160 | 0.5980 | 0.7980 |
| 0.175 | 0.4168 | 0.5918 | 0.5991 | 0.7741 |
| 0.150 | 0.4177 | 0.5677 | 0.6002 | 0.7502 |
| 0.125 | 0.4188 | 0.5438 | 0.6011 | 0.7261 |
| 0.100 | 0.4197 | 0.5197 | 0.6010 | 0.7010 |
| 0.075 | 0.4195 | 0.4945 | 0.5998 | 0.6748 |
| 0.050 | 0.4182 | 0.4682 | 0.5980 | 0.6480 |
| 0.025 | 0.4170 | 0.4420 | 0.5974 | 0.6224 |
| 0.000 | 0.4412 | 0.4412 | 0.6223 | 0.6223 |

## Leakage (nW)

| state | tt_025C_3v30 | ss_100C_3v00 |
|---|---|---|
| !CLK&!D&!Q | 0.03978 | 0.5165 |
| !CLK&D&!Q | 0.02841 | 0.3964 |
| !CLK&!D&Q | 0.03978 | 0.5157 |
| !CLK&D&Q | 0.02841 | 0.3956 |
| average | 0.0341 | 0.4561 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hv/vtr_hv__<corner>.lib`.
