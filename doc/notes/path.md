# Pads, mux, plate driver and phase generator

## 1 Design

Each sensor pad and the plate pad carry one esd_pad, a pair of sg13_lv transistors wired as junction diodes. The NMOS (20 um in 8 fingers) has source and drain on the pad with gate and body on VSS, and the PMOS (10 um in 4 fingers) has source and drain on the pad with gate and body on VDD. No channel can form from the pad to a rail. The two widths are set so that the n+ and p+ leakages cancel, and the pair leaks under 10 pA net at fast_hot with the pad at 0.83 V. The pad capacitance of one pair is 34 to 35 fF at every corner (pad swept from 0.55 to 0.7 VDD). Note that sg13_lv devices have no ESD rating, so these diodes carry the junction load and leakage of a protected pad but give no rated protection.

The mux4 has one T-switch per channel. A pad-side and a sum-side CMOS transmission gate (PMOS 12 um, NMOS 2 um, both at L 0.13 um) are placed in series, and their middle node is held at vp by a small transmission gate while the channel is off. Near 5/8 VDD at slow_cold only the PMOS conducts, so its width sets the path resistance. An off pad is parked to VSS through two series NMOS, and their middle node is pulled to VDD while the pad is selected, so the pad-side NMOS then sees a negative gate-source voltage. The select bits and en are decoded by NAND3 gates, and en low turns every channel off and parks every pad.

The sum-side gates of each channel have their own drivers, which turn the gate on slowly and off at once. A long PMOS (0.3/10 um) raises the NMOS gate and three long NMOS in series lower the PMOS gate, each into a 96 fF cap_cmim, so the sum side takes 146 to 241 ns to turn on (mux testbench, table below). A newly selected pad arrives parked at VSS while the reset is closed. Joined at once, its 2.4 pF pulled the sum node and OUT down faster than the amplifier could follow, and OUT fell to -0.15 V at fast_hot (channel testbench, schematic, before the change). With the slow gate the sum-side NMOS works as a source follower of its rising gate, so the pad is charged at a rate that the amplifier supplies, and the PMOS conducts only at the end of its ramp, once the pad is close to the sum level.

The drive block is a two-inverter chain whose last stage (NMOS 10 um, PMOS 24 um) drives the plate pad through a 2.7 kOhm rppd resistor (w 2 um, l 21 um). With 9.5 pF on the pad the 10 to 90% edge is 2.2 RC, so its spread follows the rppd sheet rather than the MOS drive. The input presents 11 to 12 fF.

The phase block gates each request with the other phase's output (rst needs drv low, drv needs rst low) and then delays only the rising edge. The delay is a ramp node discharged by a long-channel NMOS (0.3/10 um) into a 96 fF cap_cmim and recharged at once by a PMOS, followed by an inverter that switches near VDD/2. A falling request reaches its output through six gates. The select bits pass through a master latch that is open while rst is low and a slave latch that is open while rst is high, so a new select reaches the mux when rst rises and holds until the next rise. A plain latch on rst would race the logic, which updates the request at the CLK fall, about 1 ns before rst falls.

## 2 Ports

The blocks have the ports in the following table. The phase block takes the two select bits separately.

| Block | Ports |
|---|---|
| esd_pad | pad VDD VSS |
| mux4 | sns0 sns1 sns2 sns3 sum vp sel0 sel1 en VDD VSS |
| drive | in pad VDD VSS |
| phase | rst_req drv_req sel0_req sel1_req rst rstb drv sel0 sel1 VDD VSS |

## 3 Results

The block figures are from `signoff sim signoff/laksense.toml drive mux phase --corner tt,slow_cold,slow_hot,fast_hot --samples 0` (the mux from a second run after its join time was added), on the schematic with kit junction areas and estimated wire loads.

The drive testbench loads the plate pad with its esd_pad and 9.5 pF and drives the input through 1 kOhm. Its figures are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Rising edge, 10 to 90% (ns) | 59.4 | 64.9 | 66.5 | 53.8 |
| Falling edge, 10 to 90% (ns) | 59.0 | 64.4 | 65.9 | 53.8 |
| Plate 400 ns after the input edge (% of VDD) | 100.00 | 100.00 | 100.00 | 100.00 |
| Peak above VDD (mV) | 0.05 | 0.11 | 0.07 | 0.03 |
| Dip below VSS (mV) | 0.03 | 0.08 | 0.04 | 0.01 |
| Supply current, 1 MHz toggling (uA) | 11.6 | 10.4 | 10.4 | 12.8 |

