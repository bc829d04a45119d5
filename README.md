# laksense

laksense is a self-calibrating capacitive-sensor input channel for a microcontroller, designed at transistor level on the IHP SG13G2 open PDK. It is designed to read one of four 2 pF MEMS pressure or touch sensors to about 1 fF at 1.08 to 1.32 V and -40 to 85 C. Each read steps the sensors' common plate from VSS to VDD, so the charge VDD·Cs flows through the selected pad into the 8 pF feedback capacitor of a charge amplifier, and the output falls by VDD·Cs/Cf from its calibrated level of 5/8 VDD. At enable a 6-bit successive-approximation search sets the amplifier's non-inverting input from a resistor-string DAC until the output sits at 5/8 VDD, with the amplifier offset and the reset injection inside the loop. There is no floating gate and no test-time trim.

## 1 Block diagram

```
 SNS0..SNS3 ──[esd_pad]──┐
                         ├─[mux4]── sum ──┬─────────────[chargeamp]────────── OUT ──> MCU ADC
 DRV ──[esd_pad]──[drive]◄── drv          │  inn   Cf 8 pF, reset switch  out  │
                         ▲                │  inp ◄── vp ──[dac]── tap (5/8 VDD)│
                         │                └─────────────────────┬──────────────┘
          [phase] ◄── rst_req, drv_req, sel ◄──[sar]◄── cmp ◄──[comparator]◄── OUT, tap
           CLK, EN, SEL[1:0] ──► [sar] ──► code[5:0], strobe, DONE;  [bias] ──► chargeamp
```

Every analog block is a hand-written SPICE subcircuit in `blocks/`, sized from the gm/ID tables in `doc/gmid/`. The SAR search and read sequencer is synthesisable SystemVerilog in `rtl/`. It runs inside the ngspice testbenches through d_cosim with Icarus Verilog, and as its synthesised netlist of the kit's cells in the supply record.

## 2 Results

The figures below come from `.ci/run` on a clean clone of commit 9278318 with the shared documents beside it, on 2026-12-20. `signoff/chargeamp.toml` ended SIGNOFF PASS and `signoff/laksense.toml` SIGNOFF OPEN, with only the row headroom_read_end open, which is out of reach (see below). CI took 1303 s on 8 cores, with 154.8 core-minutes of runs in all and a longest single run of 255.9 s (the channel testbench at slow_cold), within the 300 s that a run may take. The charge amplifier is drawn, and every figure whose testbench holds it comes from its extracted netlist (capacitance only, with its parallel transistor units merged). The other blocks are schematics with estimated wire loads and junction areas. The rows of the specification are listed in the following table, written by `make datasheet` from that run, each with its worst value over the corners.

<!-- results begin -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Output DC level after calibration, from 5/8 VDD | ±20 mV | 3.283 mV | slow_hot | chargeamp extracted | met |
| Share of 20 mismatch samples with the DC level within 20 mV of 5/8 VDD | at least 0.95 | 1 | slow_cold, mean of 20 samples | chargeamp extracted | met |
| Calibration done after enable, worst clock phase | at most 10 us | 9.501 us | slow_cold | chargeamp extracted | met |
| dVout/dCs against -VDD/Cf at the same corner, 400 ns after the drive step, mux and ESD included | ±5 % | -2.164 % | slow_hot | chargeamp extracted | met |
| Output noise, 1 kHz to 10 MHz, reset open (.noise estimate) | at most 300 uV | 143.2 uV | fast_hot | chargeamp extracted | met |
| Output change over 10 us after the drive step | ±2 mV | 0.4042 mV | fast_hot | chargeamp extracted | met |
| Supply current, drive toggling at 1 MHz into four 2 pF sensors | at most 70 uA | 69.17 uA | tt | chargeamp extracted | met |
| Pads to calibrated output: calibrates, then reads two sensors, at typical | at least 1 | 1 | tt | chargeamp extracted | met |
| Pads to calibrated output: calibrates, then reads two sensors, every corner | at least 1 | 1 | tt | chargeamp extracted | met |
| Charge amplifier small-step overshoot, reset closed and open, worse of the two | at most 5 % | 1.962 % | slow_cold | chargeamp extracted | met |
| Self-biased reference settled within 2% after enable or after a supply ramp | at most 2 us | 0.8781 us | slow_hot | chargeamp extracted | met |
| Model transfer against the transistor transfer at the same corner | ±3 % | 0.3486 % | slow_hot | model | met |
| Self-checking SAR bench around the channel model: failed checks | at most 0 | 0 | no corner | RTL, Icarus | met |
| Self-checking SAR bench: checks made, every final code at least once | at least 64 | 22312 | no corner | RTL, Icarus | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 | no corner | RTL, Icarus | met |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 ns | 8.644 ns | slow and fast | routed, OpenROAD | met |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 ns | 0.0938 ns | slow and fast | routed, OpenROAD | met |
| Router violations of the routed logic | at most 0 | 0 | slow and fast | routed, OpenROAD | met |
| Output change from a 200 mV step on an off channel | ±0.5 mV | 0.0222 mV | slow_hot | chargeamp extracted | met (stretch) |
| Resolution of one read, rms (model) | at most 1 fF | 1.209 fF | slow_hot | model | missed (stretch) |
<!-- results end -->

