# Bias and charge amplifier

## 1 Bias

The bias sources a 2.06 uA reference at tt out of its ibn pin into the diode of the charge amplifier. The reference is the sum of two currents, each set by a kit rppd resistor. A beta multiplier in weak inversion (ratio 8, 176 kOhm at tt) gives a PTAT current of about 0.45 uA, and a threshold-referenced loop gives VGS/R of a long NMOS across 626 kOhm, about 0.39 uA. The PTAT current rises with temperature while the VGS/R current falls with temperature and with a fast process, and the output takes 3 units of the first and 7 units of the second. The weighting was 2:7 in the first cut, which held the four corners but let the tail fall to 15.2 uA with fast MOS and wcs passives at 1.32 V and 85 C. The larger PTAT share lifts the fast and hot crossings, and the longer resistors keep slow_cold at 16 uA. Both currents follow 1/R, so the rppd spread of ±10 % alone sets a ratio of 1.44 between slow_cold and ss at -40 C with bcs passives, of the 1.5 that the 16 to 24 uA window allows.

A weak pull-up of four long PMOS in series turns on an injection device whenever the PTAT core carries no current, and a copy of the core diode holds it off once the core runs. With en low the PMOS gates are pulled to VDD and the NMOS gates to VSS, so the bias draws no current and ibn carries none.

## 2 Charge amplifier

### 2.1 Signal path

The OTA is a folded cascode with an NMOS pair of 14 um by 0.8 um, biased near gm/ID 21 at typical. The pair is short because its gate charge reaches vp during the plate edge, and the DAC restores vp only slowly. The tail mirrors ibn by 35 to 4. Each PMOS folding source carries 1.11 to 1.18 times the tail current over the corners, so the output slews at the tail current in both directions and neither cascode branch empties. The folding current is set from ibn through XMB1, whose drain sits under a cascode (XMBC) with its gate on inp at the current density of XM1. XMB1 therefore sees the VDS of the tail at every code, and the folding-to-tail ratio holds over the DAC range while the tail itself moves with its VDS.

The NMOS of the kit reaches a gm/gds of only about 30 to 40, so both output cascodes are boosted. A PMOS pair holds b2 at the replica voltage q2 for the NMOS cascode, and a PMOS pair behind two NMOS followers holds f2 at f1 for the PMOS cascode. The PMOS cascode gate comes from a replica over a long device in triode, which keeps the folding sources at VDSAT plus at least 50 mV from 1.08 to 1.32 V.

The bottom mirror is a plain diode (XM9) and XM10. A wide-swing mirror with a cascode on the diode side needs VGS of the diode to exceed its own VDSAT by the cascode's VDSAT plus both margins, about 0.24 V at fast_hot. For the kit's NMOS at 12 uA that difference stays below 0.19 V at L 1 um and reaches 0.25 V only at L 4 um and W 1 um, where VDSAT itself is 0.49 V (operating-point sweeps of sg13_lv_nmos over W and L, development run at fast_hot). The diode side therefore has no cascode, and the NMOS boost loop holds b2 at q2 instead of at the diode's drain. The unequal VDS of XM9 and XM10 leaves a current error that appears as an offset inside the calibration loop (the operating-point error of the noise testbench, 7.7 mV at slow_cold).

The cascodes are short (XM5 at L 0.5 um, XM6 at L 0.25 um, XM8 at L 0.5 um), which keeps their poles and the mirror pole far above the unity-gain frequency with the reset closed and only the wire on OUT. XM8 is drawn as one 16 um finger, because the kit gives 4 um fingers about 37 mV more VT, which took the margin of the NMOS boost amplifier's input (XMG1) to 8.6 mV with slow NMOS and fast PMOS at 1.08 V and 85 C.

### 2.2 Boost loops

Each boost loop is a one-stage amplifier around a cascode gate. The NMOS loop carries a 37.5 fF cap_cmim from g8 to VSS, which sets its unity-gain frequency near 3.5 MHz. Without it the loop crosses near 11 MHz with about 47 degrees of margin (development runs of the boost testbench at the four corners), because the gate-source capacitance of XM8 couples b2 straight back into g8. The PMOS loop needs no capacitor. Both loops stay faster than the settling at 400 ns requires.

The boost testbench takes each loop's return ratio without cutting it. An AC current goes into the loop node (b2 or f2) of one amplifier and of a twin whose sensed node (g8, or lf2 for the PMOS loop) is held at AC ground by a bench capacitor, and the return ratio is the ratio of the two impedances less one. The PMOS loop is held at lf2 because its amplifier also senses f1, which the main loop moves.

