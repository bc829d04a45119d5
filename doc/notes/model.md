# Model of errors and noise

## 1 Design

The model (`model/channel.py`) predicts the read transfer, the output noise and resolution of one read, the calibrated DC level and its yield, and the droop of a held read. Its equations are those of the capacitive-feedback charge amplifier in *Charge-Based Analog Circuits for Reconfigurable Smart Sensory Systems* (Sheng-Yu Peng, doctoral dissertation, Georgia Institute of Technology, 2008), section 3.2, with a reset switch and the SAR search in place of the floating-gate adaptation. Every parameter is a block figure that the command testbench `model` (`model/bench.py`) simulates at the corner it runs at. No parameter is typed in from another run, and none is fitted to the transistor read that the model is compared with.

The testbench runs four ngspice decks in its run folder, each with the corner's header and the netlist of its cells (the extracted charge amplifier, and bias, mux4, esd_pad, dac and comparator as schematics). The decks are listed in the following table.

| Deck | Circuit | Analyses |
|---|---|---|
| benches/model_blocks.sp | Three copies of bias, mux4, four esd_pad and the amplifier with sum and OUT held by sources, and one in closed loop with an ideal vp | Operating point, AC at 1 kHz, .noise from 1 kHz to 10 MHz |
| benches/model_dac.sp | Two DACs, at code 100000 and 100001 | Operating point, .noise at vp |
| benches/model_read.sp | Two reads of 2.0 and 2.2 pF through pad, bond pad, ESD, mux4 and the amplifier with its bias, plate edge of 60 ns, ADC load | Transient to 400 ns after the plate's 50 % crossing |
| comparators (written by the script) | 12 comparators, each with its own mismatch draw, with the channel's OUT network and then with stiff sources | Transient bisection of each trip point |

The comparator deck takes the corner's MOS section with mismatch (`mos_XX_mismatch`, mm_ok = 1) and the fixed seed of the header, so its draws repeat. Every value that a deck echoes must be present and numeric, and any ngspice error, a missing closing line or a trip point at the end of its search stops the testbench with a non-zero exit.

## 2 Equations

The equations and their sources are given in the following table. C_T = C_s + C_w + C_f is the total capacitance at the sum node, C_w is everything at sum but C_f and the sensor, and C_o = C_L + C_f.

| Quantity | Equation | Source |
|---|---|---|
| Finite-gain term | ρ = C_T / (C_f A_0) | Peng 2008, section 3.2.1 |
| Settled read step | ΔV_out = -V_DD C_s / (C_f (1 + ρ)) | Peng 2008, section 3.2.1, eq. 3.5 |
| Time constant | τ = C_eff / (G_m (1 + ρ)), C_eff = (C_o C_T - C_f²) / C_f | Peng 2008, section 3.2.1, eq. 3.7 |
| Amplifier current | I = I_tail tanh(G_m V_d / I_tail) + G_m/A_0 ΔV_out | Peng 2008, section 3.2.3, eq. 3.12 in its above-threshold form |
| Read at 400 ns | Nodal equations of sum and OUT with the plate RC, integrated to 400 ns after its 50 % crossing, so OUT slews at I_tail and then settles | Circuit analysis |
| Output noise density | (C_T / C_f)² (S_amp(f) + S_dac(f)) / (1 + (2πfτ)²) | Peng 2008, section 3.2.2 |
| Amplifier density | S_amp = S_white + K_f / f, through the simulated densities at 1 kHz and 1 MHz | Block .noise |
| DAC density | S_dac = S_0 / (1 + (f / f_dac)²), with f_dac set by the simulated band integral | Block .noise |
| Reset sample | kT / C_f + S_white G_m / (4 C_reset) ((C_s + C_w) / C_f)², C_reset = C_L + C_s + C_w | Circuit analysis |
| Resolution | ΔC_min = V_n C_f / V_DD, with the model's transfer in place of V_DD / C_f | Peng 2008, section 3.4, eq. 3.26 |
| DC level | Six trials, each keeping its bit while OUT (vp plus the release shift plus release noise) stays below the tap plus the comparator trip | Search of the SAR logic |
| Droop | ΔV = -I_leak 10 us / C_f | Charge on C_f |

The noise integrals run over the specification's band of 1 kHz to 10 MHz. The reset sample is added once for the read. The calibration yield is the share of 10,000 draws (numpy seed 1) whose final level lies within the window and whose code is neither 0 nor 63.

