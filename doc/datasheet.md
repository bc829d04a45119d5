# laksense capacitive-sensor input channel

## 1 Description

laksense reads one of four off-chip capacitive sensors of about 2 pF into a voltage for the microcontroller's ADC. A read steps the sensors' common plate from VSS to VDD. The charge VDD·Cs flows through the selected pad into the 8 pF feedback capacitor Cf of a charge amplifier, whose output falls by VDD·Cs/Cf from its calibrated level of 5/8 VDD. One femtofarad moves the output by about 0.15 mV at 1.2 V.

The output DC level is set at enable by a 6-bit successive-approximation search of the amplifier's non-inverting input over ±160 mV in steps of VDD/240. Each trial closes and then releases the reset switch before the comparator looks at the output, so the amplifier's offset and the reset injection are calibrated out. The circuit is the charge amplifier of the capacitive sensing front end in *Charge-Based Analog Circuits for Reconfigurable Smart Sensory Systems* (Peng, 2008), chapter 3, with the floating-gate adaptation of the DC level replaced by a reset switch and the SAR search.

The channel runs from one supply of 1.08 to 1.32 V over -40 to 85 C on IHP SG13G2, with sg13_lv devices, rppd resistors and cap_cmim capacitors.

## 2 Pins

The channel has the pins in the following table.

| Pin | Kind | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| SNS0..SNS3 | pad | Sensor inputs, each with junction-only ESD |
| DRV | pad | Common-plate drive, with ESD |
| OUT | analog out | Calibrated output |
| CLK | in | 1 MHz clock |
| EN | in | Asynchronous enable, low is off |
| SEL[1:0] | in | Channel select |
| DONE | out | Calibration done |

## 3 Operation

### 3.1 Off state

With EN low the bias and the DAC string carry no current, the reset switch is closed, the plate is low, the DAC holds code 100000 and the comparator clock is stopped. The supply current is leakage only. EN low returns the channel to this state from any state. Only EN low clears the logic, so EN must be held low while VDD rises, or taken low once after VDD is up; with EN high at power-up the registers start in any state, and DONE can stand high with a code that no search has set until EN falls.

### 3.2 Calibration

EN reaches the logic through a two-flop synchroniser clocked by CLK rising edges. The reset stays closed with code 100000 until the second CLK fall after the synchroniser's output rises, at least 2.5 us after EN, so the bias, the amplifier and the DAC have settled before the first trial. Each trial then takes one clock cycle, with the events in the following table.

| Edge | Event |
|---|---|
| CLK fall | The reset opens and OUT settles for 500 ns with the trial code |
| CLK rise | The comparator strobes and its latch holds the decision, then the reset closes after the non-overlap gap |
| CLK high | The DAC receives the whole next trial code, with the new decision, while the amplifier settles in unity feedback |
| CLK fall | The logic registers the decision without changing the DAC inputs, and the reset opens for the next trial |

After the sixth decision the final code is applied with one more release, and DONE rises at that release. The plate stays low for one more cycle so that the DC level can be seen on OUT.

### 3.3 Reads

Each clock cycle after calibration is one read. The reset is closed while CLK is high and the plate is high while CLK is low, with a non-overlap gap at both edges. OUT is settled 400 ns after the plate's 50 % crossing and holds until CLK rises. With four 2 pF sensors and 0.5 pF of board on DRV, the plate crosses 50 % 30.6 to 48.2 ns after the CLK fall (fast_hot to slow_hot) in the channel testbench at the four corners (`signoff sim signoff/laksense.toml channel` at commit c92f575, whose transfer figures are those of section 4), which sets the ADC sampling instant in the following table. Stopping CLK low holds a read. The comparator clock is stopped in reads.

The microcontroller must keep to the timing rules in the following table.

| Rule | Value |
|---|---|
| CLK | 1 MHz, 50 % duty cycle |
| Calibration time | DONE rises at the CLK fall after the ninth CLK rise that finds EN high, at most 9.5 us after EN |
| ADC acquisition start | In the reset phase, 50 ns or more after CLK rises |
| ADC sampling instant | From CLK fall + 450 ns until CLK rises |
| ADC sampling capacitor | 2 pF behind 1 kOhm, or less |
| SEL setup and hold to the CLK fall | 50 ns |
| OUT load besides the ADC | 0.2 pF |