The mux testbench holds sum and vp at 5/8 VDD, places an esd_pad and a 2 pF sensor on every pad and selects each channel in turn. Leakage is positive when it flows into the node. Crosstalk is the charge drawn from the held sum source after a 200 mV step through 2 pF on an off pad, divided by 10 pF. The join time runs from a select edge to the later of the new channel's sum-side gates reaching 10% from its final level. Its figures are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Path resistance at 5/8 VDD, worst channel (kOhm) | 1.01 | 2.95 | 1.98 | 0.58 |
| Leakage into sum, selected pad included (pA) | -76 | -9.7 | 199 | -193 |
| Leakage of the selected park pair (pA) | -1.1 | -0.09 | -0.37 | -10.2 |
| Crosstalk on sum (uV) | 0.0013 | 0.0017 | 0.0018 | 0.0010 |
| Join time of a new channel (ns) | 146 | 165 | 241 | 157 |

The phase testbench drives the requests through 1 kOhm with 100 ps edges for three read cycles and two calibration cycles, with the loads of the reset switch (60 fF each), the plate driver (15 fF) and the mux (20 fF). Its figures are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Reset close gap (ns) | 17.0 | 20.5 | 29.7 | 15.7 |
| Plate rise gap (ns) | 16.4 | 19.2 | 28.5 | 15.3 |
| Reset fall after its request (ns) | 0.84 | 1.34 | 1.37 | 0.60 |
| Plate fall after its request (ns) | 0.73 | 1.16 | 1.18 | 0.52 |
| Select change while rst is low | 0 | 0 | 0 | 0 |
| Supply current (uA) | 0.87 | 0.65 | 0.73 | 1.64 |

## 4 Channel reads

The channel testbench calibrates on channel 1, takes two reads of channel 1 with 2.2 pF (the bench adds 0.2 pF to sensor 1 through a switch, which changes only while the reset is closed), one with 2.0 pF, and the first read after each move of the select to channel 0 and to channel 2, all 2.0 pF. Each step runs from OUT averaged over the 10 ns before the plate driver switches to OUT 400 ns after the plate's 50% crossing. The transfer on one pad comes from the second and third reads of channel 1, which both follow a read, and the transfers across pads from the first read of channel 1 against the first reads of channels 0 and 2, which all follow a reset-only cycle. The locked transfer figure is the worst of the three. Each read share is the step against -VDD·Cs/Cf with the testbench's own sensor capacitance, and the gain difference compares channels 2 and 0 with equal sensors and history. The figures of `signoff sim signoff/laksense.toml channel --corner CORNER --samples 0` on the schematic are given in the following table. The runs at the three outer corners were made before the tap capacitor of the DAC was reduced to 0.5 pF, which moves only the calibration. The lowest OUT is printed to the nearest millivolt.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Transfer on one pad (%) | -0.42 | -0.40 | -2.02 | -0.78 |
| Transfer, channel 1 against 0 (%) | -0.50 | -0.35 | -1.81 | -0.71 |
| Transfer, channel 1 against 2 (%) | -0.48 | -0.47 | -1.78 | -0.74 |
| Transfer, worst (%) | -0.50 | -0.47 | -2.02 | -0.78 |
| Read share, 2.2 pF | 1.0043 | 1.0030 | 0.9993 | 1.0033 |
| Read share, 2.0 pF after a read | 1.0052 | 1.0036 | 1.0012 | 1.0044 |
| Read share, 2.0 pF, channel 0 | 1.0047 | 1.0033 | 1.0011 | 1.0046 |
| Gain difference, channel 2 against 0 (%) | -0.002 | 0.012 | -0.004 | 0.003 |
| Release drift over a read (mV) | -0.86 | 0.60 | -0.28 | -2.20 |
| vp change over a read (mV) | -0.33 | -0.27 | -0.30 | -0.33 |
| DC error after calibration (mV) | 2.01 | 1.34 | 2.48 | 1.92 |
| Sum node peak (V) | 1.081 | 0.959 | 0.953 | 1.211 |
| Lowest OUT (V) | 0.000 | 0.000 | 0.000 | 0.000 |
| Droop over 10 us (mV) | 0.25 | 0.09 | -0.75 | 0.22 |
| Supply current (uA) | 67.9 | 60.5 | 60.7 | 75.0 |

The lowest OUT of each run is the 0 V of the power-up, so OUT stays above VSS through both channel changes at every corner. With the earlier mux the same testbench gave -0.15 V at fast_hot.

### 4.1 Read gain

Every read of the first cut was larger than -VDD·Cs/Cf. With the start taken at the plate's 2% crossing, as in the first cut, the shares at fast_hot were 1.013 and 1.017 (channel testbench at fast_hot, trapezoidal integration, schematic), because OUT already moves with the plate there. Averaged over the 10 ns before the plate driver switches, the shares fall to 0.999 to 1.005, as in the table above. Three parts of the rest are measured in the same runs. The plate edge pushes charge from the amplifier's input pair into vp, and vp is 0.27 to 0.33 mV lower at the end of the read (vp_read_shift_mv), which moves OUT by about 1.3 times as much, 0.1 to 0.15% of a 2.0 pF read. The reset release before each read kicks vp and the sum node, and OUT still moves after the start window with the plate held low by -2.2 to +0.6 mV over the span of a read (release_drift_mv, from the cycle that raises DONE), 0.6% at fast_hot and under 0.3% elsewhere. OUT also rises by about 0.2 mV after the 400 ns point in a held read (droop_mv at tt and fast_hot). These parts are of the size of the excess but do not add up to it corner by corner, because the drift after the release that raises DONE is not the same as after the release of a read, whose reset phase follows a read. The shares of the 2.2 pF reads are 0.06 to 0.19% smaller than those of the 2.0 pF reads, because the parts above do not grow with the sensor and the larger step settles a little less, and this difference sets the transfer error.

