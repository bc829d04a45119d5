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

With EN low the bias and the DAC string carry no current, the reset switch is closed, the plate is low, the DAC holds code 100000 and the comparator clock is stopped. The supply current is leakage only. EN low returns the channel to this state from any state.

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

Each clock cycle after calibration is one read. The reset is closed while CLK is high and the plate is high while CLK is low, with a non-overlap gap at both edges. OUT is settled 400 ns after the plate edge and holds until CLK rises. Stopping CLK low holds a read. The comparator clock is stopped in reads.

The microcontroller must keep to the timing rules in the following table.

| Rule | Value |
|---|---|
| CLK | 1 MHz, 50 % duty cycle |
| Calibration time | DONE rises at the CLK fall after the ninth CLK rise that finds EN high, at most 9.5 us after EN |
| ADC acquisition start | In the reset phase, 50 ns or more after CLK rises |
| ADC sampling instant | In the last 100 ns before CLK rises |
| ADC sampling capacitor | 2 pF behind 1 kOhm, or less |
| SEL setup and hold to the CLK fall | 50 ns |
| OUT load besides the ADC | 0.2 pF |

A new SEL is registered at a CLK fall once DONE is high. It reaches the mux only after the next reset phase has closed the reset, and it is followed by one cycle with the reset closed and the plate low, so the first read of the new channel starts two cycles after the fall that registered it. The new channel's sum-side switches turn on over 150 to 240 ns, so its pad, parked at VSS, is charged at a rate that the amplifier can supply and OUT stays above VSS.

## 4 Characteristics

The figures in this section come from `signoff run signoff/laksense.toml` in the CI run of commit COMMIT on DATE (`.ci/run` on a clean clone). The charge amplifier is drawn, and every testbench that holds it simulates its extracted netlist, with capacitance only and its parallel transistor units merged. The other blocks are schematics with estimated wire loads and junction areas. The following table was written by `make datasheet` (`tools/datasheet.py`) from that run's report, `spec/values.csv` and run folders. It lists every row at every corner at which it is judged, and a dash marks a corner at which it is not judged. The source column names the netlist that made the figure, or the model, the logic's RTL simulation or its routed layout. The logic and flow rows stand in the tt column, although no process corner bears on the logic testbench and the flow times its own slow and fast corners. A mismatch row gives its statistic, or the range of its samples, at its corner. The rows from range_ends onwards are the project's own block limits, held besides the specification's.

<!-- rows begin -->
<!-- rows end -->

headroom_read_end is missed at tt, slow_hot and fast_hot and stays open, as section 7 explains. The stretch row resolution is missed at slow_hot. Every other row is met at every corner.

The channel testbench prints the supply current at every corner, although the specification sets it at tt only. The figures of the same run are given in the following table. They leave out the logic, which runs in d_cosim.

<!-- supply begin -->
<!-- supply end -->

SUPPLY_PARAGRAPH

All 20 fixed-seed mismatch samples at slow_cold calibrated to within 20 mV of 5/8 VDD, with DC errors from SPREAD_LO to SPREAD_HI mV (dc_level_spread, limit ±12 mV), and the comparator offset over its 20 samples had a sigma of CMP_SIGMA mV. The model's prediction of the same yield is given in section 4.2. The drawn amplifier's own configuration gave an overshoot of AMP_OVERSHOOT % at slow_cold on its extracted netlist alone, with zero DRC errors and an LVS match. The lowest OUT of a channel run is the 0 V of power-up at every corner, so OUT never falls below VSS in a channel change. A second seed set (`signoff sim signoff/laksense.toml calibration --corner slow_cold --samples 20 --seed 2` at commit f3489ce, whose circuits are those of the CI run) calibrated every sample, with DC errors from -3.95 to +7.87 mV.

### 4.1 Waveforms

The following figures show the channel testbench's runs at tt and at slow_cold in the same CI run, plotted by `make figures` (`tools/plot_channel.py`). EN rises at 1.5 us, the trials run from 4 to 10 us, and DONE rises with the final code at 10 us. Reads follow on channel 1 (with and without 0.2 pF added to its sensor), then on channel 0 and channel 2, each after a channel change, and CLK stops low in the last read, which holds for 10 us.