A new SEL is registered at a CLK fall once DONE is high. It reaches the mux only after the next reset phase has closed the reset, and it is followed by one cycle with the reset closed and the plate low, so the first read of the new channel starts two cycles after the fall that registered it. The new channel's sum-side switches turn on over 150 to 240 ns, so its pad, parked at VSS, is charged at a rate that the amplifier can supply and OUT stays above VSS.

## 4 Characteristics

The figures in this section come from `signoff run signoff/laksense.toml` in the CI run of commit 9278318 on 2026-12-20 (`.ci/run` on a clean clone). The charge amplifier is drawn, and every testbench that holds it simulates its extracted netlist, with capacitance only and its parallel transistor units merged. The other blocks are schematics with estimated wire loads and junction areas. The following table was written by `make datasheet` (`tools/datasheet.py`) from that run's report, `spec/values.csv` and run folders. It lists every row at every corner at which it is judged, and a dash marks a corner at which it is not judged. The source column names the netlist that made the figure, or the model, the logic's RTL simulation or its routed layout. The logic and flow rows stand in the tt column, although no process corner bears on the logic testbench and the flow times its own slow and fast corners. A mismatch row gives its statistic, or the range of its samples, at its corner. The rows from range_ends onwards are the project's own block limits, held besides the specification's.