## 3 Parameters

The parameters and where each comes from are given in the following table. The printed figure is the name that the testbench prints.

| Parameter | Printed as | Source |
|---|---|---|
| Supply | vdd_v | Corner |
| Temperature | temp_c | `.temp` of the corner's header |
| C_f | cf_pf | Current into held sum per volt on OUT, AC at 1 kHz (extracted Cf with the reset switch and wiring) |
| C_w | csum_pf | Current from the sum source per volt, AC at 1 kHz, less C_f (amplifier input, mux, pad, ESD, wire) |
| C_L | cload_pf | Bench OUT load of the read deck (wire, comparator, ADC) plus the amplifier's own OUT capacitance from AC |
| G_m | gm_us | Short-circuit OUT current per volt on sum, AC at 1 kHz |
| A_0 | a0_db, a0_end_db | G_m over the OUT conductance with OUT at 5/8 VDD, and at the end of a 2.1 pF read (used) |
| I_tail | itail_ua | Current of XMN0 in the device listing, found in the extracted netlist by benches/margins.py |
| S_white, K_f | white_nv, flicker_nv_1k | Closed-loop .noise referred to the ideal vp source, at 1 kHz and 1 MHz |
| S_0, f_dac | dac_density_nv, dac_corner_khz | DAC .noise at vp at code 100000 |
| DAC step, tap, vp | dac_step_mv, tap_offset_mv, vp_offset_mv | DAC operating points at codes 100000 and 100001 |
| Release shift | release_offset_mv | OUT before the plate edge less 5/8 VDD in the transistor read (amplifier offset and reset injection) |
| Comparator trip | cmp_trip_mean_mv, cmp_trip_sigma_mv | Bisected trip points of the 12 comparators with the channel's OUT network |
| Comparator offset and kickback | cmp_offset_sigma_mv, cmp_kickback_mv | Trip points with stiff sources, and the mean shift between the two networks |
| Leakage | leak_pa | DC current of the held sum source with OUT at the end of a 2.1 pF read, positive into sum |
| Plate RC, sensors | (read deck) | RLa, CLa, CSa and CSb, read from benches/model_read.sp |

The transistor transfer is (ΔV_out(2.2 pF) - ΔV_out(2.0 pF)) / 0.2 pF from the read deck, and agreement_pct is the model's transfer over it, less one, in percent. transfer_sim_pct gives the same transistor transfer against -VDD over the AC Cf, and transfer_sim_kit_pct against the kit's Cf of 16 units, which the channel testbench uses.

## 4 Results

The figures in the following table come from `signoff sim signoff/laksense.toml model --corner CORNER --samples 0` on commit 95b1c19 with the model's uncommitted changes, 2026-12-20. Each run took one ngspice thread at a time, and cpu_s is the CPU time of the script and its simulations. The model testbench in the CI run of commit d857092 printed the same figures at every corner, apart from cpu_s.

| Figure | Unit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| agreement_pct | % | 0.067 | 0.063 | 0.349 | 0.086 |
| Transistor transfer against AC Cf | % | -0.140 | -0.091 | -0.712 | -0.234 |
| Model transfer against AC Cf | % | -0.073 | -0.029 | -0.366 | -0.149 |
| Transistor transfer against the kit's Cf | % | -0.601 | -0.511 | -1.129 | -0.745 |
| resolution_ff | fF | 0.874 | 0.915 | 1.209 | 0.832 |
| Output noise in the band (noise_uv) | uV | 124.0 | 107.0 | 141.2 | 143.7 |
| One read with its reset sample | uV | 129.8 | 111.5 | 146.7 | 150.9 |
| yield_pct (within ±20 mV) | % | 100 | 100 | 100 | 100 |
| yield_12mv_pct (within ±12 mV) | % | 99.85 | 99.84 | 99.71 | 99.88 |
| DC error, mean and sigma | mV | 0.29, 3.95 | 0.32, 3.35 | 0.35, 3.90 | 0.30, 4.29 |
| droop_mv | mV | 0.096 | 0.012 | -0.247 | 0.230 |
| a0_end_db | dB | 82.3 | 85.3 | 78.6 | 79.8 |
| gm_us | uS | 197.0 | 219.4 | 153.5 | 183.3 |
| itail_ua | uA | 19.45 | 17.47 | 17.55 | 21.24 |
| cf_pf | pF | 8.069 | 8.865 | 8.869 | 7.272 |
| csum_pf | pF | 0.525 | 0.524 | 0.526 | 0.527 |
| tau_ns | ns | 30.1 | 26.6 | 38.3 | 32.9 |
| leak_pa | pA | -77.1 | -10.2 | 219.0 | -167.4 |
| cmp_trip_sigma_mv | mV | 3.65 | 3.09 | 3.69 | 3.96 |
| cpu_s | s | 70.3 | 74.2 | 71.6 | 79.4 |

