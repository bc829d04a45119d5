# Supply current with the logic as kit cells

## 1 Gate-level run

The channel testbench (benches/channel.sp) normally runs the SAR logic in Icarus through d_cosim, which draws no supply current. With the deck parameter logic_cells = 1 it includes benches/sar_cells.inc in its place, the synthesised netlist of the logic (make logic: Yosys to the kit's typical cell library, 112 cells and about 1060 MOS devices) on the channel's own supply. idd_ua then includes the logic, and a 0 V source (VLOGIC) in the logic's ground return gives the logic's own current as idd_logic_ua, averaged over the same window as idd_ua (two clock periods from the CLK fall that starts the first read on channel 0). `make supply` runs the testbench this way at the four corners of the specification (`SUPPLY_JOBS` runs at a time, three by default), and writes the record doc/supply.md with tools/supply_record.py. CI keeps the d_cosim path.

The two paths of the testbench differ as listed in the following table.

| Item | d_cosim path (CI) | Gate-level path (make supply) |
|---|---|---|
| Logic | RTL in Icarus, bridges with 100 ps edges | 112 kit cells, typical cell library |
| Logic supply | none | VDD, ground return through VLOGIC |
| Deck options | method=gear reltol=1e-3 klu rshunt=1e12 | the same, and chgtol=1e-17 from the control section |
| Supply figures | idd_ua | idd_ua and idd_logic_ua |

## 2 Stops and their fix

With logic_cells = 1 and the deck's own options the run stopped with 'timestep too small' and trouble with node drvpad, at a CLK edge or during the supply ramp (0.195 us with cshunt=1e-16, in `signoff sim signoff/laksense.toml channel --corner tt --samples 0 --at logic_cells=1` on commit 921255d). With the ngspice debug output on (`set ngdebug`), every retry of the failing step reported drvpad as NaN. drvpad is the first free node in the node order, after the supply and the temperature sense, so the whole solution was NaN and the plate node was not the cause. The logic alone (the same cells driven through 200 Ohm, the same options) stopped in the supply ramp with NaN at its own first free node (clk).

The logic alone advanced in 10 ns steps, the largest the deck allows, through the supply ramp, and an internal node of a flop fell from 0.21 V to 0.02 V within the last accepted step. ngspice bounds the local truncation error of a charge only above chgtol, 10 fC by default, while a node of a kit cell holds about 1 to 3 fC, so the logic's edges never shorten the step. Newton must then find the end of a flop's switching within one step. When an iteration diverged to NaN, every retry at a shorter step gave NaN again, down to 1.25e-20 s. A step limit of 1 to 5 ns let the logic alone through the ramp, but a 5 ns step still spanned a whole flop transition, so the limit only moves the hazard.

The gate-level path sets chgtol=1e-17, so the charge error of the logic's nodes limits the step as it does on the analog nodes. With 1e-16 the logic alone ran through 15 us (189 s of CPU) and the channel ran through at tt and fast_hot, but at slow_cold and slow_hot it stopped with 'timestep too small' at 17.0 us, at the CLK fall that registers SEL moved 60 ns before it. With 1e-17 the channel runs through at all four corners. The setting is made with the option command in the control section, under `if gate_level eq 1`, because ngspice applies an .options line in both branches of an .if. The cshunt=1e-16 that commit 921255d placed under the gate-level branch therefore also acted on the d_cosim path (802 capacitors added in its run at tt), and it is removed, so the d_cosim path again runs with the options it had before the gate-level branch was added.

The logic's ammeter was first placed between VDD and the logic's supply pin. There it made the solver stall: the logic alone needed 247 s of CPU to reach 0.9 us, where it stopped with NaN, against 52 s for 4 us without the ammeter, and the channel runs at tt, slow_cold and slow_hot were stopped by signoff's 30-minute time-out. The stall is tied to KLU, since the same deck with Sparse 1.3 reached 1.2 us in 18 s. In the logic's ground return the ammeter costs nothing (17.3 s against 16.5 s for 1.2 us with KLU). Over whole clock periods the ground pin carries the same average current as the supply pin, because the logic's nodes and the loads it drives end each period with the charge they started with.

The d_cosim path was rerun at tt with the final deck (`signoff sim signoff/laksense.toml channel --corner tt --samples 0`) and compared with the run at commit 921255d, which carried cshunt. Its figures hold, as the following table shows.

| Figure | Commit 921255d (cshunt) | Final deck |
|---|---|---|
| code | 31 | 31 |
| dc_error_mv | 2.845 | 2.935 |
| transfer_error_pct | -0.877 | -0.879 |
| gain_difference_pct | -0.0009 | -0.0006 |
| drv_settle_pct | 99.993 | 99.993 |
| sum_peak_v | 1.0769 | 1.0771 |
| droop_mv | 0.334 | 0.335 |
| idd_ua | 69.170 | 69.168 |
| function_ok | 1 | 1 |

## 3 Clock load

In the bench CLK reaches the logic from the pin buffer dbuf, whose output stage is sized for about 50 fF in under 100 ps. The synthesised logic puts 23 gate inputs on clk_i (9 flop clock pins, 13 inverters that clock the falling-edge flops and one NOR), about 70 fF by estimate, with no wire. The edges at tt, from a short copy of the tt run of section 4 that stops at 3.2 us, are given in the following table.

| Edge at clk_i, tt | Value |
|---|---|
| Rise, 10 to 90 % | 364 ps |
| Fall, 90 to 10 % | 339 ps |
| Delay from the CLK pin, rising | 413 ps |
| Delay from the CLK pin, falling | 345 ps |

The buffer misses its own 100 ps aim by a factor of 3.6 with this load. The logic's timing is not at risk, because the flow's tightest bound (10 ns on strobe, rst_req and drv_req) keeps 8 ns of slack, but the flow's constraints assume a 0.1 ns edge on CLK. In silicon the flow's clock tree drives the flops and the pin buffer drives only its root, so the bench's load on dbuf is larger than the layout's will be. The buffer also supplies the charge of this load, about 0.08 uA at 1 MHz, which is counted in the channel and not in the logic's share.

## 4 Results

The figures below come from `make supply SUPPLY_JOBS=4` (tools/supply_record.py) on 2026-12-20, commit 34a30bc, one run at each corner, all four at once on an otherwise idle machine (folder build/supply). The record itself is doc/supply.md. The results are given in the following table.

| Corner | idd with logic | Logic | Logic share | idd without logic | CPU |
|---|---|---|---|---|---|
| tt | 69.86 uA | 0.580 uA | 0.83 % | 69.28 uA | 1016 s |
| slow_cold | 60.70 uA | 0.481 uA | 0.79 % | 60.22 uA | 1097 s |
| slow_hot | 62.81 uA | 0.496 uA | 0.79 % | 62.31 uA | 1022 s |
| fast_hot | 80.48 uA | 1.733 uA | 2.15 % | 78.74 uA | 935 s |

At tt the supply current with the logic is 69.86 uA against the specification's limit of 70 uA, a margin of 0.14 uA. The d_cosim path gives 69.17 uA at tt, so the gate-level logic adds 0.69 uA, its own 0.58 uA and about 0.1 uA drawn by the clock pin buffer and the blocks' input gates that it drives. Every run gave function_ok 1. At fast_hot the row does not bind, and the logic's share grows to 1.73 uA with leakage at 85 C. A gate-level run takes 935 to 1097 s of CPU, three and a half to four times a run with the logic in d_cosim and beyond the 300 s that a CI run may take, so the sign-off keeps d_cosim and this record stands beside it.

## 5 Supply current by block

With 69.86 uA at tt the margin to the limit is 0.14 uA, so the supply current was split by block at tt. A copy of the d_cosim run deck at tt, run by hand, has a 0 V source in the ground return of every block of the channel core and averages each over the window of idd. Ammeters between VDD and the blocks' supply pins stalled KLU as they did on the logic, so the ground returns were used. A ground return carries the same average as the supply pin except for charge that a block delivers to a load grounded elsewhere, here the ADC capacitor, which is emptied to ground on the board each cycle. That run gave idd 69.16 uA and function_ok 1. The currents are listed in the following table, with the logic from the gate-level run of section 4.

| Part | Current at tt | Share of 69.86 uA |
|---|---|---|
| Charge amplifier (chargeamp, extracted) | 50.25 uA | 71.9 % |
| Plate driver (drive) | 10.76 uA | 15.4 % |
| DAC string (dac) | 4.00 uA | 5.7 % |
| Bias (bias) | 1.65 uA | 2.4 % |
| Phase generator (phase) | 0.81 uA | 1.2 % |
| Mux (mux4) | 0.76 uA | 1.1 % |
| Pin buffers, comparator and pads | 0.03 uA | 0.0 % |
| Returned through the board (ADC capacitor reset) | 0.90 uA | 1.3 % |
| Logic, with the clock buffer's share | 0.69 uA | 1.0 % |

The places where a few uA could be saved are listed in the following table with their cost. None of them was simulated, and no block was changed.

| Part | Possible saving | Cost |
|---|---|---|
| Amplifier folding branches, 10 % less | about 3 uA | Less slew current for the read charge VDD·Cs·(1 + CL/Cf), so longer settling against the 400 ns read, and more thermal noise from the lower gm. The tail itself must stay at 16 uA or more at every corner. |
| DAC string at 600 kOhm in place of 300 kOhm | 2 uA | Twice the time constant at tap and vp against their 250 ns aim, √2 more thermal noise on vp, which is the amplifier's reference, and a larger rppd area |
| Bias reference at half its current | about 0.8 uA | Slower start-up from EN and more noise on the tail's bias |
| Logic clock gated in the read state | part of 0.58 uA | A clock-gating cell and its checks in the flow. The split of the logic's current between clock and data was not measured. |
| Plate driver | none | 10.76 uA is the charge of the plate load (about 9 pF at 1.2 V and 1 MHz), fixed by the sensors and the swing. A smaller swing costs read step. |

## 6 Cost

A gate-level channel run took 935 to 1097 s of CPU in the record of section 4, against 231 s for the d_cosim path at tt in a development run of the same session, so the logic makes a run about four times as long. That is well past the 300 s that a CI run may take, so CI keeps the d_cosim path and the supply current with the logic is kept as the record of `make supply`. The make target took 19 minutes with its four runs at once on an otherwise idle machine. signoff stops a run after 30 minutes, which a gate-level run on a busy machine can reach.