<!-- rows begin -->
| Row | Parameter | Conditions | Limit | tt | slow_cold | slow_hot | fast_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| dc_level | Output DC level after calibration, from 5/8 VDD | every corner | ±20 mV | 2.935 | 1.689 | 3.283 | 2.634 | mV | chargeamp extracted | met |
| dc_level_mismatch | Share of 20 mismatch samples with the DC level within 20 mV of 5/8 VDD | slow_cold; 20 mismatch samples, mean | at least 0.95 | - | 1 | - | - |  | chargeamp extracted | met |
| cal_time | Calibration done after enable, worst clock phase | every corner | at most 10 us | 9.5 | 9.501 | 9.501 | 9.5 | us | chargeamp extracted | met |
| transfer | dVout/dCs against -VDD/Cf at the same corner, 400 ns after the drive step, mux and ESD included | every corner | ±5 % | -0.8787 | -0.8337 | -2.164 | -0.9648 | % | chargeamp extracted | met |
| noise | Output noise, 1 kHz to 10 MHz, reset open (.noise estimate) | every corner | at most 300 uV | 125.4 | 108.9 | 142.1 | 143.2 | uV | chargeamp extracted | met |
| droop | Output change over 10 us after the drive step | fast_hot | ±2 mV | - | - | - | 0.4042 | mV | chargeamp extracted | met |
| supply_current | Supply current, drive toggling at 1 MHz into four 2 pF sensors | tt | at most 70 uA | 69.17 | - | - | - | uA | chargeamp extracted | met |
| function_tt | Pads to calibrated output: calibrates, then reads two sensors, at typical | tt | at least 1 | 1 | - | - | - |  | chargeamp extracted | met |
| function | Pads to calibrated output: calibrates, then reads two sensors, every corner | every corner | at least 1 | 1 | 1 | 1 | 1 |  | chargeamp extracted | met |
| stability | Charge amplifier small-step overshoot, reset closed and open, worse of the two | every corner | at most 5 % | 0.06905 | 1.962 | 0.06808 | 0.04802 | % | chargeamp extracted | met |
| startup | Self-biased reference settled within 2% after enable or after a supply ramp | every corner | at most 2 us | 0.7651 | 0.8437 | 0.8781 | 0.6882 | us | chargeamp extracted | met |
| model_agreement | Model transfer against the transistor transfer at the same corner | every corner | ±3 % | 0.06746 | 0.06268 | 0.3486 | 0.08558 | % | model | met |
| logic_bench | Self-checking SAR bench around the channel model: failed checks | tt | at most 0 | 0 | - | - | - |  | RTL, Icarus | met |
| logic_checks | Self-checking SAR bench: checks made, every final code at least once | tt | at least 64 | 22312 | - | - | - |  | RTL, Icarus | met |
| logic_reset | Outputs unknown after reset in Icarus | tt | at most 0 | 0 | - | - | - |  | RTL, Icarus | met |
| flow_setup | Worst setup slack of the routed logic, slow and fast corners | tt | at least 0 ns | 8.644 | - | - | - | ns | routed, OpenROAD | met |
| flow_hold | Worst hold slack of the routed logic, slow and fast corners | tt | at least 0 ns | 0.0938 | - | - | - | ns | routed, OpenROAD | met |
| flow_route | Router violations of the routed logic | tt | at most 0 | 0 | - | - | - |  | routed, OpenROAD | met |
| crosstalk | Output change from a 200 mV step on an off channel | every corner | ±0.5 mV | 0.0073 | 0.0158 | 0.0222 | 0.0007 | mV | chargeamp extracted | met (stretch) |
| resolution | Resolution of one read, rms (model) | every corner | at most 1 fF | 0.8737 | 0.9151 | 1.209 | 0.8325 | fF | model | missed (stretch) |
| range_ends (range_end=0) | Calibration with the balance moved near code 6 and code 58, DC level within 20 mV | slow_cold; range_end = 0 and 1 | at least 1 | - | 1 | - | - |  | chargeamp extracted | met |
| range_ends (range_end=1) | Calibration with the balance moved near code 6 and code 58, DC level within 20 mV | slow_cold; range_end = 0 and 1 | at least 1 | - | 1 | - | - |  | chargeamp extracted | met |
| vp_settling | DAC output time constant after the worst full-scale step | every corner | at most 250 ns | 147.8 | 175.1 | 176.1 | 124.2 | ns | schematic | met |
| tap_settling | DAC tap time constant after enable | every corner | at most 250 ns | 185 | 217.2 | 220.9 | 155.6 | ns | schematic | met |
| tree_resistance | Largest DAC tree resistance over the 64 codes | every corner | at most 40 kOhm | 3.974 | 18.76 | 8.905 | 2.314 | kOhm | schematic | met |
| comparator_offset | Comparator input offset, sigma of 20 mismatch samples | slow_cold; 20 mismatch samples, sigma | at most 3.5 mV | - | 2.566 | - | - | mV | schematic | met |
| decision_time | Comparator decision at 1 mV overdrive, shorter than the non-overlap gap | every corner | at most 10 ns | 1.457 | 1.753 | 2.275 | 1.284 | ns | schematic | met |
| reset_gap | Non-overlap gap before the reset closes | every corner | 10 to 50 ns | 16.97 | 20.51 | 29.67 | 15.7 | ns | schematic | met |
| plate_gap | Non-overlap gap before the plate rises | every corner | 10 to 50 ns | 16.37 | 19.24 | 28.48 | 15.3 | ns | schematic | met |
| select_in_reset | Select changes reaching the mux while the reset is open | every corner | at most 0 | 0 | 0 | 0 | 0 |  | schematic | met |
| plate_edge_rise | Plate rising edge, 10 to 90 %, into 9.5 pF | every corner | 50 to 70 ns | 59.35 | 64.94 | 66.45 | 53.78 | ns | schematic | met |
| plate_edge_fall | Plate falling edge, 10 to 90 %, into 9.5 pF | every corner | 50 to 70 ns | 58.98 | 64.37 | 65.88 | 53.83 | ns | schematic | met |
| path_resistance | Selected pad-to-sum path at 5/8 VDD | every corner | at most 5 kOhm | 1.012 | 2.955 | 1.979 | 0.576 | kOhm | schematic | met |
| read_transfer | Charge amplifier alone, 0.2 pF difference 400 ns after a 60 ns plate edge | every corner | ±2 % | -0.716 | -0.526 | -1.238 | -0.8827 | % | chargeamp extracted | met |
| headroom_margin | Least \|VDS\| over \|VDSAT\| of the signal path and boost loops, OUT at 5/8 VDD | every corner | at least 50 mV | 66.08 | 52.29 | 60.22 | 69.81 | mV | chargeamp extracted | met |
| headroom_margin_low_supply (vdd=1.08) | Least \|VDS\| over \|VDSAT\| at 5/8 VDD, fast_hot at 1.08 V | fast_hot; vdd = 1.08 | at least 50 mV | - | - | - | 58.69 | mV | chargeamp extracted | met |
| headroom_read_end | Least \|VDS\| over \|VDSAT\| of the signal path and boost loops at the end of a 3 pF read | every corner | at least 50 mV | -26.82 | 52.15 | -61.91 | -130.3 | mV | chargeamp extracted | missed |
| tail_low | Tail current with vp 0.15 V below 5/8 VDD, reset closed | every corner | 16 to 24 uA | 18.3 | 16.08 | 16.48 | 20.27 | uA | chargeamp extracted | met |
| tail_high | Tail current with vp 0.15 V above 5/8 VDD, reset closed | every corner | 16 to 24 uA | 20.53 | 18.82 | 18.55 | 22.11 | uA | chargeamp extracted | met |
| boost_phase_margin | Phase margin of both gain-boost loops, at 5/8 VDD and at the end of a 3 pF read, the worst of the four | every corner | at least 45 deg | 57.4 | 56.67 | 58.66 | 57.37 | deg | chargeamp extracted | met |
| read_transfer_mismatch | Charge amplifier alone, 0.2 pF difference 400 ns after a 60 ns plate edge, 20 mismatch samples | slow_cold; 20 mismatch samples, every sample | ±2 % | - | -0.9979 to 0.3427 | - | - | % | chargeamp extracted | met |
| dc_level_centred | Output DC level after calibration, from 5/8 VDD, with the quantiser centred on it | every corner | ±5 mV | 2.935 | 1.689 | 3.283 | 2.634 | mV | chargeamp extracted | met |
| dc_level_spread | Output DC level after calibration, every one of 20 mismatch samples | slow_cold; 20 mismatch samples, every sample | ±12 mV | - | -3.987 to 9.059 | - | - | mV | chargeamp extracted | met |
| range_end_transfer (range_end=0) | Transfer of one pad from two sensor values near each range end, worse end | slow_cold; range_end = 0 and 1 | ±5 % | - | -0.842 | - | - | % | chargeamp extracted | met |
| range_end_transfer (range_end=1) | Transfer of one pad from two sensor values near each range end, worse end | slow_cold; range_end = 0 and 1 | ±5 % | - | -1.008 | - | - | % | chargeamp extracted | met |
| out_min | Lowest OUT over the whole channel run, channel changes included | every corner | at least -0.1 V | 3.103e-05 | 2.821e-05 | 2.927e-05 | 3.392e-05 | V | chargeamp extracted | met |
| sum_leakage | Total leakage into the sum node in the read-hold state, against the droop budget | fast_hot | ±1440 pA | - | - | - | -167.5 | pA | chargeamp extracted | met |
<!-- rows end -->

