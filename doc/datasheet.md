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

After the sixth decision the final code is applied with one more release, and DONE rises at that release, at most 9.5 us after EN. The plate stays low for one more cycle so that the DC level can be seen on OUT.

### 3.3 Reads

Each clock cycle after calibration is one read. The reset is closed while CLK is high and the plate is high while CLK is low, with a non-overlap gap at both edges. OUT is settled 400 ns after the plate edge and holds until CLK rises. Stopping CLK low holds a read. The comparator clock is stopped in reads.

The microcontroller must keep to the timing rules in the following table.

| Rule | Value |
|---|---|
| ADC acquisition start | In the reset phase, 50 ns or more after CLK rises |
| ADC sampling instant | In the last 100 ns before CLK rises |
| ADC sampling capacitor | 2 pF behind 1 kOhm, or less |
| SEL setup and hold to the CLK fall | 50 ns |
| OUT load besides the ADC | 0.2 pF |

A new SEL is registered at a CLK fall once DONE is high. It reaches the mux only after the next reset phase has closed the reset, and it is followed by one cycle with the reset closed and the plate low, so the first read of the new channel starts two cycles after the fall that registered it.

## 4 Characteristics

The figures in this section come from `signoff run signoff/laksense.toml` in the CI run of commit 40f31bb on 2026-12-20, on the schematic with estimated wire loads and junction areas. The table was written by `tools/characteristics.py` from that run's `spec/values.csv`. It lists every row at every corner at which it is judged, and a dash marks a corner at which the row is not judged. The rows from range_ends onwards are the plan's block limits, which the project holds besides the specification's.

| Row | Unit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| dc_level | mV | 3.205 | 6.889 | 7.907 | 3.202 |
| cal_time | us | 9.5 | 9.501 | 9.501 | 9.5 |
| transfer | % | 0.3043 | 0.1537 | -0.3796 | -0.1787 |
| noise | uV | 108.5 | 95.48 | 126.7 | 126.6 |
| droop | mV | - | - | - | 0.5948 |
| supply_current | uA | 64.49 | - | - | - |
| function_tt |  | 1 | - | - | - |
| function |  | 1 | 1 | 1 | 1 |
| stability | % | 0.003 | 0.258 | 0.008 | 0.015 |
| startup | us | 0.6651 | 0.6963 | 0.7769 | 0.5938 |
| crosstalk | mV | 0.0048 | 0.0097 | 0.0125 | 0.0006 |
| range_ends |  | - | 1 | - | - |
| vp_settling | ns | 143.5 | 170.5 | 171.4 | 120.6 |
| tap_settling | ns | 175.8 | 206.4 | 209.8 | 148.1 |
| tree_resistance | kOhm | 3.974 | 18.76 | 8.905 | 2.314 |
| decision_time | ns | 1.257 | 1.681 | 2.017 | 1.088 |
| reset_gap | ns | 16.97 | 20.51 | 29.67 | 15.7 |
| plate_gap | ns | 16.37 | 19.24 | 28.48 | 15.3 |
| select_in_reset |  | 0 | 0 | 0 | 0 |
| plate_edge_rise | ns | 59.35 | 64.94 | 66.45 | 53.78 |
| plate_edge_fall | ns | 58.98 | 64.37 | 65.88 | 53.83 |
| path_resistance | kOhm | 1.011 | 2.954 | 1.976 | 0.5679 |
| read_transfer | % | 0.01448 | 0.1725 | -0.4086 | -0.2444 |

In the same run, all 20 fixed-seed mismatch samples at slow_cold calibrated to within 20 mV of 5/8 VDD (dc_level_mismatch, mean 1.0), and the comparator offset over 20 samples at slow_cold had a sigma of 2.46 mV. The longest single testbench run took 214 s (calibration at slow_cold), and the 89 runs took 104 core-minutes.

The limits of the rows are given in the following table.

| Row | Limit | Row | Limit |
|---|---|---|---|
| dc_level | ±20 mV | range_ends | 1 |
| cal_time | at most 10 us | vp_settling, tap_settling | at most 250 ns |
| transfer | ±5 % | tree_resistance | at most 40 kOhm |
| noise | at most 300 uV | decision_time | at most 10 ns |
| droop | ±2 mV | reset_gap, plate_gap | 10 to 50 ns |
| supply_current | at most 70 uA | select_in_reset | 0 |
| function_tt, function | 1 | plate_edge_rise, plate_edge_fall | 50 to 70 ns |
| stability | at most 5 % | path_resistance | at most 5 kOhm |
| startup | at most 2 us | read_transfer | ±2 % |
| crosstalk (stretch) | ±0.5 mV | comparator_offset (sigma) | at most 3.5 mV |

### 4.1 Waveforms

The following figures show one run of the channel testbench at tt and at slow_cold, made by `make figures` (the `signoff sim` channel runs at those corners on the schematic, plotted by `tools/plot_channel.py`). EN rises at 1.5 us. The trials run from 4 to 10 us, and DONE rises with the final code at 10 us. The reads of the 2.2 pF sensor at 12 us and of the 2.0 pF sensors at 15 and 18 us each follow a channel change, and CLK stops low in the last read, which holds for 10 us.

![Channel at tt](figures/channel_tt.png)

![Channel at slow_cold](figures/channel_slow_cold.png)

The short dips of OUT at each CLK rise come from the ADC's discharged 2 pF capacitor, which connects 50 ns after the rise while the reset is closed. After a channel change the newly selected pad joins the sum node while the plate is still falling, so OUT dips to about -0.1 V in that reset phase and recovers within the reset-only cycle that follows.

## 5 Blocks

Each block is one SPICE subcircuit in `blocks/`. The reasons for the sizes stand beside the devices, and the block notes in `doc/notes/` give the design and each block's own figures.

| Block | Circuit |
|---|---|
| esd_pad | NMOS and PMOS with source and drain on the pad, gate and body on the rail, so only junctions face the pad |
| mux4 | Per channel a T-switch of two transmission gates with its middle node held at vp while off, and a park pair to VSS whose middle node is pulled to VDD while the pad is selected |
| drive | Inverter chain whose last stage drives the plate through a kit rppd resistor, for an edge of 50 to 70 ns that follows R across corners |
| bias | Sum of a weak-inversion beta-multiplier current and a VGS/R current, weighted so that their process and temperature spreads cancel, with start-up |
| chargeamp | Folded-cascode OTA with an NMOS pair and gain-boosted cascodes, Cf of 16 cap_cmim units, CMOS reset switch |
| dac | String of 240 identical rppd units, two-level 64:1 transmission-gate tree, decoupled vp and tap |
| comparator | StrongARM latch with an NMOS pair of 8 um² each, inverters and a NOR latch on its outputs |
| phase | Non-overlap generator with MOS delays and a master-slave select register clocked by the reset |
| dbuf | Two-inverter buffer for the logic pins |

## 6 Limitations

The SAR logic runs in Icarus Verilog through d_cosim and draws no supply current in simulation, so the supply current leaves the logic out. The layout is not drawn yet, so every figure comes from the schematic with estimated wire loads and junction areas. The noise figure is a .noise estimate with the reset open, because ngspice has no periodic noise analysis. The open items of the sign-off are listed in `signoff/pending`.