The agreement is met at every corner. The stretch resolution of 1 fF is missed at slow_hot, where the amplifier's gm and gain are lowest. The extracted Cf, with the reset switch's overlap and the extraction's edge capacitance, is 0.42 to 0.51 % above 16 units of the kit's capacitor, which accounts for most of the gap between the transistor transfer and -VDD over the kit's Cf. The rest is finite gain and settling at 400 ns. The largest disagreement is at slow_hot, where the model's error is about half the transistors' (-0.37 % against -0.71 %). Two effects that the model leaves out can account for it: the pair's gate charge, which the plate edge pushes into vp and the DAC's 40 kOhm restores only slowly, and the junction capacitances at sum, which change with its lift of about 0.3 V during the edge.

The model's figures compare with the transistor rows of the CI run of commit 124d15d as follows. The band noise is within 2 uV of the noise testbench's .noise estimate at every corner (125.4, 108.9, 142.1 and 143.2 uV). The leakage at fast_hot is that of the leakage testbench (-167.5 pA), but the model's droop of 0.23 mV is below the channel's 0.40 mV, because the channel's held read also drifts with vp and the ADC load. At slow_cold the model predicts 99.84 % of samples within ±12 mV, so 20 of 20 transistor samples in that window (dc_level_spread) are expected in 97 % of seed sets. The transistor samples ran from -3.99 to +9.06 mV, which is wider on the positive side than the model's mean of 0.3 mV and sigma of 3.4 mV.

## 5 Planted fault

The fault bias_mirror_short (`tests/faults/bias_mirror_short.patch`) types the threshold-referenced output mirror of the bias with m=5 in place of m=7. The figures of a patched copy of the worktree at tt are given in the following table (`signoff sim signoff/laksense.toml headroom --corner tt --samples 0` and the same for `model`, 2026-12-20).

| Figure | Without the patch | With the patch |
|---|---|---|
| headroom.itail_low_ua (row tail_low, 16 to 24 uA) | 18.30 | 14.97, missed |
| model.itail_ua | 19.45 | 15.96 |
| model.gm_us | 197.0 | 169.6 |
| model.tau_ns | 30.1 | 34.9 |
| Model transfer against AC Cf | -0.073 % | -0.471 % |

## 6 Limitations

The tap's ratio error from rppd mismatch, the settling of vp at each strobe and the comparator's own noise are not in the DC model. The amplifier's mismatch offset is inside the calibration loop and moves only the final code, so it is left out, and the release shift is the nominal one. The comparator's sigma comes from 12 draws and is known to about ±20 %. The open-loop gain is taken at the end of a 2.1 pF read and held over the whole read, so the model does not show the output cascode leaving saturation near the end of a 3 pF read. The noise figures are .noise estimates, because ngspice has no periodic noise analysis. The reset sample treats the amplifier's noise as white, and flicker noise that the reset and the read share is not subtracted.

## 7 Records

Records too long for CI use the model and are written under `doc/model/` by `make model-records`, which runs the model testbench at tt, at 1.08 and 1.32 V and at -40 and 85 C (typical process), and then writes the linearity from 1.5 to 3 pF, the noise spectrum and the calibration yield against supply and temperature with `model/records.py`. Each record names its runs and commit.

In the records of 2026-12-20 (runs in `build/model`, commit d857092) every supply and temperature setting kept all draws within ±20 mV, and 99.54 % (1.32 V) to 99.95 % (-40 C) within ±12 mV. The model's transfer of each 0.1 pF step from 1.5 to 3 pF stays within -1.1 % of -VDD/C_f at tt, and the band noise at tt is 124.0 uVrms. `make model-runs` also rebuilds the layout and its extraction first, as the channel targets do.