headroom_read_end is missed at tt, slow_hot and fast_hot and stays open, as section 7 explains. The stretch row resolution is missed at slow_hot. Every other row is met at every corner.

The channel testbench prints the supply current at every corner, although the specification sets it at tt only. The figures of the same run are given in the following table. They leave out the logic, which runs in d_cosim.

<!-- supply begin -->
| Figure | tt | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|
| Supply current, logic in d_cosim left out | 69.17 | 60.11 | 62.24 | 78.63 | uA |
<!-- supply end -->

With the logic as the synthesised netlist of 112 kit cells at transistor level, on the channel's own supply, the channel testbench gives the supply currents in the following table (`make supply`, record in `doc/supply.md`, commit 34a30bc). The specification's 70 uA at tt is met with the logic by 0.14 uA. Such a run takes 935 to 1097 s of CPU, beyond the 300 s that a CI run may take, so the sign-off keeps the logic in d_cosim and this record stands beside it.

| Corner | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Supply current with the logic (uA) | 69.86 | 60.70 | 62.81 | 80.48 |
| Logic's own current (uA) | 0.580 | 0.481 | 0.496 | 1.733 |

All 20 fixed-seed mismatch samples at slow_cold calibrated to within 20 mV of 5/8 VDD, with DC errors from -3.99 to +9.06 mV (dc_level_spread, limit ±12 mV), and the comparator offset over its 20 samples had a sigma of 2.57 mV. The model's prediction of the same yield is given in section 4.2. The drawn amplifier's own configuration gave an overshoot of 1.80 % at slow_cold on its extracted netlist alone, with zero DRC errors and an LVS match. The lowest OUT of a channel run is the 0 V of power-up at every corner, so OUT never falls below VSS in a channel change. A second seed set (`signoff sim signoff/laksense.toml calibration --corner slow_cold --samples 20 --seed 2` at commit f3489ce, whose circuits are those of the CI run) calibrated every sample, with DC errors from -3.95 to +7.87 mV.

