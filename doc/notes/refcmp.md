# Reference DAC and comparator

## 1 DAC

### 1.1 Design

The DAC is a string of 240 identical rppd units from VDD to an NMOS footer at VSS, about 300 kOhm and 4 uA in all. The footer is driven by en, so the string carries no current in the off state and floats up to VDD. The tap output is the string node 150 units above the footer (5/8 VDD). A two-level tree of transmission gates connects vp to one of the 64 nodes from 118 to 181 units, so code 32 (100000) gives vp equal to the tap and one code step is VDD/240. Each code input drives one small inverter, and two 3-to-8 decoders of NAND3 gates drive the tree. Both vp and tap are decoupled by a 25 x 25 um cap_cmim.

The ports are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| code5..code0 | in | Code from the logic, code5 is the MSB |
| en | in | String enable, low is off |
| vp | out | Selected string node, OTA non-inverting input |
| tap | out | 5/8 VDD reference for the comparator |
| VDD, VSS | supply | |

### 1.2 Sizing

The unit is w=1u, l=4.6u (1250 Ohm at tt). The kit's rppd model gives a unit of this size a local sigma of about 0.9%, from its sheet-resistance term (smm_rsh 1.5 %um) and its width term (smm_w 0.01 um^1.5). The tap sigma is then about 0.2 mV at 1.08 V, a third of the 0.6 mV allowed, at a small string area.

The tree has two transmission gates in series at any code, a fine gate in each group of eight nodes and a group select. Near 0.53 V at slow_cold a short NMOS and a PMOS are both close to off. An NMOS of L 0.5u has a lower VT and keeps the gate conducting there. The fine gates (NMOS 1.5u/0.5u, PMOS 2u/0.13u) reach 14.6 kOhm at worst and the group selects (NMOS 4u/0.5u, PMOS 6u/0.13u) 4.2 kOhm, both at slow_cold over 0.53 to 0.81 V. A six-level binary tree with the same path resistance was tried first. Its 126 gates loaded the string with about 2.8 pF and gave the tap a time constant of 320 ns at tt, so it was replaced by the two-level tree.

The footer (10u/0.13u) drops about 0.2 mV, which moves the tap by about 0.1 mV.

### 1.3 Performance

The figures below come from `signoff sim` runs of the testbench at each corner, on the schematic. The testbench (benches/dac.sp) drives en and the codes from sources with 100 ps edges behind 2 kOhm and loads vp with 50 fF and tap with 20 fF. The tree resistance is the largest over all 64 codes, from a static sweep with a small probe current into vp. The time constants are the single-pole equivalents of the 1% settling time of vp after the worst full-scale step and of the 1 mV settling time of the tap after en. They include the slow mode that vp and tap share through the string. The figures at each corner are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| step_mv | 5.00 | 4.50 | 4.50 | 5.50 |
| vp_low_mv (code 0, from tap) | -160.0 | -144.0 | -144.0 | -176.0 |
| vp_high_mv (code 63, from tap) | 155.0 | 139.5 | 139.5 | 170.5 |
| vp_mid_mv (code 32, from tap) | 0.000 | 0.000 | 0.001 | 0.000 |
| tap_error_mv (from 5/8 VDD) | 0.09 | 0.08 | 0.15 | 0.16 |
| tree_rmax_kohm | 3.97 | 18.8 | 8.90 | 2.31 |
| vp_settle_ns (1%) | 661 | 785 | 789 | 555 |
| vp_tau_ns | 143 | 171 | 171 | 121 |
| tap_settle_ns (1 mV after en) | 1074 | 1239 | 1260 | 919 |
| tap_tau_ns | 176 | 206 | 210 | 148 |
| idd_ua | 4.00 | 3.30 | 3.26 | 4.95 |
| ioff_na (en low) | 3.5 | 0.17 | 2.7 | 170 |

With 20 mismatch samples at slow_cold, tap_error_mv has a mean of 0.03 mV and a sigma of 0.20 mV (-0.27 to 0.54 mV), and tree_rmax_kohm is at most 22.0.

## 2 Comparator

### 2.1 Design

The comparator is a StrongARM latch with an NMOS input pair, clocked through its own two-inverter buffer. It evaluates while clk is high and precharges while clk is low, when the tail is off and no static current flows. Each latch output drives one identical inverter, and the inverters set and reset a NOR latch, so q holds from one decision to the next. The first version used a NAND latch directly on the latch outputs. Its input loads the latch output through a channel that depends on q, and this gave a trip point 6.6 mV off at tt with no mismatch, so the inverters were added.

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

### 2.3 Performance

The figures below come from `signoff sim` runs at each corner, and with `--samples 20` at slow_cold, on the schematic. The testbench (benches/comparator.sp) feeds inp through 5 kOhm and inn through 70 kOhm, each with 1 pF, and clocks at 1 MHz through a bench inverter. The trip point is found by bisection to 0.015 mV, once with these source impedances and once with 10 Ohm sources. The second gives offset_mv and the difference gives kickback_mv, the signed trip shift from kickback. The decision time is taken from clk rising to q at VDD/2 with 1 mV of overdrive from the trip point, for both polarities, the worse one printed. The figures at each corner are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| offset_mv (no mismatch) | 0.007 | -0.007 | 0.007 | -0.007 |
| kickback_mv | -0.09 | -0.12 | -0.13 | -0.09 |
| kick_inp_mv (peak) | -28.4 | -20.6 | -20.9 | -37.4 |
| kick_inn_mv (peak) | -38.0 | -26.1 | -29.9 | -50.2 |
| decision_ns | 1.26 | 1.68 | 2.02 | 1.09 |
| iavg_ua (1 MHz) | 0.21 | 0.15 | 0.18 | 0.34 |
| idle_na (clk low) | 3.8 | 2.5 | 4.4 | 45.7 |

With 20 mismatch samples at slow_cold, offset_mv has a mean of 0.18 mV and a sigma of 2.46 mV (-6.17 to 3.23 mV), so 2 sigma is 4.9 mV against the 7 mV allowed. In the same samples kickback_mv lies between -0.16 and -0.07 mV and decision_ns is at most 1.71.

The peak kicks are nearly common mode. The latch decides within about 2 ns, before the faster recovery of inp has opened a difference, so the trip point moves by less than 0.2 mV.

## 3 Open points

The slow mode shared by vp and tap sets the settling at the slow corners. A full-scale step of vp reaches 1% only after about 790 ns, and the tap time constant after en is 210 ns at slow_hot against the 250 ns allowed. The calibration testbench judges the resulting error at the strobe.

In the off state the footer leaks 170 nA at fast_hot with the string at VDD.

The comparator was not simulated with inp near the ends of its range (0.35 and 0.85 V).
