# Bias and charge amplifier

## 1 Bias

The bias sources a 2 uA reference out of its ibn pin into the diode of the charge amplifier. The reference is the sum of two currents, each set by a kit rppd resistor. A beta multiplier in weak inversion (ratio 8, 164 kOhm at tt) gives a PTAT current of about 0.5 uA, and a threshold-referenced loop gives VGS/R of a long NMOS across 573 kOhm, about 0.43 uA. The PTAT current rises with temperature and with a fast process while the VGS/R current falls, so the output takes 2 units of the first and 7 units of the second and the spreads largely cancel. At a core current of 0.5 uA the VGS/R term falls faster with temperature than at 1 uA, which is why the weighting is 2:7 and not 1:4.

A weak pull-up of four long PMOS in series turns on an injection device whenever the PTAT core carries no current, and a copy of the core diode holds it off once the core runs. In operation the start-up node stays below 17 mV and the injection device carries under 0.1 nA at every corner. With en low the PMOS gates are pulled to VDD and the NMOS gates to VSS, so the bias draws no current and ibn carries none.

The output current at each corner, measured into the 2-unit diode of the charge amplifier, is listed in the following table.

| Corner | ibn (uA) | Bias supply, ibn included (uA) |
|---|---|---|
| tt | 2.01 | 3.79 |
| slow_cold | 2.11 | 3.50 |
| slow_hot | 1.87 | 3.54 |
| fast_hot | 1.94 | 4.17 |

## 2 Charge amplifier

The OTA is a folded cascode with an NMOS pair of 14 um by 1 um, biased near gm/ID 20 at typical. The tail mirrors ibn by 17 to 2, and each PMOS folding source carries 1.06 to 1.08 times the tail current, so the output slews at the tail current in both directions and neither cascode branch empties. The NMOS of the kit reaches a gm/gds of only about 30 to 40, so both output cascodes are boosted. A PMOS pair holds b2 at b1 for the NMOS cascode, and a PMOS pair behind two NMOS followers holds f2 at f1 for the PMOS cascode. The other cascode gates come from replicas over long devices in triode, which keep about 0.2 V across the folding sources and the bottom mirror at every corner.

The boosted cascodes are short (XM6 at L 0.5 um, XM8 at L 1 um), so each boost amplifier drives under 10 um² of gate and settles well inside a read on 0.3 uA a side. The auxiliary branches (cascode bias and both boost amplifiers) draw about 4 uA at typical.

The input pair is small because of the read. While the plate rises, the sum node climbs by up to 0.4 V, the tail follows it and XM1 turns off, which pushes its gate charge into vp. The DAC restores vp only slowly, so OUT follows vp after the 400 ns point. With the earlier 48 um² pair this moved OUT by +1.0 mV over 10 us at tt, which the channel testbench reported as droop. The 14 um² pair moves it by 0.22 mV at tt and 0.12 mV at fast_hot (a development run with the DAC on vp).

Cf is 16 cap_cmim units of 18.24 um square (0.5 pF each), with the top plates on sum and an estimated 40 fF from the bottom plates to VSS. The reset switch is a transmission gate of 4 um NMOS and 10 um PMOS at minimum length, 1.9 kOhm at slow_cold. The leakage testbench at fast_hot gives 69 pA through the reset switch and 6 pA of gate current at the input device on sum.

With en low the tail mirror, the cascode gates and both boost loops are switched off. The reset switch stays under the control of rst and rstb.

## 3 Read

The read testbench runs two charge amplifiers side by side with their own bias, one reading a 2.0 pF and one a 2.2 pF sensor. Each plate edge comes from a bench source through 2.9 kOhm into 9.5 pF (60 ns from 10% to 90%), and the sensor reaches sum through an estimated 0.3 pF pad node and 2 kOhm of mux. vp comes from 5/8 VDD through 40 kOhm with 1.1 pF, and OUT carries the wire, the comparator input and the ADC capacitor switched in 50 ns after the reset closes. A read precedes the measured one, so the reset phase before it recovers from a full output step and the ADC kick.

Each step is OUT 400 ns after the plate's 50% crossing minus OUT at its 2% crossing, and the transfer error compares the difference of the two reads with -VDD·0.2 pF/Cf. The settling figure is OUT at 400 ns minus OUT 3 us after the 50% crossing, the worse of the two reads.

## 4 Performance

The figures in the following table were printed by the startup, stability, noise and read testbenches in `signoff sim` runs at each corner, on the schematic, when the blocks were last changed. The datasheet's CI run repeats the rows among them. Open-loop gain at 0.35 V and 0.75 V out comes from a development run with the same loads, in which a series source moved the output while the inputs stayed at 5/8 VDD.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Tail current (uA) | 18.9 | 17.5 | 16.9 | 19.9 |
| Settling after EN to 2% (us) | 0.67 | 0.70 | 0.78 | 0.59 |
| Settling after the supply ramp (us) | 0 | 0 | 0 | 0 |
| Charge amplifier supply, ibn excluded (uA) | 44.9 | 41.1 | 39.3 | 47.8 |
| Overshoot, reset closed (%) | 0.003 | 0.26 | 0.008 | 0.015 |
| Overshoot, reset open (%) | 0.003 | 0.001 | 0.001 | 0.002 |
| Output noise, 1 kHz to 10 MHz (uVrms) | 109 | 95 | 127 | 127 |
| DC error of the noise operating point (mV) | 1.0 | 0.4 | 0.8 | 1.8 |
| Open-loop gain at 5/8 VDD out (dB) | 78.8 | 79.3 | 73.8 | 76.4 |
| Open-loop gain at 0.35 V out (dB) | 70.2 | 71.8 | 63.5 | 70.7 |
| Open-loop gain at 0.75 V out (dB) | 73.5 | 71.3 | 63.4 | 77.1 |
| Read transfer error (%) | 0.01 | 0.17 | -0.41 | -0.24 |
| Read settling, 400 ns against 3 us (mV) | 0.07 | 0.01 | 0.24 | 0.20 |
| Peak of sum during the plate edge (V) | 1.09 | 0.97 | 0.99 | 1.22 |

After a supply ramp of 100 us with EN high, the tail current is already within 2% when the supply reaches its final value.

## 5 Open points

The tail current is 16.9 uA at slow_hot, 0.9 uA above the lower bound of 16 uA, and no mismatch samples have been run on the startup testbench.

In the channel, part of the droop comes within the first microsecond of a held read as vp recovers from the input pair's gate charge (0.29 mV of +0.42 mV at tt in a `signoff sim` channel run).

The startup testbench reads the tail current through the tail device by its schematic name, which must be revisited once the charge amplifier is drawn.