### 4.1 Waveforms

The following figures show the channel testbench's runs at tt and at slow_cold in the same CI run, plotted by `make figures` (`tools/plot_channel.py`). EN rises at 1.5 us, the trials run from 4 to 10 us, and DONE rises with the final code at 10 us. Reads follow on channel 1 (with and without 0.2 pF added to its sensor), then on channel 0 and channel 2, each after a channel change, and CLK stops low in the last read, which holds for 10 us.

![Channel at tt](figures/channel_tt.png)

![Channel at slow_cold](figures/channel_slow_cold.png)

The short dips of OUT at each CLK rise come from the ADC's discharged 2 pF capacitor, which connects 50 ns after the rise while the reset is closed.

The figures below are taken from the run at tt by `tools/plot_datasheet.py`. The first shows OUT minus the comparator's tap at each of the six strobes of the calibration. The search ends with OUT within one DAC step of the tap, and the DC error is the level that OUT settles to after the final release.

![Calibration at tt](figures/calibration_tt.png)

The next figures show the first read after calibration (channel 1, 2.2 pF) from 100 ns before to 700 ns after the plate's 10 % crossing, and the held read after CLK stops low, as the change of OUT from its value 400 ns after that crossing.

![Read at tt](figures/read_tt.png) ![Held read at tt](figures/hold_tt.png)

### 4.2 Model

A Python model of errors and noise (`model/channel.py`, described in the model note) takes its parameters from block simulations at the same corner, made by the model testbench in the same CI run: open-loop gain, transconductance, tail current, Cf, the sum node's capacitance, noise densities, leakage, the DAC step and noise, and the trip, offset and kickback of 12 comparators with their own mismatch draws. Its transfer is compared with a transistor read over the same path (pads with ESD, the mux, the extracted amplifier and the bias). The figures of the CI run are given in the following table, the model's yield over 10,000 draws beside the transistors' 20 mismatch samples at slow_cold.

<!-- model begin -->
| Figure | tt | slow_cold | slow_hot | fast_hot | Unit |
|---|---|---|---|---|---|
| Model transfer against the transistor transfer | 0.06746 | 0.06268 | 0.3486 | 0.08558 | % |
| Model transfer against -VDD/Cf, Cf measured | -0.07306 | -0.02882 | -0.366 | -0.1487 | % |
| Transistor transfer against -VDD/Cf, Cf measured | -0.1404 | -0.09144 | -0.7121 | -0.2341 | % |
| Resolution of one read, rms | 0.8737 | 0.9151 | 1.209 | 0.8325 | fF |
| Output noise, 1 kHz to 10 MHz | 124 | 107 | 141.2 | 143.7 | uV |
| Calibrations within ±20 mV, 10,000 draws | 100 | 100 | 100 | 100 | % |
| Calibrations within ±12 mV, 10,000 draws | 99.85 | 99.84 | 99.71 | 99.88 | % |
| DC error mean | 0.2932 | 0.3206 | 0.3525 | 0.3021 | mV |
| DC error sigma | 3.947 | 3.351 | 3.901 | 4.285 | mV |
| Comparator trip sigma, 12 draws | 3.654 | 3.09 | 3.691 | 3.961 | mV |
| Droop over 10 us from the sum node's leakage | 0.09552 | 0.0115 | -0.247 | 0.2302 | mV |
<!-- model end -->

The transfer in this table is taken against the Cf that the testbench measures on the extracted amplifier, and the channel's transfer row against 16 of the kit's unit capacitors, which are 0.42 to 0.51 % smaller. The model predicts 100 % of calibrations within ±20 mV at every corner and about 99.8 % within ±12 mV at slow_cold, so 20 of 20 samples in ±12 mV is expected about 97 % of the time. The transistors' samples (-3.99 to +9.06 mV) lean more positive than the model's mean. The comparator sigma rests on 12 draws and is known to about ±20 %.

The records that are too long for CI use the model and are made by `make model-records`: the transfer from 1.5 to 3 pF, the output noise spectrum, and the calibration yield against supply and temperature. Each record names its runs in `doc/model/`. The transfer record stays within ±1.54 fF of a straight line from 1.5 to 3 pF, and the gain it holds is that at the end of a 2.1 pF read, so its upper end is optimistic (see section 7).

