# Charge amplifier layout

## 1 Design

The charge amplifier is drawn as one cell, chargeamp, of 170.2 um by 327.3 um (55,718 um² as the sign-off reports it). The OTA sits in seven transistor rows at the bottom and Cf in a 6 by 6 array of cap_cmim units above it. The script layout/chargeamp.py places the kit's PCells and draws every wire, and `make layout` writes build/layout/chargeamp.gds. Its device table mirrors blocks/chargeamp.spice, so a change of size or connection in the schematic is a change of one line in the table.

Every transistor is drawn as one-finger PCell units of equal size, m times split units for each device. The units of a group are interleaved about the group's centre and have one dummy at each end. A dummy has its gate, source and drain on its own rail (VSS for NMOS, VDD for PMOS), so LVS drops it. The rows hold the groups listed in the following table, from the bottom up.

| Row | Type | Groups, left to right |
|---|---|---|
| 0 | NMOS | enable and off-state switches, XMB7, XMB8 |
| 1, 2 | NMOS | ibn mirror (XMNB 4, XMN0 35 and XMB1 4 units interleaved, folded into two rows), XMB3 |
| 3 | NMOS | NMOS boost mirror, XME5, XM8, bottom mirror (XM9 and XM10 as ABBA) |
| 4 | PMOS | NMOS boost pair, XMG0, XMB6, folding sources (XM3 21, XM4 21 and XMB2 2 units interleaved) |
| 5 | PMOS | reset PMOS XMR2, XME6, PMOS boost pair, XM6, XMH0, enable switches, XM5, XMB4, XMB5 |
| 6 | NMOS | reset NMOS XMR1, PMOS boost mirror, level-shift sinks, followers, XMBC, input pair |

The input pair is split into four 3.5 um units each and placed ABAB BABA, so both devices share one centroid. The ibn mirror would be 180 um long in one row, so its interleaved sequence is dealt alternately into two rows. Each unit is turned round where that puts the same net or a supply next to its neighbour's diffusion (for example the reset switch's sum sides face each other). The reset switch is the first group of rows 5 and 6, next to the sum spine and below the point where sum leaves the array. The boost compensation capacitor XCG8 (a 5 um cap_cmim) sits just above row 6, with its top plate on g8.

## 2 Routing

Each row has a channel of Metal3 tracks below it for the gates and one above it for sources and drains, with a vertical Metal2 line from every terminal to its track. A net that appears in more than one channel, and every port, has a vertical Metal4 spine at the left edge of the rows, which its tracks reach through Via3. Tracks and spines are 0.3 um wide at a pitch of 1.2 um. Each row has a substrate or well tie strip on both sides, so no device is more than 20 um from a tie.

Wiring on the boost loops decides the stability margin at slow_cold, so these nodes are routed shortest. Their tracks lie next to the row, their spines next to the rows, and the f1 and f2 sides are kept apart. In the first layout, of the first-cut amplifier, the tracks were at a pitch of 0.6 um and the boost nodes carried 60 to 70 fF of wiring. The light-load overshoot at slow_cold then rose from 2.6% on the schematic to 7.1% with the reset closed and 9.3% with it open (`signoff sim`, benches/amp_stability.sp at slow_cold, extracted). At 1.2 um, with the boost devices at the start of their rows, each boost node carries 5 to 25 fF.

The sum tracks run between two VSS tracks, the sum spine is the leftmost with the VSS spine beside it, and sum, VSS and out reach the array on three separate Metal5 runs with VSS in the middle. The ports are labelled on their Metal4 spines in the top cell, as listed in the following table.

| Port | Layer | Joined to |
|---|---|---|
| inp | Metal4 | XM1 gates and XMBC, the folding-current cascode |
| sum | Metal4 | XM2 gates, reset switch, Cf top plates through Metal5 and TopMetal1 |
| out | Metal4 | XM6 and XM8 drains, reset switch, Cf bottom plates through Metal5 |
| rst, rstb | Metal4 | reset switch gates |
| ibn | Metal4 | XMNB diode and the ibn mirror |
| en | Metal4 | enable inverter and off-state switches |
| VDD, VSS | Metal4 | supplies and tie strips, VSS also the dummy capacitor ring |

## 3 Feedback capacitor

Cf is 16 cap_cmim units of 18.24 um square at a pitch of 22.92 um, with a ring of 20 dummy units around them. The units form two interleaved halves on a checkerboard, so the centroid of each half is the centre of the array. The top plates are on sum. A TopMetal1 strap runs along each core row, and the four straps meet a TopMetal1 trunk in the gap between the dummy column and the first core column, which leaves the array downwards. The bottom plates are on out, joined by Metal5 straps along the core columns and one collector strap, and leave the array through the gap on the other side. The sum straps run along rows and the out straps along columns, so the two nets do not overlap outside the units.

Each dummy has its two plates joined by a tab outside its MIM (TopMetal1 and Metal5 with one TopVia1), and the dummies are joined into a ring by Metal5 straps, which is tied to VSS. The ring is open only where out leaves the array. The gap pitch leaves 5.28 um between TopMetal1 plates, so a 1.8 um strap passes between two plates with the 1.64 um spacing of TM1.b.

