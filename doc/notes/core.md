# Bias and charge amplifier

## 1 Bias

The bias sources a 5 uA reference out of its ibn pin into the diode of the charge amplifier. The reference is the sum of two currents, each set by a kit rppd resistor. A beta multiplier in weak inversion (ratio 8, 84 kOhm) gives a PTAT current of about 1 uA, and a threshold-referenced loop gives VGS/R of a long NMOS across 288 kOhm, also about 1 uA. The PTAT current rises from 0.64 to 1.43 of its typical value between slow_cold and fast_hot, while the VGS/R current falls from 1.12 to 0.89, so the output weights them 1 to 4 (2 and 8 PMOS units) and the spreads cancel.

A weak pull-up of four long PMOS in series turns on an injection device whenever the PTAT core carries no current, and a copy of the core diode turns it off once the core runs. With en low the PMOS gates are pulled to VDD and the NMOS gates to VSS, so the bias draws no current and ibn carries none.

The output current at each corner, measured into the same 5-unit NMOS diode that the charge amplifier uses, is listed in the following table.

| Corner | ibn (uA) | Bias supply, ibn included (uA) |
|---|---|---|
| tt | 4.93 | 8.5 |
| slow_cold | 5.01 | 7.8 |
| slow_hot | 4.64 | 8.1 |
| fast_hot | 4.96 | 9.5 |

## 2 Charge amplifier

The OTA is a folded cascode with an NMOS pair of 24 um by 2 um, biased near gm/ID 20 at typical and 25 at slow_cold. The tail mirrors ibn by 18 to 5, and each PMOS folding source carries the same current as the tail, so the output slews at the tail current in both directions. The NMOS of the kit reaches a gm/gds of only about 30 at L 2u, and plain cascodes gave 36 to 58 dB over the output range. Both output cascodes are therefore boosted. A PMOS pair holds b2 at b1 for the NMOS cascode, and a PMOS pair behind two NMOS followers holds f2 at f1 for the PMOS cascode. The other cascode gates come from replicas over long devices in triode, which keep about 0.2 V across the folding sources and the bottom mirror at every corner.

Cf is 16 cap_cmim units of 18.24 um square (0.5 pF each), with the top plates on sum and an estimated 40 fF from the bottom plates to VSS. The reset switch is a transmission gate of 4 um NMOS and 10 um PMOS at minimum length, 1.9 kOhm at slow_cold. With 0.4 V across it at fast_hot it leaks 33 pA, and the gate of the input device at sum leaks 20 pA.

With en low the tail mirror, the cascode gates and both boost loops are switched off. The reset switch stays under the control of rst and rstb.

## 3 Performance

The figures in the following table were printed by the startup, stability and noise testbenches. Open-loop gain at 0.35 V and 0.75 V out comes from a development run with the same loads, in which a series source moved the output while the inputs stayed at 5/8 VDD.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Tail current (uA) | 19.9 | 17.9 | 17.9 | 21.7 |
| Settling after EN to 2% (us) | 0.69 | 0.73 | 0.82 | 0.63 |
| Settling after the supply ramp (us) | 0 | 0 | 0 | 0 |
| Charge amplifier supply, ibn excluded (uA) | 50.7 | 45.4 | 44.8 | 55.8 |
| Overshoot, reset closed (%) | 0.00 | 0.43 | 0.00 | 0.01 |
| Overshoot, reset open (%) | 0.01 | 0.00 | 0.00 | 0.00 |
| Output noise, 1 kHz to 10 MHz (uVrms) | 104 | 90 | 118 | 123 |
| DC error of the noise operating point (mV) | 1.2 | 0.5 | 1.0 | 2.0 |
| Open-loop gain at 5/8 VDD out (dB) | 81.2 | 82.5 | 77.2 | 77.2 |
| Open-loop gain at 0.35 V out (dB) | 75.0 | 81.2 | 67.2 | 70.2 |
| Open-loop gain at 0.75 V out (dB) | 81.2 | 81.3 | 69.3 | 77.1 |

After a supply ramp of 100 us with EN high, the tail current is already within 2% when the supply reaches its final value.

## 4 Open points

The charge amplifier draws 45 to 56 uA against 36 uA in the budget. The tail runs 10% above the 18 uA mirror ratio at typical because of its higher VDS, and the cascode bias branches and boost loops add about 8 uA. The bias draws 2.8 to 4.6 uA of its own besides the 5 uA it delivers.

The startup testbench reads the tail current through the tail device by its schematic name, which must be revisited once the charge amplifier is drawn.

The read settling to 0.2% within 400 ns, including the boost loops, is judged by the channel testbench.
