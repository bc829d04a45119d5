# Pads, mux, plate driver and phase generator

## 1 Design

Each sensor pad and the plate pad carry one esd_pad, a pair of sg13_lv transistors wired as junction diodes. The NMOS (20 um in 8 fingers) has source and drain on the pad with gate and body on VSS, and the PMOS (10 um in 4 fingers) has source and drain on the pad with gate and body on VDD. No channel can form from the pad to a rail. The two widths are set so that the n+ and p+ leakages cancel, and the pair leaks under 10 pA net at fast_hot with the pad at 0.83 V. The pad capacitance of one pair is 34 to 35 fF at every corner (pad swept from 0.55 to 0.7 VDD). Note that sg13_lv devices have no ESD rating, so these diodes carry the junction load and leakage of a protected pad but give no rated protection.

The mux4 has one T-switch per channel. A pad-side and a sum-side CMOS transmission gate (PMOS 12 um, NMOS 2 um, both at L 0.13 um) are placed in series, and their middle node is held at vp by a small transmission gate while the channel is off. Near 5/8 VDD at slow_cold only the PMOS conducts, so its width sets the path resistance. An off pad is parked to VSS through two series NMOS, and their middle node is pulled to VDD while the pad is selected, so the pad-side NMOS then sees a negative gate-source voltage. The select bits and en are decoded by NAND3 gates, and en low turns every channel off and parks every pad.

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

All figures are from `signoff sim` runs of the block testbenches, on the schematic with kit junction areas and estimated wire loads, one run at each corner.

The drive testbench loads the plate pad with its esd_pad and 9.5 pF and drives the input through 1 kOhm. Its figures are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Rising edge, 10 to 90% (ns) | 59.4 | 64.9 | 66.5 | 53.8 |
| Falling edge, 10 to 90% (ns) | 59.0 | 64.4 | 65.9 | 53.8 |
| Plate 400 ns after the input edge (% of VDD) | 100.00 | 100.00 | 100.00 | 100.00 |
| Peak above VDD (mV) | 0.05 | 0.11 | 0.07 | 0.03 |
| Dip below VSS (mV) | 0.03 | 0.08 | 0.04 | 0.01 |
| Supply current, 1 MHz toggling (uA) | 11.6 | 10.4 | 10.4 | 12.8 |

The mux testbench holds sum and vp at 5/8 VDD, places an esd_pad and a 2 pF sensor on every pad and selects each channel in turn. Leakage is positive when it flows into the node. Crosstalk is the charge drawn from the held sum source after a 200 mV step through 2 pF on an off pad, divided by 10 pF. Its figures are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Path resistance at 5/8 VDD, worst channel (kOhm) | 1.01 | 2.95 | 1.98 | 0.57 |
| Leakage into sum, selected pad included (pA) | -76 | -9.7 | 199 | -203 |
| Leakage of the selected park pair (pA) | -1.1 | -0.09 | -0.37 | -10.2 |
| Crosstalk on sum (uV) | 0.23 | 0.29 | 0.32 | 0.18 |

The phase testbench drives the requests through 1 kOhm with 100 ps edges for three read cycles and two calibration cycles, with the loads of the reset switch (60 fF each), the plate driver (15 fF) and the mux (20 fF). Its figures are given in the following table.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Reset close gap (ns) | 17.0 | 20.5 | 29.7 | 15.7 |
| Plate rise gap (ns) | 16.4 | 19.2 | 28.5 | 15.3 |
| Reset fall after its request (ns) | 0.84 | 1.34 | 1.37 | 0.60 |
| Plate fall after its request (ns) | 0.73 | 1.16 | 1.18 | 0.52 |
| Select change while rst is low | 0 | 0 | 0 | 0 |
| Supply current (uA) | 0.87 | 0.65 | 0.73 | 1.64 |

## 4 Limits

The path resistance is quoted at 5/8 VDD, where sum and the selected pad sit during a read. It rises steeply below that level at slow_cold and reaches 35 kOhm at VDD/2 (2.3 kOhm at tt, 0.85 kOhm at fast_hot). At 2.95 kOhm a 2 pF sensor settles with a time constant of 5.9 ns, which is 0.1% in 41 ns.

The selected pad-side and sum-side gates each draw about 170 pA at fast_hot, mostly through the PMOS gate oxide, and the off sum-side gates return part of that current. The measured total into sum at fast_hot is -203 pA, with the park pair at -10 pA and the esd_pad at +9 pA. The pad-side gate is a leakage path in addition to the four sum-side gates and uses part of the droop margin. A wider PMOS would lower the path resistance at the cost of this leakage.

The crosstalk figures lie at the numerical floor of the run and show only that the coupling is far below 0.5 mV. The plate load of the drive testbench is returned to VSS, while in the channel the sensors return to the virtual ground at sum.