## 4 Results

The figures in the following table come from `signoff run signoff/chargeamp.toml` in the CI run of commit 124d15d (`.ci/run` on a clean clone), which ended SIGNOFF PASS in 79 s on eight cores.

| Check | Result | Time (s) |
|---|---|---|
| DRC, kit KLayout deck (main and maximal rules, no density) | 0 errors | 11 |
| LVS against blocks/chargeamp.spice | 61 devices and 9 ports match | 3 |
| Extraction (capacitance only) | 1038.3 fF of wiring in all | 2 |
| Stability row at four corners | met | 73 |
| Planted fault (one Cf unit off sum) | caught by LVS | 5 |

The stability testbench drives the extracted amplifier alone. Each copy gets its bias as 2 uA into ibn from a source with 20 MOhm and 50 fF across it, so the current enters through the amplifier's own diode XMNB. Four copies take a small step each. With the reset closed, inp steps by 10 mV through 1 kOhm with the ADC (1 kOhm and 2 pF) on OUT or with OUT carrying only 0.25 pF. With the reset open, a 40 mV plate step reaches sum through a 2 pF sensor, again with and without the ADC. The overshoot is taken beyond the level 2 us after the step, and overshoot_pct is the worst of the four cases. The overshoot at each corner is listed in the following table, beside the same testbench on the schematic (`signoff sim signoff/chargeamp.toml stability --corner CORNER --schematic`).

| Corner | Extracted (%) | Worst case | Schematic (%) |
|---|---|---|---|
| tt | 0.141 | reset open, light load | 0.079 |
| slow_cold | 1.800 | reset closed, light load | 1.923 |
| slow_hot | 0.082 | reset open, light load | 0.085 |
| fast_hot | 0.064 | reset open, light load | 0.067 |

## 5 Extraction of Cf and the sum node

The kit's cap_cmim model gives 1.5 fF/um² of area and 0.04 fF/um of perimeter (1.65 and 1.35 fF/um² at the slow and fast corners). A unit of 18.24 um square is then 502.0 fF, and the 16 units are 8031.4 fF at tt, 8829.9 fF slow and 7233.0 fF fast. Magic extracts the 16 units as 16 cap_cmim devices of the same size, so the model part of Cf is the same in the schematic and the extracted netlist. The difference lies in the wiring capacitance that Magic adds between sum and out and from sum to VSS.

`python3 layout/cf_check.py --draw` writes two scratch cells, one unit alone and the array alone, with a configuration for `signoff extract build/layout/cfcheck/cf_check.toml cf_unit cf_array`. After that and `signoff extract signoff/chargeamp.toml chargeamp`, `python3 layout/cf_check.py` compares the three extracted netlists with the model. The hand figure for the array wiring takes the TopMetal1 straps over the 0.6 um Metal5 margins of the units (1.3 fF) and an upper bound for the sum trunk's edge along the first core column (5.1 fF), both with the kit's Magic coefficients. The figures are given in the following table (tt).

| Figure | Value (fF) |
|---|---|
| Cf, model of 16 units | 8031.4 |
| Cf, hand figure (model and array wiring) | 8037.9 |
| Wiring sum to out in the amplifier, extracted | 37.2 |
| of which in the array alone | 27.4 |
| of which 16 times a lone unit | 19.2 |
| of which on the amplifier side (reset switch, tracks) | 9.8 |
| Cf, extracted (model and wiring) | 8068.6 |
| sum to VSS, extracted | 68.9 |
| sum to every net but out, extracted | 74.5 |
| of which 16 top plates to the substrate (lone unit) | 40.4 |
| out to VSS, extracted | 89.0 |

The extraction is wrong in two places, both on the unit itself. A lone unit, which has no wiring at all, extracts 2.52 fF from its top plate to the substrate, although the top plate lies wholly over its own bottom plate and sees no substrate. This is the plate's TopMetal1 area at the TopMetal1-to-substrate coefficient with part of its edge, so the sum node is 40.4 fF too high. The same unit also extracts 1.20 fF from the top plate's edge to the margin of its own bottom plate, next to the model's perimeter term, which puts 19.2 fF of the array's 27.4 fF between sum and out. Without these two errors the array's wiring between sum and out would be 8.2 fF against the hand figure of at most 6.4 fF, and the extracted sum node about 34 fF. Both errors add capacitance (40 fF on sum, 0.24% on Cf), and both stay in the netlist that the stability row simulates. The layout is not changed to hide them.

## 6 Open points

The Magic extraction of cap_cmim in the installed kit counts each top plate to the substrate and adds an edge term to its own bottom plate (section 5). This stays open with a 'tool:' reason until the kit's fix is installed.

At slow_cold the light-load overshoot with the reset closed is 1.80% extracted against 1.92% on the schematic. In the first drawn revision it was 1.68% extracted against 1.50%, and with the wiring capacitance of the boost nodes (g6, gd6, lf1, lf2, hs, g8, gd8, gs, b2 and q2) deleted from that extracted netlist the same deck gave 0.33%, and with that of g6 alone 1.44%. The boost loops, not the main signal path, therefore set the light-load overshoot, and any later change to the boost amplifiers should be checked on the extracted netlist.