![Model transfer from 1.5 to 3 pF](model/linearity.png)

![Model output noise](model/noise.png)

![Model calibration yield](model/yield.png)

### 4.3 Crossed corners

The shortest testbench of every block and the calibration and channel testbenches were also run at ten crossings of process, supply, temperature and passives that the specification's ranges allow. The crossings and their results are in the crossed-corner record (`doc/crossed.md`, written by `make crossed` at commit 2000e72). No run stopped on the simulator. Every row of the specification was met at every crossing, except the supply current, which the specification sets at tt only and which reached 74.5 uA at sf with 1.32 V and -40 C. The saturation margin at 5/8 VDD is at least 55.1 mV (sf at 1.08 V and 85 C), the tail stays between 16.3 and 23.1 uA at both range ends, the transfer is -3.20 % at worst (ff with wcs passives at 1.32 V and 85 C), and the amplifier's read transfer -1.85 % there. Two of the project's own aims are missed at crossings. The calibrated DC level is 5.008 mV at ff with wcs passives against the ±5 mV aim, and at ff and sf at 1.08 V and 85 C the NMOS boost loop has no gain left at the end of a 3 pF read, for the reason given in section 7. The fast crossing at 1.08 V and 85 C is kept in the sign-off as the row headroom_margin_low_supply (fast_hot at 1.08 V). The crossings were run before the logic's code register was added, which leaves the DAC inputs at every strobe as they were.

## 5 Blocks

Each block is one SPICE subcircuit in `blocks/`. The reasons for the sizes stand beside the devices, and the block notes in `doc/notes/` give the design and each block's own figures.

| Block | Circuit |
|---|---|
| esd_pad | NMOS and PMOS with source and drain on the pad, gate and body on the rail, so only junctions face the pad |
| mux4 | Per channel a T-switch of two transmission gates with its middle node held at vp while off, sum-side gates that turn on slowly, and a park pair to VSS whose middle node is pulled to VDD while the pad is selected |
| drive | Inverter chain whose last stage drives the plate through a kit rppd resistor, for an edge of 50 to 70 ns that follows R across corners |
| bias | Sum of a weak-inversion beta-multiplier current and a VGS/R current, weighted so that their process and temperature spreads cancel, with start-up |
| chargeamp | Folded-cascode OTA with an NMOS pair and gain-boosted cascodes, Cf of 16 cap_cmim units in a common-centroid array with dummies, CMOS reset switch; drawn, 170 um by 327 um |
| dac | String of 240 identical rppd units, two-level 64:1 transmission-gate tree, decoupled vp, and the comparator reference half a unit above the 5/8 VDD node |
| comparator | StrongARM latch with an NMOS pair of 8 um² each behind rppd and cap_cmim input isolation, inverters and a NOR latch on its outputs |
| phase | Non-overlap generator with MOS delays and a master-slave select register clocked by the reset |
| dbuf | Two-inverter buffer for the logic pins |

The charge amplifier as drawn is shown below (Cf in the 6 by 6 array at the top with its ring of dummy units).

![Charge amplifier layout](figures/chargeamp_layout.png)

## 6 Logic

The SAR search and read sequencer is one synthesisable SystemVerilog module (`rtl/laksense_sar.sv`). Its registers are listed in the following table.

| Register | Clock | Content |
|---|---|---|
| en_meta, en_sync | CLK rise, cleared by EN low | Enable synchroniser |
| step[2:0] | CLK fall | 0 waits for the first release, 1 to 6 are the trials, 7 is done |
| bits[5:0] | CLK fall | Decisions taken so far |
| strobe_en, done, sel_taken[1:0] | CLK fall | Strobe enable for the next CLK high, DONE, SEL taken at the fall |
| hold, plate, sel_req[1:0] | CLK rise | Reset-only cycle after a channel change, plate enable, select to the mux |
| judged[2:0] | CLK rise | The step whose decision the code carries from the strobe until the fall's registers have updated |

The logic is verified in Icarus Verilog by the `logic` testbench (`tb/logic_bench.py`): a self-checking testbench around a behavioural model of the channel (string DAC with its settling, the amplifier in reset with its offset and reset injection, a comparator with an offset and a latch delay), which reaches every balance code from 0 to 63, enables at four phases of EN, drops EN at three points of a search, changes SEL at eight points of the cycle and stops CLK at six places, and checks every output at every edge for glitches. A reset test starts from unknown inputs and fails on any unknown output after EN low. The kit's stock OpenROAD flow (`flow/run.py`) places and routes the logic at 1 MHz with a 5 % derate and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, one corner at a time, as the flow note describes with its constraints. The results of the CI run are given in the following table.