### 4.2 Equal reads

The test deck `equal_reads` in the project's test cases is the channel testbench with equal sensors, and it compares the second and third reads of channel 1. It is a recorded run, not part of the sign-off: `signoff sim tests/cases/equal_reads.toml equal_reads --corner tt` on the schematic gives steps of -300.32 mV for both reads, a difference of -0.006 mV or 0.02% of the channel testbench's 0.2 pF step. The first read after DONE, which follows a reset-only cycle, is 0.14 mV smaller than the second, 0.46% of that step, which is why each transfer pairs reads of the same history.

### 4.3 Range ends

The range testbench moves the balance near one end of the DAC range with a bench-only variant of the top level that places an offset source between vp and the amplifier input, and then reads sensor 0 with and without 0.2 pF. Its deck parameter range_end selects the end, and the rows run it once for each end. `signoff sim signoff/laksense.toml range --corner slow_cold --samples 0` with the extracted amplifier gives the figures in the following table.

| Figure | Low end (range_end 0) | High end (range_end 1) |
|---|---|---|
| Final code | 4 | 56 |
| DC error (mV) | 3.94 | -0.22 |
| Transfer error (%) | -0.82 | -0.96 |

## 5 Limits

The path resistance is quoted at 5/8 VDD, where sum and the selected pad sit during a read. It rises steeply below that level at slow_cold. At 2.95 kOhm a 2 pF sensor settles with a time constant of 5.9 ns, which is 0.1% in 41 ns.

The selected pad-side and sum-side gates leak mostly through the PMOS gate oxide, and the off sum-side gates return part of that current. `signoff sim signoff/laksense.toml leakage --corner fast_hot` gives 246 pA at the selected pad-side PMOS gate, -309 pA at the selected sum-side gate and 133 pA at the three off sum-side gates, and -193 pA into sum from the mux in all, with the selected park pair at -10 pA and the esd_pad at +9 pA, and -166 pA in all with the amplifier, which estimates -0.23 mV of droop over 10 us. The pad-side gate is a leakage path in addition to the four sum-side gates and uses part of the droop margin. A wider PMOS would lower the path resistance at the cost of this leakage.

The crosstalk figures of the mux testbench lie at the numerical floor of the run and show only that the coupling is far below 0.5 mV. The separate sum-side gate lines keep an off pad's step away from the sum-side gates. The plate load of the drive testbench is returned to VSS, while in the channel the sensors return to the virtual ground at sum.

## 6 Simulation

The channel, calibration, range and crosstalk testbenches integrate with the gear method at reltol 1e-3, with the KLU solver, a 10 ns step limit and a 1 TOhm shunt from every node to ground. Loading the roughly 600 PSP transistors is about 80 % of a run, and half of them are in the DAC, so the run time follows the number of time steps. The clock edges, the ADC's switching and the logic's outputs set most of them, about 340 steps in each CLK period at slow_cold, and a 20 ns step limit gave no gain over 10 ns. The ADC's capacitor is emptied through 1 kOhm, because a 10 Ohm switch there cost 9 % of a run in 20 ps steps. Without the shunt, 2 of 20 calibration runs of a second mismatch seed set stopped with 'timestep too small'.

The CPU times of the calibration testbench at slow_cold with the extracted amplifier, each with three or four other runs on the machine, are given in the following table for the settings that were tried.

| Solver | Step limit | ADC discharge | CPU time (s) | Code | DC error (mV) |
|---|---|---|---|---|---|
| sparse | 4 ns | 10 Ohm | 293 | 30 | 2.25 |
| KLU | 4 ns | 10 Ohm | 244 | 30 | 2.25 |
| KLU | 8 ns | 10 Ohm | 218 | 30 | 2.25 |
| KLU | 10 ns | 1 kOhm | 199 | 30 | 2.29 |
| KLU | 20 ns | 1 kOhm | 199 | 30 | 2.22 |

`signoff sim signoff/laksense.toml calibration --corner slow_cold --samples 20 --seed 2` with the shunt ran the nominal and all 20 samples through, with DC errors of 2.28 mV and -5.03 to +7.88 mV, and again on the amplifier with its crossed-corner margins (commit f3489ce) with 1.69 mV and -3.95 to +7.87 mV. The longest of those runs took 238 s with eight runs on the machine. The range testbench runs once for each end of the DAC range, so no run holds two calibrations.
