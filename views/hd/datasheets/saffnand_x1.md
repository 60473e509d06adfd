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
| CLK | input | 8.90 / 8.82 | 8.77 / 8.68 |
| D | input | 4.00 / 4.00 | 3.94 / 3.95 |
| Q | output | max load 200 fF | max load 200 fF |
| Q_N | output | max load 200 fF | max load 200 fF |
| VGND, VPWR, VNB, VPB | supply | - | - |

## Key delays and energy

Input slew 0.053 ns (20-80%); delay 50-50%, ns; energy = internal energy per output edge, pJ (switching energy of the load not included).

| arc | corner | load fF | rise delay | fall delay | rise tran | fall tran | rise energy | fall energy |
|---|---|---|---|---|---|---|---|---|
| CLK -> Q (rising_edge) | tt_025C_1v80 | 3.7 | 0.2126 | 0.3439 | 0.1290 | 0.0857 | 0.06552 | 0.02656 |
| CLK -> Q (rising_edge) | tt_025C_1v80 | 27.2 | 0.4212 | 0.4859 | 0.3896 | 0.2664 | 0.10404 | -0.01161 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 3.7 | 0.3310 | 0.5529 | 0.1752 | 0.1372 | 0.05233 | 0.02047 |
| CLK -> Q (rising_edge) | ss_100C_1v60 | 27.2 | 0.6122 | 0.7788 | 0.5435 | 0.4289 | 0.08273 | -0.00968 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 3.7 | 0.2719 | 0.2849 | 0.1366 | 0.0846 | 0.03695 | 0.05522 |
| CLK -> Q_N (rising_edge) | tt_025C_1v80 | 27.2 | 0.4828 | 0.4290 | 0.3887 | 0.2680 | 0.07548 | 0.01769 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 3.7 | 0.4402 | 0.4653 | 0.1891 | 0.1364 | 0.02859 | 0.04436 |
| CLK -> Q_N (rising_edge) | ss_100C_1v60 | 27.2 | 0.7136 | 0.6837 | 0.5445 | 0.4316 | 0.05896 | 0.01457 |

## Constraints (ns, 10% clock-to-output degradation)

| pin | check | corner | rise (min..max over slews) | fall |
|---|---|---|---|---|
| D | hold_rising vs CLK | tt_025C_1v80 | 0.1038 .. 0.8463 | 0.0406 .. 0.2265 |
| D | hold_rising vs CLK | ss_100C_1v60 | 0.1706 .. 0.9368 | 0.0700 .. 0.2518 |
| D | setup_rising vs CLK | tt_025C_1v80 | -0.0058 .. 0.7547 | 0.0342 .. 0.3859 |
| D | setup_rising vs CLK | ss_100C_1v60 | -0.0583 .. 0.7882 | 0.0196 .. 0.4633 |

## D-to-Q curve (D rising, slews 0.053 ns)

Setup offset = clock 50% minus D 50%; D-to-Q = offset + clock-to-Q; '-' = not captured.

| offset ns | CLK->Q tt_025C_1v80 | D->Q tt_025C_1v80 | CLK->Q ss_100C_1v60 | D->Q ss_100C_1v60 |
|---|---|---|---|---|
| 0.400 | 0.2165 | 0.6165 | 0.3348 | 0.7348 |
| 0.375 | 0.2167 | 0.5917 | 0.3352 | 0.7102 |
| 0.350 | 0.2168 | 0.5668 | 0.3357 | 0.6857 |
| 0.325 | 0.2170 | 0.5420 | 0.3361 | 0.6611 |
| 0.300 | 0.2172 | 0.5172 | 0.3366 | 0.6366 |
| 0.275 | 0.2174 | 0.4924 | 0.3371 | 0.6121 |
| 0.250 | 0.2177 | 0.4677 | 0.3377 | 0.5877 |
| 0.225 | 0.2179 | 0.4429 | 0.3383 | 0.5633 |
| 0.200 | 0.2182 | 0.4182 | 0.3388 | 0.5388 |
| 0.175 | 0.2185 | 0.3935 | 0.3394 | 0.5144 |
| 0.150 | 0.2188 | 0.3688 | 0.3400 | 0.4900 |
| 0.125 | 0.2192 | 0.3442 | 0.3406 | 0.4656 |
| 0.100 | 0.2195 | 0.3195 | 0.3411 | 0.4411 |
| 0.075 | 0.2199 | 0.2949 | 0.3412 | 0.4162 |
| 0.050 | 0.2200 | 0.2700 | 0.3406 | 0.3906 |
| 0.025 | 0.2194 | 0.2444 | 0.3388 | 0.3638 |
| 0.000 | 0.2292 | 0.2292 | 0.3518 | 0.3518 |

## Leakage (nW)

| state | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| !CLK&!D&!Q | 0.006022 | 0.03214 |
| !CLK&D&!Q | 0.008448 | 0.03372 |
| !CLK&!D&Q | 0.005935 | 0.03182 |
| !CLK&D&Q | 0.008552 | 0.0334 |
| average | 0.007239 | 0.03277 |

Characterized with ngspice on the Magic-extracted netlist with R and C (`make views`); full tables in `views/hd/vtr_hd__<corner>.lib`.