![Channel at tt](figures/channel_tt.png)

![Channel at slow_cold](figures/channel_slow_cold.png)

The short dips of OUT at each CLK rise come from the ADC's discharged 2 pF capacitor, which connects 50 ns after the rise while the reset is closed.

The figures below are taken from the same runs by `tools/plot_datasheet.py`. The first shows OUT minus the comparator's tap at each of the six strobes of the calibration. The search ends with OUT within one DAC step of the tap, and the DC error is the level that OUT settles to after the final release.

![Calibration at tt](figures/calibration_tt.png) ![Calibration at slow_cold](figures/calibration_slow_cold.png)

The next figures show the first read after calibration (channel 1, 2.2 pF) around the 400 ns point at which the transfer is taken, and the held read after CLK stops low, as the change of OUT from its value 400 ns after the plate edge.

![Read at tt](figures/read_tt.png) ![Held read at tt](figures/hold_tt.png)

### 4.2 Model

A Python model of errors and noise (`model/channel.py`, described in the model note) takes its parameters from block simulations at the same corner, made by the model testbench in the same CI run: open-loop gain, transconductance, tail current, Cf, the sum node's capacitance, noise densities, leakage, the DAC step and noise, and the trip, offset and kickback of 12 comparators with their own mismatch draws. Its transfer is compared with a transistor read over the same path (pads with ESD, the mux, the extracted amplifier and the bias). The figures of the CI run are given in the following table, the model's yield over 10,000 draws beside the transistors' 20 mismatch samples at slow_cold.

<!-- model begin -->
<!-- model end -->

The transfer in this table is taken against the Cf that the testbench measures on the extracted amplifier, and the channel's transfer row against 16 of the kit's unit capacitors, which are 0.42 to 0.51 % smaller. The model predicts 100 % of calibrations within ±20 mV at every corner and about 99.8 % within ±12 mV at slow_cold, so 20 of 20 samples in ±12 mV is expected about 97 % of the time. The transistors' samples (SPREAD_LO to SPREAD_HI mV) lean more positive than the model's mean. The comparator sigma rests on 12 draws and is known to about ±20 %.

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
<!-- logic end -->

<!-- flow begin -->
<!-- flow end -->

The requests that carry CLK (strobe, rst_req and drv_req) each come from one gate that merges CLK with register outputs, and the flow's constraints check that each register input changes only while CLK holds the gate's output, so the requests are glitch-free. The synthesised netlist of the kit's cells (`make logic`) has NCELLS cells.

## 7 Limitations

Only the charge amplifier is drawn. The other blocks are simulated as schematics with estimated wire loads and junction areas. In the sign-off the SAR logic runs in Icarus Verilog through d_cosim and draws no supply current, so the supply current row leaves the logic out. The logic as kit cells is run as a separate record, which section 4 gives. The noise figure is a .noise estimate with the reset open, because ngspice has no periodic noise analysis.

The output stage keeps 50 mV of saturation margin with OUT at 5/8 VDD at every corner, but not at the end of a read of a 3 pF sensor at tt, slow_hot and fast_hot, where OUT falls to 0.28 to 0.32 V while the NMOS cascode and mirror need about 0.32 to 0.37 V. The NMOS cascode then enters triode for the rest of that read and the gain falls, and with fast NMOS at 1.08 V and 85 C its boost loop has no gain left. Reads of sensors up to 2.2 pF keep the margin.

Magic in the installed kit counts each cap_cmim top plate to the substrate and adds an edge capacitance from the top plate to its own bottom plate. Both stay in the simulated netlist, so the extracted sum node carries about 40 fF and Cf about 19 fF more than drawn.

## 8 Open items

The items that the sign-off leaves open are listed in the following table, copied by `make datasheet` from `signoff/pending` with their reasons.

<!-- open begin -->
<!-- open end -->
