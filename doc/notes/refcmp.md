# Reference DAC and comparator

## 1 DAC

### 1.1 Design

The DAC is a string of 240 identical rppd units from VDD to an NMOS footer at VSS, about 300 kOhm and 4 uA in all. The footer is driven by en, so the string carries no current in the off state and floats up to VDD. A two-level tree of transmission gates connects vp to one of the 64 string nodes from 118 to 181 units, so code 32 (100000) puts vp on node 150 (5/8 VDD) and one code step is VDD/240. Each code input drives one small inverter, and two 3-to-8 decoders of NAND3 gates drive the tree. vp is decoupled by a 25 x 25 um cap_cmim (0.94 pF) and the tap by one 0.5 pF unit of the Cf size, which with the comparator's own 0.5 pF behind 50 kOhm keeps the tap's time constant under 250 ns.

The tap output, which is the comparator's reference, sits half a unit above node 150. The unit between nodes 150 and 151 is built as two pairs of units in parallel, and tap is the node between the pairs, so the unit geometry and the string total are kept. The search keeps the largest code whose output lies below the comparator's trip point, so with the reference half a step above 5/8 VDD the residue of the search is centred on 5/8 VDD instead of lying between 0 and one step below it.

The ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| code5..code0 | in | Code from the logic, code5 is the MSB |
| en | in | String enable, low is off |
| vp | out | Selected string node, OTA non-inverting input |
| tap | out | Comparator reference, 150.5/240 of VDD |
| VDD, VSS | supply | |

### 1.2 Sizing

The unit is w=1u, l=4.6u (1250 Ohm at tt). The kit's rppd model gives a unit of this size a local sigma of about 0.9%, from its sheet-resistance term (smm_rsh 1.5 %um) and its width term (smm_w 0.01 um^1.5). The tap sigma is then about 0.2 mV at 1.08 V, a third of the 0.6 mV allowed, at a small string area.

The tree has two transmission gates in series at any code, a fine gate in each group of eight nodes and a group select. Near 0.53 V at slow_cold a short NMOS and a PMOS are both close to off. An NMOS of L 0.5u has a lower VT and keeps the gate conducting there. The fine gates are NMOS 1.5u/0.5u with PMOS 2u/0.13u, and the group selects NMOS 4u/0.5u with PMOS 6u/0.13u. A six-level binary tree with the same path resistance was tried first. Its 126 gates loaded the string with about 2.8 pF and gave the tap a time constant of 320 ns at tt, so it was replaced by the two-level tree.

The footer (10u/0.13u) drops about 0.2 mV, which moves the tap by about 0.1 mV.

### 1.3 Performance

The figures below come from `signoff sim signoff/laksense.toml dac --corner tt,slow_cold,slow_hot,fast_hot --samples 0`, on the schematic. The testbench drives en and the codes from sources with 100 ps edges behind 2 kOhm, loads vp with 50 fF and the tap with the comparator itself, strobed once at the start so that its output latch is settled. The tree resistance is the largest over all 64 codes, from a static sweep with a small probe current into vp. The time constants are the single-pole equivalents of the 1% settling time of vp after the worst full-scale step and of the 1 mV settling time of the tap after en. They include the slow mode that vp and tap share through the string. vp is given from node 150 and the tap from its own ideal level of 150.5/240 of VDD. The figures at each corner are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| step_mv | 5.00 | 4.50 | 4.50 | 5.50 |
| vp_low_mv (code 0, from node 150) | -160.0 | -144.0 | -144.0 | -176.0 |
| vp_high_mv (code 63, from node 150) | 155.0 | 139.5 | 139.5 | 170.5 |
| vp_mid_mv (code 32, from node 150) | 0.000 | 0.000 | 0.001 | 0.000 |
| tap_error_mv (from 150.5/240 of VDD) | 0.08 | 0.08 | 0.14 | 0.16 |
| tree_rmax_kohm | 3.97 | 18.8 | 8.90 | 2.31 |
| vp_settle_ns (1%) | 681 | 806 | 811 | 572 |
| vp_tau_ns | 148 | 175 | 176 | 124 |
| tap_settle_ns (1 mV after en) | 1129 | 1303 | 1325 | 964 |
| tap_tau_ns | 185 | 217 | 221 | 156 |
| idd_ua | 4.00 | 3.30 | 3.26 | 4.99 |

In the off state (en low) the string floats to VDD, and the footer leaks 203 nA at fast_hot.

## 2 Comparator

### 2.1 Design

The comparator is a StrongARM latch with an NMOS input pair, clocked through its own two-inverter buffer. It evaluates while clk is high and precharges while clk is low, when the tail is off and no static current flows. Each latch output drives one identical inverter, and the inverters set and reset a NOR latch, so q holds from one decision to the next. The first version used a NAND latch directly on the latch outputs. Its input loads the latch output through a channel that depends on q, and this gave a trip point 6.6 mV off at tt with no mismatch, so the inverters were added.

Each input gate sits on its own 0.5 pF cap_cmim behind a 50 kOhm rppd, so the charge that the pair kicks out at a strobe is taken by two equal local capacitors. Without them the trip point in the channel lay 5 to 10 mV above the tap. Within the 1 to 2 ns of a decision OUT shows only its wire, the ADC lead and Cf in series with the sum node, about 0.4 pF, because the sensor sits behind the mux resistance. The tap then showed 0.97 pF. In a transient of the calibration testbench at slow_cold (first trial, earlier comparator, schematic) OUT dipped by 35 mV and the tap by 16 mV while the latch decided, which reads as OUT lying 19 mV lower than it is. With the local capacitors the common-mode kick stays at the gates, and the outside nets see only the current that 50 kOhm lets through in that time.

The ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| inp | in | OUT of the charge amplifier |
| inn | in | DAC tap |
| clk | in | Strobe from the logic, high evaluates |
| q | out | 1 when inp is above inn, held through precharge |
| VDD, VSS | supply | |

### 2.2 Sizing

The input pair is 8u/1u each (8 um2). The kit's mismatch model (delvto_mm 3.9 mV um) gives a pair sigma of 1.95 mV from VT alone. At a common mode of 0.675 V at slow_cold, the L 1u NMOS has a VT of 0.35 V and each device carries 48 uA at 6 uA/um (gm/ID 11), so an NMOS pair works at 1.08 V. The tail (1u/0.5u) limits the current so that the pair integrates long enough for its gain to cover the latch. A first version with a 4u/0.13u tail, a 4 um2 pair and 2u/0.25u cross-coupled devices gave a sigma of 4.2 mV. The cross-coupled devices are 2u/0.5u.

The isolation time constant is 25 ns, more than ten decision times and short against the 500 ns in which OUT settles before a strobe. The local capacitor is one 0.5 pF unit of Cf, so the kick of about 30 fC gives a common-mode dip of about 60 mV at the gates.

### 2.3 Performance

The figures below come from `signoff sim signoff/laksense.toml comparator --corner tt,slow_cold,slow_hot,fast_hot --samples 0` and from `signoff sim signoff/laksense.toml comparator --corner slow_cold --samples 20`, on the schematic. The testbench clocks at 1 MHz through a bench inverter and finds the trip point by bisection to 0.015 mV in three cases. The first has the channel's OUT and tap networks at a strobe as passive equivalents (0.26 pF on OUT, Cf of 8 pF to a 0.12 pF sum node with 2.4 pF of sensor and pad behind 3 kOhm, and 70 kOhm with 0.97 pF on the tap, as before the tap capacitor was reduced). The second feeds inp through 5 kOhm and inn through 70 kOhm, each with 1 pF, and the third uses 10 Ohm sources. The third gives offset_mv, and the differences give kickback_mv and loop_kickback_mv, the signed trip shifts from kickback. The decision time is taken from clk rising to q at VDD/2 with 1 mV of overdrive from the trip point, for both polarities, the worse one printed. The kick figures are the dips of the outside nets in the second case. The figures at each corner are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| offset_mv (no mismatch) | 0.007 | 0.007 | 0.007 | 0.007 |
| kickback_mv | 0.000 | 0.000 | 0.000 | -0.015 |
| loop_kickback_mv | 0.000 | 0.000 | 0.000 | 0.000 |
| kick_inp_mv (peak) | -4.8 | -2.9 | -3.3 | -7.2 |
| kick_inn_mv (peak) | -17.9 | -11.5 | -13.4 | -25.3 |
| decision_ns | 1.46 | 1.75 | 2.28 | 1.28 |
| iavg_ua (1 MHz) | 0.21 | 0.16 | 0.18 | 0.35 |
| idle_na (clk low) | 3.6 | 2.4 | 4.2 | 45.5 |

With 20 mismatch samples at slow_cold, offset_mv has a sigma of 2.57 mV (-4.83 to 4.37 mV), so 2 sigma is 5.1 mV against the 7 mV allowed. In the same samples kickback_mv and loop_kickback_mv lie between 0 and 0.015 mV, and decision_ns is at most 1.80.

## 3 In the loop

The calibration testbench prints OUT minus tap 1 ns before each strobe with the decision it gave, and from these the narrowest interval that holds the trip point (trip_min_mv and trip_max_mv). With the earlier comparator and the tap on node 150 the trip lay between +5.2 and +9.6 mV above the tap at slow_cold (calibration testbench, schematic). With the input isolation and the tap half a step up, the results of `signoff sim signoff/laksense.toml calibration --corner CORNER --samples 0` on the schematic are given in the following table. Every trip interval holds the tap.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| code | 31 | 30 | 31 | 32 |
| dc_error_mv | 2.01 | 1.21 | 2.38 | 1.40 |
| trip_min_mv | -2.75 | -2.74 | -2.20 | -4.61 |
| trip_max_mv | 1.01 | 1.66 | 0.95 | 2.13 |
| cal_time_us | 9.50 | 9.50 | 9.50 | 9.50 |
| vp_settle_mv | -0.37 | -0.35 | -0.35 | -0.41 |

The DC level is read 400 to 450 ns after the last release, while the strobe comes at 500 ns. Each release kicks vp by several millivolts through the amplifier's input pair (the sum node and the tail move with the reset switch's charge), and the DAC restores vp with its 124 to 176 ns time constant. OUT follows vp, so it is still falling when the DC level is read, and the last release follows a full trial, while the first follows the long reset of the start-up. These terms put the DC level about 2 mV above the level at which the trip points are centred.

## 4 Open points

The slow mode shared by vp and tap sets the settling at the slow corners. A full-scale step of vp reaches 1% only after about 790 ns.

The release kick on vp is the largest remaining term of the DC level. A lower string resistance or a smaller amplifier input pair would shorten or shrink it.

The comparator was not simulated with inp near the ends of its range (0.35 and 0.85 V).