### 2.3 Feedback capacitor and reset switch

Cf is 16 cap_cmim units of 18.24 um square (0.5 pF each), with the top plates on sum. The reset switch is a transmission gate of 4 um NMOS and 10 um PMOS at minimum length, 1.9 kOhm at slow_cold.

With en low the tail mirror, the cascode gates and both boost loops are switched off. The reset switch stays under the control of rst and rstb.

## 3 Headroom

Every device of the signal path and of both boost loops is held to at least 50 mV of |VDS| above |VDSAT| (the model's own saturation voltage). The headroom testbench holds one copy in unity feedback at 5/8 VDD and lets a second copy read a 3 pF sensor, and its run stops about 430 ns after that plate's 50% crossing, with the channel's loads on vp, sum and OUT. At the end of the run the testbench lists every transistor's VDS, VDSAT and current. benches/margins.py then finds each schematic device in the simulated netlist by its type, gate, bulk, length and pair of drain and source nets, which extraction keeps, and prints the least margin of each copy and the tail currents. The testbench therefore runs on the extracted amplifier, whose devices are renumbered. The least margin at each level is listed in the following table (`signoff sim signoff/laksense.toml headroom --corner CORNER --samples 0`, extracted amplifier, development runs of the design as it stands).

| Corner | Unity feedback (mV) | Device | End of 3 pF read (mV) | Device | OUT at read end (V) |
|---|---|---|---|---|---|
| tt | 66.1 | XM3 | -26.8 | XM8 | 0.309 |
| slow_cold | 52.3 | XM10 | 52.2 | XM10 | 0.318 |
| slow_hot | 60.2 | XM6 | -61.9 | XM8 | 0.316 |
| fast_hot | 69.8 | XM3 | -130.3 | XM8 | 0.283 |

The same testbench at the ten crossed corners keeps at least 55.1 mV in unity feedback (sf at 1.08 V and 85 C), and the tail stays between 16.1 and 23.1 uA at both range ends (the crossed-corner record). The triode replica XMB5 splits VDD - OUT between XM3 and XM6, and its width was chosen so that both keep about 55 to 63 mV at 1.08 V and 85 C.

At the end of a 3 pF read only slow_cold keeps the margin. The NMOS side of the output is XM8 over XM10, and in weak inversion the model's VDSAT does not fall below about 4.3 kT/q (an operating-point sweep of sg13_lv_nmos over width at 11 uA, development run at slow_cold and fast_hot). The stack therefore needs 2 (4.3 kT/q + 50 mV), which is 0.27 V at -40 C, 0.32 V at 27 C and 0.37 V at 85 C. OUT at the end of a 3 pF read is 0.28 to 0.32 V at the four corners. The boost loop keeps b2 at q2, so the whole shortfall falls on XM8, which enters triode and lowers the gain for the rest of that read. A read of the specification's 2.2 pF sensor ends 0.40 to 0.42 V above VSS (steps of the read testbench).

## 4 Read

The read testbench runs two charge amplifiers side by side with their own bias, one reading a 2.0 pF and one a 2.2 pF sensor. Each plate edge comes from a bench source through 2.9 kOhm into 9.5 pF (60 ns from 10% to 90%), and the sensor reaches sum through an estimated 0.3 pF pad node and 2 kOhm of mux. vp comes from 5/8 VDD through 40 kOhm with 1.1 pF, and OUT carries the wire, the comparator input and the ADC capacitor switched in 50 ns after the reset closes. A read precedes the measured one, so the reset phase before it recovers from a full output step and the ADC kick.

Each step is OUT 400 ns after the plate's 50% crossing minus OUT averaged over the 10 ns before the plate leaves VSS, where OUT is flat, and the transfer error compares the difference of the two reads with -VDD·0.2 pF/Cf. Cf is the kit's value at the corner, taken from one reference unit in the testbench, so the extracted wiring between sum and out (about 37 fF, 0.46 %) appears as transfer error. The settling figure is OUT at 400 ns minus OUT 3 us after the 50% crossing, the worse of the two reads.

The reads are still settling at 400 ns, with a time constant near 50 ns after the slew (a development run of the read testbench at slow_hot that takes the transfer every 100 ns), so the transfer error follows the tail current. It is most negative at slow_hot, where the tail is smallest.

## 5 Performance

The figures in the following table were printed by the testbenches named in `signoff run signoff/laksense.toml` of the CI run of commit 124d15d (`.ci/run` on a clean clone), with the amplifier extracted. The mismatch range is over the 20 fixed-seed samples of that run, which the sign-off runs at slow_cold only.

| Figure | Bench | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Tail, bottom of the DAC range (uA) | headroom | 18.30 | 16.08 | 16.49 | 20.27 |
| Tail, top of the DAC range (uA) | headroom | 20.53 | 18.82 | 18.55 | 22.11 |
| Folding current over tail, 5/8 VDD | headroom | 1.153 | 1.115 | 1.161 | 1.178 |
| Settling after EN to 2% (us) | startup | 0.765 | 0.844 | 0.878 | 0.688 |
| Settling after a 1 us supply ramp (us) | startup | 0.114 | 0.439 | 0.138 | 0.099 |
| Settling after a 100 us supply ramp (us) | startup | -4.01 | -3.49 | -3.96 | -4.43 |
| Charge amplifier supply, ibn excluded (uA) | startup | 49.7 | 43.1 | 45.0 | 55.4 |
| Bias supply, ibn included (uA) | startup | 3.70 | 3.36 | 3.47 | 4.14 |
| Overshoot, reset closed, ADC attached (%) | stability | 0.024 | 0.090 | 0.040 | 0.008 |
| Overshoot, reset closed, ADC switch open (%) | stability | 0.069 | 1.96 | 0.068 | 0.048 |
| Overshoot, reset open (%) | stability | 0.014 | 0.018 | 0.001 | 0.002 |
| Overshoot, 2 pF read step (%) | stability | 0.000 | 0.000 | 0.000 | 0.000 |
| Phase margin, NMOS boost loop (deg) | boost | 68.6 | 68.8 | 69.7 | 67.4 |
| Phase margin, PMOS boost loop (deg) | boost | 57.4 | 56.7 | 58.7 | 57.4 |
| Output noise, 1 kHz to 10 MHz (uVrms) | noise | 125 | 109 | 142 | 143 |
| Open-loop gain at 5/8 VDD out (dB) | noise | 84.3 | 86.5 | 80.6 | 82.2 |
| DC error of the noise operating point (mV) | noise | 4.7 | 8.2 | 4.4 | -0.1 |
| Read transfer error (%) | read | -0.72 | -0.53 | -1.24 | -0.88 |
| Read transfer error, 20 samples (%) | read | - | -1.00 to 0.34 | - | - |
| Read settling, 400 ns against 3 us (mV) | read | 0.12 | 0.04 | 0.38 | 0.23 |
| Peak of sum during the plate edge (V) | read | 1.08 | 0.98 | 0.97 | 1.18 |

A settling time after the 100 us ramp is negative because the tail is within 2% before the supply reaches its final value. The start-up testbench begins with EN low, and at slow_cold its operating point converges only through ngspice's transient fallback, which the sign-off notes. In the whole channel of the same run the supply current at tt is 69.2 uA with the logic still in d_cosim, and the transfer error is -0.88% at tt and -0.96% at fast_hot, where the droop is 0.40 mV. Each phase margin is the worse of the two output levels, 5/8 VDD and the end of a 3 pF read.

## 6 Open points

The headroom row is missed at tt, slow_hot and fast_hot at the end of a 3 pF read, for the reason given in section 3. It is met in unity feedback at every corner.

The read transfer under mismatch is held only at slow_cold. In development runs of the first cut it reached -2.06% in one of 20 mismatch samples at slow_hot, against the project's limit of 2%, and that run has not been repeated on the present amplifier. The reads are still settling at 400 ns there, and a larger tail would help at the cost of the folding ratio or of supply current.

The tail current is 16.08 uA at the bottom code at slow_cold, 0.08 uA above the lower bound, and the supply current at tt leaves 0.8 uA below its limit, so the bias has little room either way. A cascode cannot be added to the tail, because at the bottom code at slow_cold the tail node leaves room for one device only.

The charge amplifier is drawn, and every testbench that holds it simulates its extracted netlist. Net names survive extraction and device names do not, so the boost testbench reaches b2, f2, g8 and lf2 by name, the headroom testbench reads its device listing through benches/margins.py, and the start-up testbench settles on the supply currents of the bias and of the amplifier (its tail and folding currents are mirrored from ibn).