<!-- logic begin -->
| Figure | Value | Unit |
|---|---|---|
| Failed checks of the SAR testbench | 0 |  |
| Checks made | 22312 |  |
| Unknown outputs after reset | 0 |  |
<!-- logic end -->

<!-- flow begin -->
| Figure | Value | Unit |
|---|---|---|
| Worst setup slack, slow and fast | 8.644 | ns |
| Worst hold slack, slow and fast | 0.0938 | ns |
| Router violations | 0 |  |
<!-- flow end -->

The requests that carry CLK (strobe, rst_req and drv_req) each come from one gate that merges CLK with register outputs, and the flow's constraints check that each register input changes only while CLK holds the gate's output, so the requests are glitch-free. The synthesised netlist of the kit's cells (`make logic`, Yosys with the typical cell library) has 112 cells, 22 of them registers.

## 7 Limitations

Only the charge amplifier is drawn. The other blocks are simulated as schematics with estimated wire loads and junction areas. In the sign-off the SAR logic runs in Icarus Verilog through d_cosim and draws no supply current, so the supply current row leaves the logic out. The logic as kit cells is run as a separate record, which section 4 gives, and it leaves 0.14 uA of the 70 uA at tt. The noise figure is a .noise estimate with the reset open, because ngspice has no periodic noise analysis.

The output stage keeps 50 mV of saturation margin with OUT at 5/8 VDD at every corner, but not at the end of a read of a 3 pF sensor at tt, slow_hot and fast_hot, where OUT falls to 0.28 to 0.32 V while the NMOS cascode and mirror need about 0.32 to 0.37 V. The NMOS cascode then enters triode for the rest of that read and the gain falls, and with fast NMOS at 1.08 V and 85 C its boost loop has no gain left. Reads of sensors up to 2.2 pF keep the margin.

Magic in the installed kit counts each cap_cmim top plate to the substrate and adds an edge capacitance from the top plate to its own bottom plate. Both stay in the simulated netlist, so the extracted sum node carries about 40 fF and Cf about 19 fF more than drawn.

## 8 Open items

The items that the sign-off leaves open are listed in the following table, copied by `make datasheet` from `signoff/pending` with their reasons.

<!-- open begin -->
| Item | Reason |
|---|---|
| laksense:spec:headroom_read_end | out of reach: XM8 over XM10 needs about 2 (4.3 kT/q + 50 mV), 0.32 V at 27 C and 0.37 V at 85 C, while OUT ends a 3 pF read at 0.28 to 0.32 V; best figures -26.8 mV at tt, -61.9 mV at slow_hot and -130.3 mV at fast_hot (extracted) after three recorded attempts (design failures, second revision); a 2.2 pF read keeps the margin |
| crossed-boost-read-end | at ff and sf, 1.08 V, 85 C, the NMOS boost loop's gain stays below one at the end of a 3 pF read, because XM8 is in triode there (the margin at the read end is -167.7 and -118.7 mV), so the boost testbench finds no crossover and prints no phase margin |
| crossed-dc-centred-ff-wcs-hot | the calibrated DC level is 5.008 mV at ff with wcs passives, 1.32 V and 85 C against the project's ±5 mV aim (row dc_level_centred); the locked ±20 mV row is met; the last trial left OUT 4.67 mV above the tap, within one 5.5 mV DAC step at 1.32 V |
| chargeamp-cf-extraction | tool: Magic in the installed kit counts each cap_cmim top plate to the substrate (2.52 fF a unit, 40.4 fF too much on sum) and adds 1.20 fF a unit from the top plate's edge to its own bottom plate (19.2 fF, +0.24 % on Cf); both stay in the simulated netlist, and layout/cf_check.py compares Cf with the hand figure from the unit area |
| stretch-resolution-slow-hot | the model's rms noise of one read is 1.21 fF at slow_hot against the 1 fF stretch aim, where gm and gain are lowest (0.83 to 0.92 fF at the other corners) |
<!-- open end -->