The drawn amplifier passed the kit's DRC with zero errors and matched its schematic in LVS. All four planted faults were caught: the layout fault (one Cf unit's top plate off sum) by LVS, the two circuit faults (a short reset-phase delay, and a bias mirror two units short, which also lowers the model's tail current) by their rows, and the logic fault (a decision stored with the wrong sense) by the SAR testbench. The project's own block and amplifier rows were met in the same run except one. The margin at the end of a 3 pF read is out of reach for this output stage and is listed in `signoff/pending` with its analysis and best figures. The stretch row of resolution is missed at slow_hot (1.21 fF against 1 fF). The supply current row leaves out the logic, which runs in d_cosim in the sign-off. With the logic as 112 kit cells at transistor level (`make supply`, record in `doc/supply.md`) the channel draws 69.86 uA at tt, 0.14 uA below the limit, of which the logic draws 0.58 uA. That run takes about 1000 s of CPU, beyond the 300 s of a CI run, so it is a record beside the sign-off. The datasheet (`doc/datasheet.md`) lists every row at every corner.

The shortest testbench of every block and the calibration and channel testbenches were also run at ten crossed corners (`make crossed`, record in `doc/crossed.md`, commit 2000e72). No run stopped on the simulator, and every row of the specification held at every crossing except the supply current, which the specification sets at tt only. Two of the project's aims are missed there and listed in `signoff/pending`.

## 3 Running it

On a fresh machine of this kind (ngspice 45, Icarus Verilog 13, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff` on the path), the charge amplifier is drawn and extracted, and the whole channel runs at the typical corner, with

    make extract
    make channel

and the tests that CI runs pass with

    python3 -m pip install numpy scipy pytest matplotlib gdstk && make test

The make targets are listed in the following table.

| Target | What it does |
|---|---|
| `rtl` | Builds the SAR for d_cosim |
| `logic` | Synthesises the SAR to the kit's cells with Yosys and writes it as a SPICE netlist of kit cells |
| `layout`, `extract` | Draws the charge amplifier, extracts it with `signoff extract` and merges its parallel transistor units |
| `channel` | Runs the whole channel at one corner (`CORNER=tt`) |
| `signoff` | Runs `signoff run` on the channel's configuration |
| `crossed` | Runs the shortest testbench of every block and the channel testbenches at ten crossed corners and writes `doc/crossed.md` |
| `model-records` | Runs the model testbench at the supply and temperature ends and writes the model's linearity, noise and yield records into `doc/model/` |
| `supply` | Runs the channel with the logic as kit cells at the four corners and writes `doc/supply.md` |
| `datasheet`, `figures` | Fill the datasheet's and this file's tables and draw the datasheet's waveform figures from a CI run's sign-off folder (`RUN`, by default `build/signoff/laksense`) |
| `test` | Runs the tests of the project's own scripts |

`.ci/run` installs the Python packages, builds the logic, draws and extracts the amplifier, runs `make test`, runs `signoff run` on both configurations, prints the open items and the run times, and runs the datasheet tool on that run.

## 4 Sign-off

The project needs the `signoff` command, which is installed on the design machines and is the project's sign-off. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints, with the reason for each row. The project has the two configurations in the following table.

| Configuration | Kind | What it checks |
|---|---|---|
| `signoff/chargeamp.toml` | analog | The drawn charge amplifier: zero DRC errors in the kit's deck, an LVS match, and its overshoot row at the four corners on the extracted netlist, with a planted layout fault that LVS must catch |
| `signoff/laksense.toml` | models | Every row of the specification and the project's block rows at the four corners of the specification (tt; slow_cold and slow_hot at ss, 1.08 V, -40 C and 85 C; fast_hot at ff, 1.32 V, 85 C) and the fixed-seed mismatch samples, with the charge amplifier extracted and the other blocks schematic; the model, the logic testbench and the flow as command testbenches; two planted circuit faults and a planted logic fault that rows must catch |

## 5 Files

The repository is organised as in the following table.

| Folder | Contents |
|---|---|
| `blocks/` | One subcircuit a block, and `channel.spice`, the top level with estimated wire loads |
| `layout/` | The charge amplifier's layout script and a check of its extracted Cf against the unit area |
| `benches/` | ngspice testbenches, one a figure group, their shared board and logic includes, and the margin reader of the headroom testbench |
| `rtl/`, `tb/` | SAR logic, its wrapper for d_cosim, its self-checking testbench, reset test and their command script |
| `flow/` | The OpenROAD flow script of the SAR, its configuration and constraints, and its report reader |
| `model/` | gm/ID table generator, the model of errors and noise, its command testbench and its records script |
| `tools/` | Run-time report, datasheet tables and figures, crossed-corner runs, the kit-cell netlist writer, unit merging of the extracted netlist and plots |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | Datasheet, design review findings, design failures, crossed corners, model and supply records, gm/ID tables, figures and block notes |
| `tests/` | Tests of the project's own scripts, test inputs (`cases/`) and planted faults (`faults/`) |
